import json

import numpy as np
import pytest

from crispvector.blockruns import (
    COMPRESSION_CODES,
    COMPRESSION_DBM,
    COMPRESSION_STEP_S,
    CODES,
    EDGE_S,
    I,
    LEAK_STATES,
    Q,
    amplitude,
    branch_state,
    noise_states,
    read_ac,
    read_noise,
    step_windows,
    transfer_states,
)
from crispvector.codes import SWEEP_HZ
from crispvector.compression import compression_point
from crispvector.errors import InputError, MeasureError
from crispvector.model import P1DB_DBM, P1DB_STEP_S, TONE_INDEX, Compression, Model, Noise, Transfer, fields
from crispvector.tables import read_predictions
from crispvector.waveform import window_grid

FREQ = SWEEP_HZ / 38e9


class Synthetic:
    """A linear circuit of the model's own form, with unequal branches, solved exactly."""

    def __init__(self, flip_by_code=False):
        self.summing = 30.0 * np.exp(-0.4j * FREQ)
        self.feedback = {I: 0.2 * np.exp(1.1j * FREQ), Q: 0.15 * np.exp(0.7j * FREQ)}
        self.port = {
            (branch, code): (0.9 if branch == I else 0.8) * np.exp(-1j * (0.3 + 0.02 * code) * FREQ)
            * (1j if branch == Q else 1.0)
            for branch in (I, Q)
            for code in CODES
        }
        self.flip = {I: -1.05 * np.exp(0.05j), Q: -0.97 * np.exp(-0.03j)}
        self.flip_by_code = flip_by_code
        self.vga = {(branch, code): (0.004 if branch == I else 0.0043) * code * np.exp(-0.01j * code) for branch in (I, Q) for code in CODES}
        self.leak = {(si, sq): 0.002 * (1 + si - 2 * sq) * np.exp(0.5j * FREQ) for si in (0, 1) for sq in (0, 1)}

    def open_port(self, branch, sign, code):
        port = self.port[branch, code]
        if sign:
            flip = self.flip[branch] * (1 + 0.02 * code if self.flip_by_code else 1.0)
            port = port * flip
        return port

    def solve(self, state, drive=1.0):
        """Output and the two cb node voltages of a state, from the loop equations."""
        sign_i, code_i, sign_q, code_q = fields(state)
        forward = self.leak[sign_i, sign_q] * drive / 2.0
        loop = np.ones(len(FREQ), dtype=complex)
        for branch, sign, code in ((I, sign_i, code_i), (Q, sign_q, code_q)):
            if code:
                forward = forward + self.summing * self.vga[branch, code] * self.open_port(branch, sign, code) * drive
                loop = loop - self.summing * self.vga[branch, code] * self.feedback[branch]
        output = forward / loop
        nodes = []
        for branch, sign, code in ((I, sign_i, code_i), (Q, sign_q, code_q)):
            port = self.open_port(branch, sign, code) if code else self.port[branch, 1] * (self.flip[branch] if sign else 1.0)
            nodes.append(port * drive + self.feedback[branch] * output)
        return output, nodes

    def runs(self):
        runs = {}
        drive = 0.7 * np.exp(0.2j) * np.ones(len(FREQ))
        for state in transfer_states():
            output, (ci, cq) = self.solve(state, drive)
            runs[state] = [drive, output, ci, cq]
        output = self.summing.astype(complex)
        runs["summing"] = [np.zeros(len(FREQ), dtype=complex), output, self.feedback[I] * output, self.feedback[Q] * output]
        return runs

    def s21(self, state):
        return 2.0 * self.solve(state)[0]


@pytest.fixture
def synthetic():
    return Synthetic()


def test_transfer_predicts_both_branches(synthetic):
    model = Transfer.fit(synthetic.runs())
    for state in (0x00, 0x35, 0x7f, 0xd6, 0xa1, 0x88, 0x1f, 0xf7):
        assert np.allclose(model.s21(state), synthetic.s21(state), rtol=1e-9, atol=1e-12)


def test_transfer_sees_swapped_ports(synthetic):
    runs = synthetic.runs()
    for state, vectors in runs.items():
        vectors[2], vectors[3] = vectors[3], vectors[2]
    model = Transfer.fit(runs)
    assert not np.allclose(model.s21(0x35), synthetic.s21(0x35), rtol=1e-3)


def test_transfer_sees_a_doubled_output(synthetic):
    runs = synthetic.runs()
    state = branch_state(Q, 0, 5)
    runs[state][1] = 2.0 * runs[state][1]
    model = Transfer.fit(runs)
    ratio = np.abs(model.s21(0x05) / synthetic.s21(0x05))
    assert np.all(ratio > 1.5)


def test_transfer_sign_residual(synthetic):
    assert Transfer.fit(synthetic.runs()).sign_residual(synthetic.runs()) < 1e-9
    drifting = Synthetic(flip_by_code=True)
    runs = drifting.runs()
    assert Transfer.fit(runs).sign_residual(runs) < 1e-9
    assert not np.allclose(Transfer.fit(runs).s21(0xb0), drifting.s21(0xb0), rtol=1e-3)


