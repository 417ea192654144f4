from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from crispvector.codes import SWEEP_HZ, branch_codes
from crispvector.post import main as post_main

CASES = Path(__file__).parent / "cases"


def write_s2p(path, freqs, s):
    """Write S-parameters shaped (frequency, 2, 2) as ngspice wrs2p lays them out."""
    lines = ["!2-port S-parameter file", "# Hz S RI R 100"]
    for freq, matrix in zip(freqs, s):
        values = (matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1])
        lines.append(f" {freq:.6e} " + " ".join(f"{v.real:.9e} {v.imag:.9e}" for v in values))
    Path(path).write_text("\n".join(lines) + "\n")


def vector_modulator(freqs=SWEEP_HZ, q_gain=1.0, q_skew_deg=0.0, delay=20e-12):
    """S21 of an ideal vector modulator with a Q branch imbalance, shaped (state, frequency)."""
    codes = np.array([branch_codes(state) for state in range(256)], dtype=float)
    q_vector = q_gain * np.exp(-1j * np.radians(90.0 + q_skew_deg))
    vector = 0.05 * (codes[:, 0] + codes[:, 1] * q_vector)
    return vector[:, None] * np.exp(-2j * np.pi * np.asarray(freqs) * delay)[None, :]


def two_port(s21, s11=0.1, s12=1e-3, s22=0.1):
    """Two-ports shaped (..., 2, 2) around a given S21."""
    s21 = np.asarray(s21, dtype=complex)
    s = np.empty(s21.shape + (2, 2), dtype=complex)
    s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1] = s11, s12, s21, s22
    return s


def write_sweep(folder, s, prefix="s", freqs=SWEEP_HZ):
    """Write one file per state from S-parameters shaped (state, frequency, 2, 2)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for state in range(256):
        write_s2p(folder / f"{prefix}{state:02x}.s2p", freqs, s[state])
    return folder


def impedance(s, reference):
    """Z-parameters from S-parameters shaped (..., N, N) with one real reference on every port."""
    identity = np.eye(s.shape[-1])
    return reference * np.linalg.inv(identity - s) @ (identity + s)


def four_port(differential, common):
    """Single-ended 50 ohm four-ports of a mode-symmetric network with the given differential (100 ohm) and
    common-mode (25 ohm) two-ports, both shaped (..., 2, 2); ports 1 and 2 are the input pair, 3 and 4 the output."""
    modes = np.zeros(np.shape(differential)[:-2] + (4, 4), dtype=complex)
    modes[..., :2, :2] = impedance(np.asarray(differential, dtype=complex), 100.0)
    modes[..., 2:, 2:] = impedance(np.asarray(common, dtype=complex), 25.0)
    voltage = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [0.5, 0.5, 0, 0], [0, 0, 0.5, 0.5]])
    current = np.array([[0.5, -0.5, 0, 0], [0, 0, 0.5, -0.5], [1, 1, 0, 0], [0, 0, 1, 1]])
    z = np.linalg.inv(voltage) @ modes @ current
    identity = np.eye(4)
    return (z - 50 * identity) @ np.linalg.inv(z + 50 * identity)


def write_four_port(path, freqs, s):
    """Write S-parameters shaped (frequency, 4, 4) as ngspice wrdata writes the sixteen S vectors."""
    names = [f"S_{row}_{column}" for row in range(1, 5) for column in range(1, 5)]
    lines = [" frequency       " + " ".join(f"{name:<15} {name:<15}" for name in names)]
    for freq, matrix in zip(freqs, s):
        values = matrix.reshape(16)
        lines.append(f" {freq:.8e} " + " ".join(f"{v.real: .8e} {v.imag: .8e}" for v in values))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="session")
def synth():
    return SimpleNamespace(
        four_port=four_port,
        write_four_port=write_four_port,
        write_s2p=write_s2p,
        vector_modulator=vector_modulator,
        two_port=two_port,
        write_sweep=write_sweep,
    )


@pytest.fixture
def cases():
    return CASES


@pytest.fixture(scope="session")
def ideal_sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal") / "sp"
    return write_sweep(folder, two_port(vector_modulator(q_gain=0.97, q_skew_deg=1.5)))


@pytest.fixture
def post(monkeypatch, capsys):
    """Run a post script in process, returning its exit code, figures and output."""

    def run(bench, folder):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        code, message = 0, ""
        try:
            post_main([bench])
        except SystemExit as error:
            code, message = (error.code, "") if isinstance(error.code, int) else (1, str(error.code))
        out = capsys.readouterr().out
        figures = {}
        for line in out.splitlines():
            name, separator, value = line.partition(" = ")
            if separator:
                figures[name] = float(value)
        return SimpleNamespace(code=code, message=message, figures=figures, out=out)

    return run
