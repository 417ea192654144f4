import os
from pathlib import Path
import subprocess
import sys

import numpy as np
import pytest

from crispvector.codes import SWEEP_HZ
from crispvector.compression import compression_point
from crispvector.spicefiles import read_raw
from crispvector.tables import TABLE_HEADER

ROOT = Path(__file__).resolve().parents[1]
TONE_HZ = 38e9


def uneven_time(stop, points_per_cycle=48, seed=2):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.6, 1.4, int(stop * TONE_HZ * points_per_cycle) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps) / (TONE_HZ * points_per_cycle)])
    return np.append(time[time < stop - 1e-15], stop)


def write_wrdata(path, names, columns):
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in np.array(columns).T]
    path.write_text("\n".join(lines) + "\n")


def cut_line(path):
    """Cut a text file in the middle of its last line."""
    text = path.read_text().rstrip("\n")
    last = text.rindex("\n")
    path.write_text(text[: last + (len(text) - last) // 2])


def garble_line(path, number=7):
    lines = path.read_text().splitlines()
    lines[number] = lines[number].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def test_needs_signoff_dir(monkeypatch, capsys):
    from crispvector.post import main

    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as error:
        main(["zin"])
    assert "SIGNOFF_DIR" in str(error.value.code)


def test_unknown_bench(post, tmp_path):
    assert post("nosuch", tmp_path).code != 0


# vector modulator


@pytest.fixture
def vm_case(tmp_path, monkeypatch, synth):
    """A sweep whose states 0x00 to 0x1f form the ladder of every band, with known faults."""
    freqs = SWEEP_HZ
    phase = 11.25 * np.arange(256)[:, None] + 0.7 * freqs[None, :] / 1e9
    phase[5] += np.where(freqs > 40e9, 2.0, 0.0)
    magnitude = np.full((256, len(freqs)), 0.5)
    magnitude[9] = 1.0
    magnitude[:, freqs < 27e9] *= 0.25
    s21 = magnitude * np.exp(1j * np.radians(phase))
    synth.write_sweep(tmp_path / "run" / "sp", synth.two_port(s21))

    edges = ["24,30", "30,37", "37,43.5"]
    rows = [f"{band},{edges[band]},{index},0x{index:02x}" for band in range(3) for index in range(32)]
    (tmp_path / "tables").mkdir()
    (tmp_path / "tables" / "code_tables.csv").write_text("\n".join(["# case", TABLE_HEADER] + rows) + "\n")
    monkeypatch.chdir(tmp_path)
    return tmp_path / "run"


def test_vm_figures(post, vm_case):
    result = post("vm", vm_case)
    assert result.code == 0, result.message
    figures = result.figures

    offset = np.degrees(np.arctan2(np.sin(np.radians(2.0)), 31 + np.cos(np.radians(2.0))))
    phase = np.sqrt((31 * offset**2 + (2.0 - offset) ** 2) / 32)
    step = 20 * np.log10(2.0)
    gain = step * np.sqrt(31) / 32
    mean = (31 * 20 * np.log10(0.5) + 0.0) / 32
    assert figures["rms_phase_deg"] == pytest.approx(phase, rel=1e-5)
    assert figures["max_phase_deg"] == pytest.approx(2.0 - offset, rel=1e-5)
    assert figures["rms_gain_db"] == pytest.approx(gain, rel=1e-5)
    assert figures["mean_gain_db"] == pytest.approx(mean + 20 * np.log10(0.25), rel=1e-5)
    assert figures["worst_band"] == 2
    assert figures["worst_freq_ghz"] == 40.5

    assert figures["rms_phase_deg_b0"] == pytest.approx(0, abs=1e-6)
    assert figures["rms_phase_deg_b1"] == pytest.approx(0, abs=1e-6)
    assert figures["rms_phase_deg_b2"] == pytest.approx(phase, rel=1e-5)
    assert figures["mean_gain_db_b0"] == pytest.approx(mean + 20 * np.log10(0.25), rel=1e-5)
    assert figures["mean_gain_db_b1"] == pytest.approx(mean, rel=1e-5)
    assert figures["rms_gain_db_b1"] == pytest.approx(gain, rel=1e-5)
    assert figures["max_phase_deg_b2"] == pytest.approx(2.0 - offset, rel=1e-5)
    assert len(figures) == 6 + 12


def test_vm_needs_only_the_table_states(post, vm_case):
    whole = post("vm", vm_case).figures
    for state in range(0x20, 0x100):
        (vm_case / "sp" / f"s{state:02x}.s2p").unlink()
    result = post("vm", vm_case)
    assert result.code == 0, result.message
    assert result.figures == whole


def test_vm_matches_the_predicted_tables(post, ideal_sweep, tmp_path, monkeypatch):
    from crispvector.tables import main as tables_main

    tables_main([str(ideal_sweep), "--out", str(tmp_path / "tables"), "--rom", str(tmp_path / "rom.sv")])
    monkeypatch.chdir(tmp_path)
    result = post("vm", ideal_sweep.parent)
    assert result.code == 0, result.message
    text = (tmp_path / "tables" / "code_tables.csv").read_text()
    for band in range(3):
        assert f"predicted rms phase error {result.figures[f'rms_phase_deg_b{band}']:.3f} deg" in text


@pytest.mark.parametrize(
    "fault",
    [
        lambda run: (run / "sp" / "s1a.s2p").unlink(),
        lambda run: cut_line(run / "sp" / "s1a.s2p"),
        lambda run: garble_line(run / "sp" / "s1a.s2p"),
        lambda run: (Path("tables") / "code_tables.csv").unlink(),
        lambda run: (Path("tables") / "code_tables.csv").write_text(TABLE_HEADER + "\n0,24,30,0,0x00\n"),
    ],
)
def test_vm_refuses_bad_input(post, vm_case, fault):
    fault(vm_case)
    result = post("vm", vm_case)
    assert result.code != 0
    assert result.figures == {}
    assert result.message


def test_vm_refuses_another_sweep(post, vm_case, synth):
    freqs = np.append(SWEEP_HZ, 44e9)
    synth.write_s2p(vm_case / "sp" / "s00.s2p", freqs, synth.two_port(np.ones(len(freqs))))
    result = post("vm", vm_case)
    assert result.code != 0
    assert "s00.s2p" in result.message


# stability

STAB_HZ = np.linspace(1e9, 100e9, 12)


@pytest.fixture
def stab_case(tmp_path, synth):
    dm = np.zeros((256, len(STAB_HZ), 2, 2), dtype=complex)
    dm[..., 0, 1] = dm[..., 1, 0] = 0.5
    cm = np.zeros_like(dm)
    cm[..., 0, 1] = cm[..., 1, 0] = 0.8
    cm[0x42, 3] = [[0.5, 0.1], [2.0, 0.5]]
    cm[0x43, 3] = [[0.5, 0.1], [2.0, 0.5]]
    for state in range(256):
        synth.write_four_port(tmp_path / "stab" / f"s{state:02x}.txt", STAB_HZ, synth.four_port(dm[state], cm[state]))
    return tmp_path


def test_stab_figures(post, stab_case):
    result = post("stab", stab_case)
    assert result.code == 0, result.message
    assert result.figures == pytest.approx(
        {
            "mu_min": 0.75 / 0.675,
            "mu_min_dm": 4.0,
            "mu_min_cm": 0.75 / 0.675,
            "mu_min_state": 0x42,
            "mu_min_ghz": STAB_HZ[3] / 1e9,
        },
        rel=1e-5,
    )


def test_stab_finds_a_weak_differential_state(post, stab_case, synth):
    dm = np.zeros((len(STAB_HZ), 2, 2), dtype=complex)
    dm[..., 0, 1] = dm[..., 1, 0] = 0.5
    dm[7] = [[0.5, 0.2], [2.0, 0.5]]
    cm = np.zeros_like(dm)
    cm[..., 0, 1] = cm[..., 1, 0] = 0.8
    synth.write_four_port(stab_case / "stab" / "s17.txt", STAB_HZ, synth.four_port(dm, cm))
    result = post("stab", stab_case)
    assert result.code == 0, result.message
    s11, s12, s21, s22 = 0.5, 0.2, 2.0, 0.5
    expected = (1 - s11**2) / (abs(s22 - s11 * (s11 * s22 - s12 * s21)) + abs(s12 * s21))
    assert result.figures["mu_min_dm"] == pytest.approx(expected, rel=1e-5)
    assert result.figures["mu_min"] == pytest.approx(expected, rel=1e-5)
    assert (result.figures["mu_min_state"], result.figures["mu_min_ghz"]) == (0x17, pytest.approx(STAB_HZ[7] / 1e9))


def write_two_port_only(folder):
    path = folder / "stab" / "s33.txt"
    lines = path.read_text().splitlines()
    header = lines[0].split()[:9]
    path.write_text("\n".join([" ".join(header)] + [" ".join(line.split()[:9]) for line in lines[1:]]) + "\n")


@pytest.mark.parametrize(
    "fault",
    [
        lambda folder, synth: (folder / "stab" / "s10.txt").unlink(),
        lambda folder, synth: (folder / "stab" / "s00.txt").unlink(),
        lambda folder, synth: (folder / "stab" / "sff.txt").write_text(""),
        lambda folder, synth: garble_line(folder / "stab" / "s80.txt"),
        lambda folder, synth: cut_line(folder / "stab" / "sff.txt"),
        lambda folder, synth: write_two_port_only(folder),
        lambda folder, synth: synth.write_four_port(
            folder / "stab" / "s20.txt", STAB_HZ[:-1], synth.four_port(np.zeros((11, 2, 2)), np.zeros((11, 2, 2)))
        ),
        lambda folder, synth: (folder / "stab" / "s21.txt").write_text(
            (folder / "stab" / "s21.txt").read_text().replace("S_3_2", "S_2_3", 2)
        ),
    ],
)
def test_stab_refuses_bad_input(post, stab_case, synth, fault):
    fault(stab_case, synth)
    result = post("stab", stab_case)
    assert result.code != 0
    assert result.figures == {}


def open_two_port(points=len(STAB_HZ)):
    return np.array([[[0.99998, 1e-11], [1e-11, -0.99998j]]] * points)


def live_two_port(points=len(STAB_HZ)):
    return np.array([[[0.0, 0.5], [0.5, 0.0]]] * points, dtype=complex)


@pytest.mark.parametrize("state, mode", [(0x00, "cm"), (0x9C, "cm"), (0xFF, "dm")])
def test_stab_refuses_open_ports(post, stab_case, synth, state, mode):
    pair = (open_two_port(), live_two_port()) if mode == "dm" else (live_two_port(), open_two_port())
    name = f"s{state:02x}.txt"
    synth.write_four_port(stab_case / "stab" / name, STAB_HZ, synth.four_port(*pair))
    result = post("stab", stab_case)
    assert result.code != 0
    assert result.figures == {}
    assert name in result.message and "open" in result.message and mode in result.message


def test_stab_accepts_a_port_open_at_some_frequencies(post, stab_case, synth):
    common = open_two_port()
    common[5] = [[0.2, 0.01], [0.5, 0.2]]
    synth.write_four_port(stab_case / "stab" / "s9c.txt", STAB_HZ, synth.four_port(live_two_port(), common))
    result = post("stab", stab_case)
    assert result.code == 0, result.message
    assert result.figures["mu_min_state"] == 0x9C


# input impedance


def zin_lines():
    values = {port: np.full(256, 100.0 + 0j) for port in ("ip", "qp", "in", "qn")}
    values["ip"][7], values["ip"][9] = 110.0, 90.0
    values["qp"][3] = 100 * np.exp(1j * np.radians(2.0))
    values["qp"][4] = 100 * np.exp(-1j * np.radians(1.0))
    values["in"][:] = 50.0
    values["qn"][200] = 104.0
    return [
        f"{state} {port} {values[port][state].real:.9e} {values[port][state].imag:.9e}"
        for state in range(256)
        for port in values
    ]


def test_zin_figures(post, tmp_path):
    (tmp_path / "zin.txt").write_text("\n".join(zin_lines()) + "\n")
    result = post("zin", tmp_path)
    assert result.code == 0, result.message
    figures = result.figures
    assert figures["spread_mag_pct"] == pytest.approx(20.0, rel=1e-5)
    assert figures["spread_phase_deg"] == pytest.approx(3.0, rel=1e-5)
    assert figures["spread_mag_pct_ip"] == pytest.approx(20.0, rel=1e-5)
    assert figures["spread_phase_deg_qp"] == pytest.approx(3.0, rel=1e-5)
    assert figures["spread_mag_pct_qn"] == pytest.approx(400 / (100 + 4 / 256), rel=1e-5)
    assert figures["spread_mag_pct_in"] == pytest.approx(0, abs=1e-9)
    assert len(figures) == 10


@pytest.mark.parametrize(
    "change",
    [
        lambda lines: lines[:-1],
        lambda lines: lines + lines[5:6],
        lambda lines: lines[:5] + ["1 qp 1.0e+02 O.0"] + lines[6:],
        lambda lines: lines[:5] + ["1 xp 100 0"] + lines[6:],
        lambda lines: lines[:5] + ["1 qp 100"] + lines[6:],
        lambda lines: lines[:5] + ["256 qp 100 0"] + lines[6:],
        lambda lines: [],
    ],
)
def test_zin_refuses_bad_input(post, tmp_path, change):
    (tmp_path / "zin.txt").write_text("\n".join(change(zin_lines())) + "\n")
    result = post("zin", tmp_path)
    assert result.code != 0
    assert result.figures == {}


def test_zin_missing(post, tmp_path):
    result = post("zin", tmp_path)
    assert result.code != 0
    assert "zin.txt" in result.message


# functional transient

FUNC_ERRORS = np.array([0.0, 0.0, 0.0, 2.0, 0.0, 0.0, 0.0, 0.0])


@pytest.fixture
def func_case(tmp_path):
    time = uneven_time(24e-9)
    entry = np.minimum((time // 3e-9).astype(int), 7)
    phase = np.radians(30.0 + 45.0 * entry + FUNC_ERRORS[entry])
    amplitude = np.where(entry == 5, 0.55, 0.5)
    omega = 2 * np.pi * TONE_HZ
    write_wrdata(
        tmp_path / "func.txt",
        ["time", "vin", "vout"],
        [time, 0.2 * np.cos(omega * time), amplitude * np.cos(omega * time + phase)],
    )
    return tmp_path


def test_func_figures(post, func_case):
    result = post("func", func_case)
    assert result.code == 0, result.message
    offset = np.degrees(np.arctan2(np.sin(np.radians(2.0)), 7 + np.cos(np.radians(2.0))))
    assert result.figures["phase_error_max_deg"] == pytest.approx(2.0 - offset, abs=0.02)
    assert result.figures["phase_error_deg_j3"] == pytest.approx(2.0 - offset, abs=0.02)
    assert result.figures["phase_error_deg_j0"] == pytest.approx(-offset, abs=0.02)
    assert result.figures["gain_spread_db"] == pytest.approx(20 * np.log10(1.1), abs=0.01)
    assert len(result.figures) == 2 + 8


def short_func(folder):
    lines = (folder / "func.txt").read_text().splitlines()
    (folder / "func.txt").write_text("\n".join(lines[: len(lines) * 5 // 6]) + "\n")


@pytest.mark.parametrize(
    "fault",
    [
        lambda folder: (folder / "func.txt").unlink(),
        short_func,
        lambda folder: garble_line(folder / "func.txt", 200),
        lambda folder: cut_line(folder / "func.txt"),
        lambda folder: (folder / "func.txt").write_text(""),
    ],
)
def test_func_refuses_bad_input(post, func_case, fault):
    fault(func_case)
    result = post("func", func_case)
    assert result.code != 0
    assert result.figures == {}


# compression

P1DB_POWERS = np.arange(-30.0, 7.0, 1.0)


def limited_peak(power_dbm):
    volts = np.sqrt(2 * 100 * 1e-3 * 10 ** (np.asarray(power_dbm) / 10))
    drive = 2.0 * volts / 0.5
    return 2.0 * volts / (1 + drive**4) ** 0.25


P1DB_STATES = list(range(0x60, 0x80))


def stepped_tone(folder, phase, powers=P1DB_POWERS):
    """A limiting output stepped through powers, 1 ns a step, with its steps file in folder."""
    powers = np.asarray(powers)
    time = uneven_time(len(powers) * 1e-9)
    step = np.minimum((time // 1e-9).astype(int), len(powers) - 1)
    vout = limited_peak(powers)[step] * np.cos(2 * np.pi * TONE_HZ * time + phase)
    (folder / "p1db_steps.txt").write_text(
        "\n".join(f"{step} {step + 0.9} {power:g}" for step, power in enumerate(powers)) + "\n"
    )
    return time, step, vout


def p1db_model(weakest, second, order=1):
    points = {state: -7.0 + 0.01 * position for position, state in enumerate(P1DB_STATES)}
    points[weakest], points[second] = -11.5, -11.4
    return "\n".join(f"{state} 3.8E+10 {points[state]:.6g}" for state in P1DB_STATES[::order]) + "\n"


@pytest.fixture
def p1db_case(tmp_path, monkeypatch):
    write_band_table(tmp_path, [range(0x00, 0x20), range(0x20, 0x40), P1DB_STATES])
    monkeypatch.chdir(tmp_path)
    (tmp_path / "p1db_model.txt").write_text(p1db_model(0x6b, 0x74))
    (tmp_path / "p1db_state.txt").write_text("107\n")

    time, step, vout = stepped_tone(tmp_path, 0.3)
    current = 1e-3 * (1 + (0.1 + 0.01 * step) * np.cos(2 * np.pi * TONE_HZ * time))
    write_wrdata(tmp_path / "p1db.txt", ["time", "vout", "ie_cb"], [time, vout, current])
    return tmp_path


def test_p1db_figures(post, p1db_case):
    result = post("p1db", p1db_case)
    assert result.code == 0, result.message
    direct = compression_point(P1DB_POWERS, limited_peak(P1DB_POWERS))
    drive = (10**0.2 - 1) ** 0.25
    exact = 10 * np.log10((0.5 * drive * 10 ** (-1 / 20)) ** 2 / 200 / 1e-3)
    nearest = int(np.argmin(np.abs(P1DB_POWERS - direct.input_dbm)))
    assert result.figures["op1db_dbm"] == pytest.approx(direct.output_dbm, abs=2e-3)
    assert result.figures["op1db_dbm"] == pytest.approx(exact, abs=0.1)
    assert result.figures["gain_db"] == pytest.approx(20 * np.log10(2.0), abs=2e-3)
    assert result.figures["cb_swing_pct"] == pytest.approx(100 * (0.1 + 0.01 * nearest), rel=2e-3)
    assert result.figures["model_op1db_dbm"] == pytest.approx(-11.5)
    assert "stepped state: 0x6b, band 2 index 11\n" in result.out


def sparse_staircase(folder, first):
    """The three lowest steps, then 1 dB steps from first, written over the p1db case in folder."""
    powers = np.concatenate([P1DB_POWERS[:3], np.arange(first, P1DB_POWERS[-1] + 0.5)])
    time, step, vout = stepped_tone(folder, 0.3, powers)
    current = 1e-3 * (1 + (0.1 + 0.01 * step) * np.cos(2 * np.pi * TONE_HZ * time))
    write_wrdata(folder / "p1db.txt", ["time", "vout", "ie_cb"], [time, vout, current])
    return powers


def test_p1db_leaves_out_steps_below_compression(post, p1db_case):
    dense = post("p1db", p1db_case)
    direct = compression_point(P1DB_POWERS, limited_peak(P1DB_POWERS))
    powers = sparse_staircase(p1db_case, np.floor(direct.input_dbm) - 3)
    assert len(powers) < len(P1DB_POWERS) - 10
    result = post("p1db", p1db_case)
    assert result.code == 0, result.message
    assert result.figures["op1db_dbm"] == pytest.approx(dense.figures["op1db_dbm"], abs=2e-3)
    assert result.figures["gain_db"] == pytest.approx(dense.figures["gain_db"], abs=2e-3)
    nearest = int(np.argmin(np.abs(powers - direct.input_dbm)))
    assert result.figures["cb_swing_pct"] == pytest.approx(100 * (0.1 + 0.01 * nearest), rel=2e-3)


def test_p1db_refuses_a_gap_across_compression(post, p1db_case):
    direct = compression_point(P1DB_POWERS, limited_peak(P1DB_POWERS))
    sparse_staircase(p1db_case, np.ceil(direct.input_dbm) + 1)
    result = post("p1db", p1db_case)
    assert result.code != 0
    assert result.figures == {}
    assert "more than 1 dB apart" in result.message


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("weakest, second", [(0x6b, 0x74), (0x74, 0x6b)])
def test_p1db_needs_the_weakest_state(post, p1db_case, weakest, second, order):
    (p1db_case / "p1db_model.txt").write_text(p1db_model(weakest, second, order))
    result = post("p1db", p1db_case)
    if weakest == 0x6b:
        assert result.code == 0, result.message
        assert result.figures["model_op1db_dbm"] == pytest.approx(-11.5)
    else:
        assert result.code != 0
        assert result.figures == {}
        assert "0x74" in result.message


@pytest.fixture
def vga_p1db_case(tmp_path):
    time, _, vout = stepped_tone(tmp_path, -1.1)
    write_wrdata(tmp_path / "p1db.txt", ["time", "vout"], [time, vout])
    return tmp_path


def test_vga_p1db_figures(post, vga_p1db_case):
    result = post("vga_p1db", vga_p1db_case)
    assert result.code == 0, result.message
    drive = (10**0.2 - 1) ** 0.25
    exact = 10 * np.log10((0.5 * drive * 10 ** (-1 / 20)) ** 2 / 200 / 1e-3)
    assert result.figures["op1db_dbm"] == pytest.approx(exact, abs=0.1)
    assert result.figures["gain_db"] == pytest.approx(20 * np.log10(2.0), abs=2e-3)


@pytest.mark.parametrize(
    "fault",
    [
        lambda folder: (folder / "p1db.txt").unlink(),
        lambda folder: garble_line(folder / "p1db.txt", 300),
        lambda folder: (folder / "p1db_steps.txt").write_text("0 1 -30\n1 2 -29\n2 3 -28\n3 4 -27\n"),
    ],
)
def test_vga_p1db_refuses_bad_input(post, vga_p1db_case, fault):
    fault(vga_p1db_case)
    result = post("vga_p1db", vga_p1db_case)
    assert result.code != 0
    assert result.figures == {}


@pytest.mark.parametrize(
    "fault",
    [
        lambda folder: (folder / "p1db_steps.txt").unlink(),
        lambda folder: (folder / "p1db.txt").unlink(),
        lambda folder: short_p1db(folder),
        lambda folder: garble_line(folder / "p1db.txt", 300),
        lambda folder: (folder / "p1db_steps.txt").write_text("0 1 -30\n1 2\n"),
        lambda folder: (folder / "p1db_steps.txt").write_text("0 1 -30\n1 2 -29\n2 3 -28\n3 4 -27\n"),
        lambda folder: (folder / "p1db_model.txt").unlink(),
        lambda folder: (folder / "p1db_state.txt").unlink(),
        lambda folder: (folder / "p1db_state.txt").write_text("1O7\n"),
        lambda folder: (folder / "p1db_state.txt").write_text("36\n"),
        lambda folder: (folder / "p1db_state.txt").write_text(""),
        lambda folder: (folder / "p1db_model.txt").write_text(p1db_model(0x6b, 0x74).replace("96 3.8E+10", "96 3.7E+10")),
        lambda folder: (folder / "p1db_model.txt").write_text("".join(p1db_model(0x6b, 0x74).splitlines(True)[1:])),
        lambda folder: (folder / "p1db_model.txt").write_text(p1db_model(0x6b, 0x74).replace("99 3.8E+10", "99 3.8F+10")),
    ],
)
def test_p1db_refuses_bad_input(post, p1db_case, fault):
    fault(p1db_case)
    result = post("p1db", p1db_case)
    assert result.code != 0
    assert result.figures == {}


def short_p1db(folder):
    lines = (folder / "p1db.txt").read_text().splitlines()
    (folder / "p1db.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")


# noise figure

KT0_100 = 4 * 1.380649e-23 * 290.0 * 100.0
NOISE_STATES = list(range(0x40, 0x60))


def write_band_table(folder, bands):
    edges = ["24,30", "30,37", "37,43.5"]
    rows = [f"{band},{edges[band]},{index},0x{state:02x}" for band, states in enumerate(bands) for index, state in enumerate(states)]
    (folder / "tables").mkdir(exist_ok=True)
    (folder / "tables" / "code_tables.csv").write_text("\n".join(["# case", TABLE_HEADER] + rows) + "\n")


def noise_lines(worst, second, order=1):
    densities = {state: 0.5 * np.sqrt(KT0_100) for state in NOISE_STATES}
    densities[worst] = np.sqrt(3 * KT0_100)
    densities[second] = np.sqrt(KT0_100)
    return [f"{state} 3.8E+10 {densities[state]:.6E}" for state in NOISE_STATES[::order]]


@pytest.fixture
def noise_case(tmp_path, monkeypatch):
    write_band_table(tmp_path, [range(0x00, 0x20), range(0x20, 0x40), NOISE_STATES])
    monkeypatch.chdir(tmp_path)
    (tmp_path / "noise.txt").write_text("\n".join(noise_lines(0x47, 0x52)) + "\n")
    return tmp_path


@pytest.mark.parametrize("worst, second", [(0x47, 0x52), (0x52, 0x47)])
@pytest.mark.parametrize("order", [1, -1])
def test_noise_figures(post, noise_case, worst, second, order):
    (noise_case / "noise.txt").write_text("\n".join(noise_lines(worst, second, order)) + "\n")
    result = post("noise", noise_case)
    assert result.code == 0, result.message
    # added noise three times the 290 k source's gives a factor of 4
    assert result.figures["nf_db"] == pytest.approx(10 * np.log10(4.0), abs=1e-4)
    assert result.figures["nf_best_db"] == pytest.approx(10 * np.log10(1.25), abs=1e-4)
    assert result.figures["nf_worst_state"] == worst


@pytest.mark.parametrize(
    "change",
    [
        lambda lines: lines[:-1],
        lambda lines: lines + lines[3:4],
        lambda lines: lines[:3] + ["12 3.8E+10 1.0E-09"] + lines[4:],
        lambda lines: lines[:3] + [lines[3].replace("3.8E+10", "3.7E+10")] + lines[4:],
        lambda lines: lines[:3] + [lines[3].replace("E-", "X-", 1)] + lines[4:],
        lambda lines: lines[:3] + [lines[3].rsplit(" ", 1)[0] + " 0"] + lines[4:],
        lambda lines: lines[:3] + [lines[3].rsplit(" ", 1)[0] + " nan"] + lines[4:],
        lambda lines: lines[:3] + [lines[3].rsplit(" ", 1)[0]] + lines[4:],
        lambda lines: [],
    ],
)
def test_noise_refuses_bad_input(post, noise_case, change):
    (noise_case / "noise.txt").write_text("\n".join(change(noise_lines(0x47, 0x52))) + "\n")
    result = post("noise", noise_case)
    assert result.code != 0
    assert result.figures == {}
    assert result.message


def test_noise_missing(post, noise_case):
    (noise_case / "noise.txt").unlink()
    result = post("noise", noise_case)
    assert result.code != 0
    assert "noise.txt" in result.message


# collector-emitter voltage

LISTING = """\
  1473 : q.xdut.xcore.xcb.xqipa.qnpn13g2 xdut.xcore.xcb.ci_p xdut.xcore.xcb.bia xdut.xcore.xcb.eip xdut.xcore.xcb.xqipa.s1 xdut.xcore.xcb.xqipa.t model m=1
  1473 : q.xdut.xcore.xvgai.xqsp.qnpn13g2 xdut.xcore.sum_p xdut.xcore.vi_p xdut.xcore.tsi xdut.xcore.xvgai.xqsp.s1 xdut.xcore.xvgai.xqsp.t model m=1
  1473 : q.xdut.xcore.xdaci.xqs0.qnpn13g2 xdut.xcore.tsi xdut.xcore.xdaci.base xdut.xcore.xdaci.es0 0 xdut.xcore.xdaci.xqs0.t model m=1
  1473 : q.xnext.xqp.qnpn13g2 xnext.cp rfout_p xnext.tail xnext.xqp.s1 xnext.xqp.t model m=1
"""

NODES = {
    "xdut.xcore.xcb.ci_p": 1.80,
    "xdut.xcore.xcb.bia": 1.50,
    "xdut.xcore.xcb.eip": 0.65,
    "xdut.xcore.sum_p": 1.84,
    "xdut.xcore.vi_p": 1.80,
    "xdut.xcore.tsi": 0.95,
    "xdut.xcore.xdaci.base": 1.05,
    "xdut.xcore.xdaci.es0": 0.15,
    "xnext.cp": 2.5,
    "rfout_p": 0.0,
    "xnext.tail": 0.0,
}


def print_all(nodes):
    return "".join(f"{name} = {value:.10e}\n" for name, value in nodes.items()) + "vcc#branch = -2.7e-02\n"


def ascii_raw(columns):
    names = list(columns)
    points = len(next(iter(columns.values())))
    lines = ["Title: power-up", "Plotname: Transient Analysis", "Flags: real"]
    lines += [f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{columns[names[0]][point]:.10e}")
        lines += [f"\t{columns[name][point]:.10e}" for name in names[1:]]
    return "\n".join(lines) + "\n"


CONTROL_PINS = ["drv_sign_i", "drv_mag_i2", "drv_mag_i1", "drv_mag_i0"]
CONTROL_PINS += ["drv_sign_q", "drv_mag_q2", "drv_mag_q1", "drv_mag_q0"]


def gray(index):
    return index ^ (index >> 1)


def state_nodes(state):
    nodes = dict(NODES)
    nodes["xdut.xcore.xcb.eip"] = 0.65 - 0.0001 * state
    if state == 0x2A:
        nodes["xdut.xcore.xcb.eip"] = 0.30
    if state == 0x31:
        nodes["xdut.xcore.vi_p"] = 1.95
        nodes["xdut.xcore.tsi"] = 0.90
    return nodes


def sweep_raw(order=None, level=1.2):
    """A dc sweep of the index through the states in gray order, as benches/tb/index.spice drives them."""
    order = [gray(index) for index in range(256)] if order is None else order
    columns = {"v(v-sweep)": [float(index) for index in range(len(order))]}
    for pin, pin_name in enumerate(CONTROL_PINS):
        columns[f"v({pin_name})"] = [level * ((state >> (7 - pin)) & 1) for state in order]
    for name in NODES:
        columns[f"v({name})"] = [state_nodes(state)[name] for state in order]
    columns["i(vcc)"] = [-2.7e-02] * len(order)
    return binary_raw(columns)


@pytest.fixture
def vce_case(tmp_path):
    folder = tmp_path / "vce"
    folder.mkdir()
    (folder / "listing.txt").write_text(LISTING)
    (folder / "states.raw").write_bytes(sweep_raw())
    ramp = {"time": [0.0, 1e-6, 2e-6], "v(xdut.xcore.xcb.ci_p)": [0.0, 2.2, 1.8]}
    ramp.update({f"v({name})": [0.0, value, value] for name, value in NODES.items() if name != "xdut.xcore.xcb.ci_p"})
    (folder / "powerup.raw").write_text(ascii_raw(ramp))
    off = dict(NODES)
    off["xdut.xcore.xcb.ci_p"] = 2.5
    off["xdut.xcore.xcb.eip"] = 0.0
    (folder / "biasoff.txt").write_text(print_all(off))

    # the cb device alone without its emitter current, then a vga and a dac device each without their own
    off = dict(NODES, **{"xdut.xcore.xcb.eip": 0.1})
    (folder / "biasoff_cb.txt").write_text(print_all(off))
    off = dict(NODES, **{"xdut.xcore.tsi": 0.2})
    (folder / "biasoff_i.txt").write_text(print_all(off))
    off = dict(NODES, **{"xdut.xcore.xdaci.es0": -0.6})
    (folder / "biasoff_q.txt").write_text(print_all(off))
    return tmp_path


def test_vce_figures(post, vce_case):
    result = post("vce", vce_case)
    assert result.code == 0, result.message
    assert result.figures == pytest.approx(
        {
            "vce_max_v": 1.80 - 0.30,
            "vce_max_state": 0x2A,
            "vcb_min_v": 1.84 - 1.95,
            "cb_vcb_min_v": 0.30,
            "dac_vce_min_v": 0.90 - 0.15,
        },
        rel=1e-6,
    )
    assert "worst device: q.xdut.xcore.xcb.xqipa.qnpn13g2\n" in result.out


def test_bias_off_figures(post, vce_case):
    result = post("bias_off", vce_case)
    assert result.code == 0, result.message
    assert result.figures == pytest.approx(
        {
            "vce_powerup_max_v": 2.2 - 0.65,
            "vce_bias_off_max_v": 2.5,
            "vce_bias_off_all_max_v": 2.5,
            "vce_bias_off_cb_max_v": 1.80 - 0.1,
            "vce_bias_off_i_max_v": 1.84 - 0.2,
            "vce_bias_off_q_max_v": 0.95 + 0.6,
        },
        rel=1e-6,
    )
    assert "worst device at power-up: q.xdut.xcore.xcb.xqipa.qnpn13g2\n" in result.out
    assert "worst device with every bias current missing: q.xdut.xcore.xcb.xqipa.qnpn13g2\n" in result.out
    assert "worst device with ib_cb missing: q.xdut.xcore.xcb.xqipa.qnpn13g2\n" in result.out
    assert "worst device with ib_i missing: q.xdut.xcore.xvgai.xqsp.qnpn13g2\n" in result.out
    assert "worst device with ib_q missing: q.xdut.xcore.xdaci.xqs0.qnpn13g2\n" in result.out


@pytest.mark.parametrize("case, voltage", [("biasoff.txt", 1.0), ("biasoff_q.txt", 1.2)])
def test_bias_off_takes_the_worst_case_in_either_order(post, vce_case, case, voltage):
    # the all-missing case made mild, so the worst moves to one current missing alone, whichever file holds it
    (vce_case / "vce" / "biasoff.txt").write_text(print_all(dict(NODES, **{"xdut.xcore.xcb.ci_p": voltage + 0.65})))
    (vce_case / "vce" / case).write_text(print_all(dict(NODES, **{"xdut.xcore.xcb.ci_p": 2.4})))
    result = post("bias_off", vce_case)
    assert result.code == 0, result.message
    assert result.figures["vce_bias_off_max_v"] == pytest.approx(2.4 - 0.65)


def test_vce_reads_states_from_the_control_pins(post, vce_case):
    # the same states in plain binary order give the same figures and the same worst state
    (vce_case / "vce" / "states.raw").write_bytes(sweep_raw(order=list(range(256)), level=1.08))
    result = post("vce", vce_case)
    assert result.code == 0, result.message
    assert result.figures["vce_max_v"] == pytest.approx(1.50)
    assert result.figures["vce_max_state"] == 0x2A


def test_vce_worst_state_ties_go_to_the_lowest_state(post, vce_case):
    # state 0x2a and 0x54 reach the same collector-emitter voltage within the tie tolerance
    order = [gray(index) for index in range(256)]
    raw = sweep_raw(order)
    (vce_case / "vce" / "states.raw").write_bytes(raw)
    names, table = read_raw(vce_case / "vce" / "states.raw")
    column = names.index("v(xdut.xcore.xcb.eip)")
    table = table.copy()
    table[order.index(0x54), column] = 0.30 - 1e-8
    (vce_case / "vce" / "states.raw").write_bytes(binary_raw(dict(zip(names, table.T))))
    result = post("vce", vce_case)
    assert result.figures["vce_max_v"] == pytest.approx(1.50, abs=1e-7)
    assert result.figures["vce_max_state"] == 0x2A


def test_vce_ignores_testbench_devices(post, vce_case):
    # the next driver's copy sits at 2.5 v collector-emitter, outside the ip
    result = post("vce", vce_case)
    assert result.figures["vce_max_v"] < 2.0


def test_vce_same_worst_in_either_listing_order(post, vce_case):
    listing = vce_case / "vce" / "listing.txt"
    listing.write_text("".join(reversed(listing.read_text().splitlines(keepends=True))))
    result = post("vce", vce_case)
    assert result.figures["vce_max_v"] == pytest.approx(1.50)
    assert "worst device: q.xdut.xcore.xcb.xqipa.qnpn13g2\n" in result.out


def rename_in_files(folder, old, new):
    for path in folder.glob("*.txt"):
        path.write_text(path.read_text().replace(old, new))
    for path in folder.glob("*.raw"):
        path.write_bytes(path.read_bytes().replace(old.encode(), new.encode()))


def test_vce_reads_an_extracted_core(post, vce_case):
    # the extracted core is one flat subcircuit, so a device below cbbuf is xcb_xqipa
    rename_in_files(vce_case / "vce", "xcore.xcb.", "xcore.xcb_")
    result = post("vce", vce_case)
    assert result.code == 0, result.message
    assert result.figures["cb_vcb_min_v"] == pytest.approx(0.30)
    assert "worst device: q.xdut.xcore.xcb_xqipa.qnpn13g2\n" in result.out


def test_vce_finds_merged_vga_devices(post, vce_case):
    # lvs merges the vga's one-emitter devices, and the extraction numbers the drawn device
    folder = vce_case / "vce"
    rename_in_files(folder, "xcore.xvgai.xqsp.", "xcore.x355.")
    rename_in_files(folder, "xcore.xcb.", "xcore.xcb_")
    result = post("vce", vce_case)
    assert result.code == 0, result.message
    assert result.figures["vcb_min_v"] == pytest.approx(1.84 - 1.95)


def sweep_without_last_point(folder):
    raw = folder / "vce" / "states.raw"
    names, table = read_raw(raw)
    raw.write_bytes(binary_raw(dict(zip(names, table[:-1].T))))


def sweep_with_a_pin_between_levels(folder):
    raw = folder / "vce" / "states.raw"
    names, table = read_raw(raw)
    table = table.copy()
    table[40, names.index("v(drv_mag_q1)")] = 0.6
    raw.write_bytes(binary_raw(dict(zip(names, table.T))))


def sweep_with_the_index_stepped_by_two(folder):
    raw = folder / "vce" / "states.raw"
    names, table = read_raw(raw)
    table = table.copy()
    table[:, 0] *= 2
    raw.write_bytes(binary_raw(dict(zip(names, table.T))))


@pytest.mark.parametrize(
    "fault",
    [
        lambda folder: (folder / "vce" / "states.raw").unlink(),
        lambda folder: (folder / "vce" / "states.raw").write_bytes((folder / "vce" / "states.raw").read_bytes()[:-8]),
        sweep_without_last_point,
        sweep_with_a_pin_between_levels,
        # one state twice and another never
        lambda folder: (folder / "vce" / "states.raw").write_bytes(sweep_raw(order=[0] + list(range(1, 255)) + [3])),
        sweep_with_the_index_stepped_by_two,
        lambda folder: (folder / "vce" / "states.raw").write_bytes(
            sweep_raw().replace(b"v(drv_sign_q)", b"v(drv_other)")
        ),
        lambda folder: (folder / "vce" / "states.raw").write_bytes(
            sweep_raw().replace(b"v(xdut.xcore.tsi)", b"v(xdut.xcore.other)")
        ),
        lambda folder: (folder / "vce" / "listing.txt").unlink(),
        lambda folder: (folder / "vce" / "listing.txt").write_text(
            "".join(line for line in LISTING.splitlines(keepends=True) if "xvga" not in line)
        ),
    ],
)
def test_vce_refuses_bad_input(post, vce_case, fault):
    fault(vce_case)
    result = post("vce", vce_case)
    assert result.code != 0
    assert result.figures == {}


@pytest.mark.parametrize(
    "fault",
    [
        lambda folder: (folder / "vce" / "listing.txt").unlink(),
        lambda folder: (folder / "vce" / "powerup.raw").unlink(),
        lambda folder: (folder / "vce" / "powerup.raw").write_text(
            "".join((folder / "vce" / "powerup.raw").read_text().splitlines(keepends=True)[:-1])
        ),
        lambda folder: (folder / "vce" / "biasoff.txt").unlink(),
        lambda folder: (folder / "vce" / "biasoff_cb.txt").unlink(),
        lambda folder: (folder / "vce" / "biasoff_q.txt").write_text(""),
        lambda folder: garble_line(folder / "vce" / "biasoff_i.txt", 3),
    ],
)
def test_bias_off_refuses_bad_input(post, vce_case, fault):
    fault(vce_case)
    result = post("bias_off", vce_case)
    assert result.code != 0
    assert result.figures == {}


def binary_raw(columns):
    names = list(columns)
    points = len(next(iter(columns.values())))
    head = ["Title: flip", "Plotname: Transient Analysis", "Flags: real"]
    head += [f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.array([columns[name] for name in names], dtype="<f8").T
    return ("\n".join(head) + "\nBinary:\n").encode() + table.tobytes()


@pytest.fixture
def flip_case(tmp_path):
    folder = tmp_path / "flip"
    folder.mkdir()
    (folder / "listing.txt").write_text(LISTING)
    columns = {"time": [0.0, 5e-9, 6e-9]}
    columns.update({f"v({name})": [value] * 3 for name, value in NODES.items()})
    columns["v(xdut.xcore.xcb.eip)"] = [0.65, 0.2, 0.6]
    (folder / "flip.raw").write_bytes(binary_raw(columns))
    return tmp_path


def test_flip_peak(post, flip_case):
    result = post("flip", flip_case)
    assert result.code == 0, result.message
    assert result.figures == pytest.approx({"flip_vce_peak_v": 1.80 - 0.2})
    assert "worst device: q.xdut.xcore.xcb.xqipa.qnpn13g2\n" in result.out


@pytest.mark.parametrize(
    "fault",
    [
        lambda folder: (folder / "flip" / "flip.raw").unlink(),
        lambda folder: (folder / "flip" / "flip.raw").write_bytes((folder / "flip" / "flip.raw").read_bytes()[:-8]),
        lambda folder: (folder / "flip" / "flip.raw").write_bytes(
            (folder / "flip" / "flip.raw").read_bytes().replace(b"No. Points: 3", b"No. Points: x")
        ),
        lambda folder: (folder / "flip" / "listing.txt").write_text("no devices here\n"),
    ],
)
def test_flip_refuses_bad_input(post, flip_case, fault):
    fault(flip_case)
    result = post("flip", flip_case)
    assert result.code != 0
    assert result.figures == {}


def test_entry_point_prints_figures_only(tmp_path):
    (tmp_path / "zin.txt").write_text("\n".join(zin_lines()) + "\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT))
    done = subprocess.run(
        [sys.executable, "-m", "crispvector.post", "zin"], cwd=tmp_path, env=environment, capture_output=True, text=True
    )
    assert done.returncode == 0, done.stderr
    assert all(" = " in line for line in done.stdout.splitlines())

    (tmp_path / "zin.txt").write_text("garbled\n")
    done = subprocess.run(
        [sys.executable, "-m", "crispvector.post", "zin"], cwd=tmp_path, env=environment, capture_output=True, text=True
    )
    assert done.returncode != 0
    assert "zin.txt" in done.stderr
    assert done.stdout == ""


@pytest.fixture
def noise_band_case(tmp_path, monkeypatch):
    write_band_table(tmp_path, [range(0x00, 0x20), range(0x20, 0x40), range(0x40, 0x60)])
    monkeypatch.chdir(tmp_path)
    (tmp_path / "band").mkdir()
    for band in range(3):
        for index in range(32):
            # 3 kT0 R above the source in band 1 index 5, at 33 ghz only
            density = np.full(len(SWEEP_HZ), np.sqrt(KT0_100))
            if (band, index) == (1, 5):
                density[SWEEP_HZ == 33e9] = np.sqrt(3 * KT0_100)
            # out of band 0's sub-band, so it must not count
            if (band, index) == (0, 7):
                density[SWEEP_HZ == 40e9] = np.sqrt(15 * KT0_100)
            lines = ["frequency inoise_spectrum"] + [f"{freq:.6e} {value:.6e}" for freq, value in zip(SWEEP_HZ, density)]
            (tmp_path / "band" / f"b{band}_s{index}.txt").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_noise_band_figures(post, noise_band_case):
    result = post("noise_band", noise_band_case)
    assert result.code == 0, result.message
    assert result.figures["nf_band_db"] == pytest.approx(10 * np.log10(4), abs=1e-3)
    assert result.figures["nf_band_db_b1"] == pytest.approx(10 * np.log10(4), abs=1e-3)
    assert result.figures["nf_band_db_b0"] == pytest.approx(10 * np.log10(2), abs=1e-3)
    record = (noise_band_case / "noise_band.csv").read_text().splitlines()
    assert len(record) == 97 and record[38].startswith("1,5,0x25,")


@pytest.mark.parametrize(
    "change",
    [
        lambda folder: (folder / "band" / "b2_s31.txt").unlink(),
        lambda folder: garble_line(folder / "band" / "b1_s3.txt", 4),
        lambda folder: (folder / "band" / "b0_s0.txt").write_text("frequency inoise_spectrum\n2.4e10 1e-9\n"),
    ],
)
def test_noise_band_refuses_bad_input(post, noise_band_case, change):
    change(noise_band_case)
    result = post("noise_band", noise_band_case)
    assert result.code != 0
    assert result.figures == {}