def test_transfer_needs_the_drive_off_in_the_summing_run(synthetic):
    runs = synthetic.runs()
    runs["summing"][0] = runs["summing"][0] + 0.1
    with pytest.raises(MeasureError):
        Transfer.fit(runs)


def limiting(level, knee):
    """Gain factor of a smooth limiter whose 1 dB point lies near knee."""
    ratio = (np.asarray(level, dtype=float) / knee) ** 2
    return (1 + ratio**2) ** -0.25


def stepped_nodes(synthetic, code):
    """Cb node amplitudes of a one-branch state of the i branch over the stepped powers, without feedback."""
    drive = np.array([amplitude(power) for power in COMPRESSION_DBM])
    return drive * abs(synthetic.port[I, code][TONE_INDEX])


@pytest.mark.parametrize("order", [1, -1])
def test_compression_picks_the_weakest_state(synthetic, order):
    # without feedback or leak a state's gain falls exactly as its vga's does
    synthetic.feedback = {I: 0.0 * FREQ, Q: 0.0 * FREQ}
    synthetic.leak = {key: 0.0 * FREQ for key in synthetic.leak}
    model = Transfer.fit(synthetic.runs())
    low, high = COMPRESSION_CODES
    node = {code: stepped_nodes(synthetic, code) for code in (low, high)}
    vga = {low: limiting(node[low], 0.05), high: limiting(node[high], 0.2)}
    compression = Compression(np.array(COMPRESSION_DBM), np.ones(len(COMPRESSION_DBM)), node, vga)
    states = [0x70, 0x07, 0x10, 0x44][::order]
    points = {state: compression.output_p1db(model, state) for state in states}
    weakest = min(points, key=lambda state: points[state].output_dbm)
    assert weakest == 0x10

    # one branch at the top stepped code compresses where its own limiter does
    gain = 20 * np.log10(abs(model.s21(0x70, TONE_INDEX)))
    knee = 0.2 * (10**0.2 - 1) ** 0.25 / abs(synthetic.port[I, 7][TONE_INDEX])
    expected = 10 * np.log10(knee**2 / 8 / 100 / 1e-3) + gain - 1.0
    # the factor is interpolated between steps of 2 db, which costs about 0.1 db here
    assert points[0x70].output_dbm == pytest.approx(expected, abs=0.2)
    # the limiter already takes 0.01 db at the lowest step
    assert points[0x70].gain_db == pytest.approx(gain, abs=0.02)


def test_compression_buffer_factor_follows_input_power(synthetic):
    model = Transfer.fit(synthetic.runs())
    low, high = COMPRESSION_CODES
    node = {code: stepped_nodes(synthetic, code) for code in (low, high)}
    vga = {code: np.ones(len(COMPRESSION_DBM)) for code in (low, high)}
    buffer = limiting(np.array([amplitude(power) for power in COMPRESSION_DBM]), amplitude(-9.0))
    compression = Compression(np.array(COMPRESSION_DBM), buffer, node, vga)
    inputs = [compression.output_p1db(model, state).input_dbm for state in (0x70, 0x23, 0xd5)]
    assert np.ptp(inputs) < 0.05
    assert inputs[0] == pytest.approx(-9.0 + 10 * np.log10(np.sqrt(10**0.2 - 1)), abs=0.2)


def test_compression_factor_interpolates_codes():
    low, high = COMPRESSION_CODES
    node = {code: np.linspace(0.01, 0.5, len(COMPRESSION_DBM)) for code in (low, high)}
    vga = {low: np.full(len(COMPRESSION_DBM), 0.5), high: np.full(len(COMPRESSION_DBM), 2.0)}
    compression = Compression(np.array(COMPRESSION_DBM), np.ones(len(COMPRESSION_DBM)), node, vga)
    assert compression.vga_factor(low, np.array([0.1]))[0] == pytest.approx(0.5)
    assert compression.vga_factor((low + high) / 2, np.array([0.1]))[0] == pytest.approx(1.0)
    assert compression.vga_factor(high, np.array([0.1]))[0] == pytest.approx(2.0)


def test_noise_adds_over_branches(synthetic):
    transfer = Transfer.fit(synthetic.runs())
    idle, added_i, added_q = 1e-18, 1e-19, 2e-19
    runs = {0x00: (np.sqrt(idle), 1.0)}
    for code in CODES:
        for branch, added in ((I, added_i), (Q, added_q)):
            state = branch_state(branch, 0, code)
            power = (idle + code * added) / abs(transfer.loop(state, TONE_INDEX)) ** 2
            runs[state] = (np.sqrt(power), 1.0)
    noise = Noise.fit(runs, transfer)
    expected = (idle + 3 * added_i + 5 * added_q) / abs(transfer.loop(0x35, TONE_INDEX)) ** 2
    assert noise.output_power(0x35, transfer) == pytest.approx(expected, rel=1e-12)
    assert noise.output_power(0xbd, transfer) == pytest.approx(expected, rel=1e-12)

    # noise figure from the voltage gain S21 / 2 of a noiseless 100 ohm source at 290 k
    gain = abs(transfer.s21(0x35, TONE_INDEX)) / 2
    kelvin_noise = 4 * 1.380649e-23 * 290 * 100
    figure = 10 * np.log10(1 + expected / gain**2 / kelvin_noise)
    assert noise.figure_db(0x35, transfer) == pytest.approx(figure, abs=1e-9)


def test_amplitude_of_available_power():
    assert amplitude(10 * np.log10(1 / 8 / 100 / 1e-3)) == pytest.approx(1.0)


@pytest.mark.parametrize("compressed_dbm", [-12.6, -10.5, -7.1, -6.2])
def test_p1db_staircase_finds_the_point_of_the_dense_one(compressed_dbm):
    dense = np.arange(-25.0, -4.0)
    # a limiter with its small-signal gain at 2 and its input 1 dB compression point at compressed_dbm
    knee = amplitude(compressed_dbm) / (10**0.2 - 1) ** 0.25

    def peaks(powers):
        drive = np.array([amplitude(power) for power in powers])
        return 2.0 * drive / (1 + (drive / knee) ** 4) ** 0.25

    expected = compression_point(dense, peaks(dense))
    point = compression_point(P1DB_DBM, peaks(P1DB_DBM))
    assert expected.input_dbm == pytest.approx(compressed_dbm, abs=0.1)
    assert point.output_dbm == pytest.approx(expected.output_dbm, abs=1e-9)
    assert point.gain_db == pytest.approx(expected.gain_db, abs=1e-9)
    assert len(P1DB_DBM) < len(dense)


def test_staircases_read_whole_cycles_after_settling():
    for step, count in ((COMPRESSION_STEP_S, len(COMPRESSION_DBM)), (P1DB_STEP_S, len(P1DB_DBM))):
        for index, (start, stop) in enumerate(step_windows(count, step)):
            assert start - index * step >= 0.1e-9
            assert stop <= (index + 1) * step - EDGE_S + 1e-18
            assert len(window_grid(38e9, start, stop)) >= 2 * 128


def write_ac(path, columns, frequencies=SWEEP_HZ):
    lines = [" ".join(["frequency"] + ["v"] * (2 * len(columns)))]
    for index, freq in enumerate(frequencies):
        values = []
        for column in columns:
            values += [column[index].real, column[index].imag]
        lines.append(" ".join(f"{value:.8e}" for value in [freq] + values))
    path.write_text("\n".join(lines) + "\n")


def test_read_ac(tmp_path):
    columns = [np.ones(len(SWEEP_HZ)), np.arange(len(SWEEP_HZ)) * (1 + 2j)]
    write_ac(tmp_path / "good.txt", columns)
    data = read_ac(tmp_path / "good.txt", 2)
    assert np.allclose(data[1], columns[1])


@pytest.mark.parametrize(
    "change",
    [
        lambda text: "\n".join(text.splitlines()[:-3]) + "\n",
        lambda text: text.replace("e+00", "e+0x", 1),
        lambda text: "",
        lambda text: text.replace("2.40000000e+10", "2.50000000e+10"),
    ],
)
def test_read_ac_refuses_bad_files(tmp_path, change):
    columns = [np.ones(len(SWEEP_HZ)), np.ones(len(SWEEP_HZ))]
    write_ac(tmp_path / "run.txt", columns)
    (tmp_path / "run.txt").write_text(change((tmp_path / "run.txt").read_text()))
    with pytest.raises(InputError):
        read_ac(tmp_path / "run.txt", 2)
    with pytest.raises(InputError):
        read_ac(tmp_path / "missing.txt", 2)


def test_read_noise(tmp_path):
    states = noise_states()
    lines = [f"{state} 3.8e+10 {1e-9 * (1 + state % 7):.4e} 1.2" for state in states]
    (tmp_path / "noise.txt").write_text("\n".join(lines) + "\n")
    assert len(read_noise(tmp_path / "noise.txt", states)) == len(states)
    (tmp_path / "noise.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(InputError):
        read_noise(tmp_path / "noise.txt", states)
    (tmp_path / "noise.txt").write_text("\n".join(lines[:-1] + ["7 3.8e+10 nan 1.2"]) + "\n")
    with pytest.raises(InputError):
        read_noise(tmp_path / "noise.txt", states)


def predictions(tmp_path, corner="tt", states=256):
    s21 = np.ones((states, len(SWEEP_HZ))) * (0.5 + 0.5j)
    record = {"corner": corner, "freqs_hz": SWEEP_HZ.tolist(), "s21_re": s21.real.tolist(), "s21_im": s21.imag.tolist()}
    path = tmp_path / "model.json"
    path.write_text(json.dumps(record))
    return path


def test_read_predictions(tmp_path):
    assert read_predictions(predictions(tmp_path)).shape == (256, len(SWEEP_HZ))
    for path in (predictions(tmp_path, corner="slow_hot"), predictions(tmp_path, states=255)):
        with pytest.raises(InputError):
            read_predictions(path)
    path = predictions(tmp_path)
    path.write_text(path.read_text()[:-20])
    with pytest.raises(InputError):
        read_predictions(path)
