from collections import namedtuple
import os
from pathlib import Path
import re
import sys

import numpy as np

from .codes import BANDS, BIT_NAMES, STATE_COUNT, STEP_DEG, SWEEP_HZ, band_mask, state_name
from .compression import compression_point
from .errors import InputError, MeasureError
from .impedance import worst_spread
from .mixedmode import read_four_port, mixed_mode_two_ports
from .phase import TIE_DEG, band_figures, circular_mean_deg, wrap_deg
from .noise import noise_figure_db
from .schedule import FUNC_INDICES, FUNC_TONE_HZ, NOISE_BAND, NOISE_TONE_HZ, P1DB_BAND, P1DB_TONE_HZ, func_window
from .spicefiles import parse_listing, parse_print_all, read_raw, terminal_voltages
from .stability import mu_minimum, reads_open
from .tables import read_code_table
from .touchstone import read_states
from .waveform import read_wrdata, relative_phase_deg, resample, tone, window_grid

CODE_TABLE = Path("tables/code_tables.csv")

TwoPort = namedtuple("TwoPort", "f s")

# ngspice prints six digits
TIE_DB = 1e-4
ZIN_PORTS = ("ip", "qp", "in", "qn")


def _figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {value}"
    return f"{name} = {value:.6g}"


def post_vm(folder):
    table = read_code_table(CODE_TABLE)
    judged = sorted({state for states in table.values() for state in states})
    networks = read_states(folder / "sp", freqs=SWEEP_HZ, states=judged)

    bands = []
    for band in range(len(BANDS)):
        mask = band_mask(SWEEP_HZ, band)
        s21 = np.array([networks[state].s[:, 1, 0] for state in table[band]])
        bands.append(band_figures(SWEEP_HZ[mask], s21[:, mask]))
    summaries = [figures.summary() for figures in bands]
    phases = [summary["rms_phase_deg"] for summary in summaries]
    worst = next(band for band, phase in enumerate(phases) if phase >= max(phases) - TIE_DEG)

    lines = [
        _figure("rms_phase_deg", max(phases)),
        _figure("rms_gain_db", max(summary["rms_gain_db"] for summary in summaries)),
        _figure("max_phase_deg", max(summary["max_phase_deg"] for summary in summaries)),
        _figure("mean_gain_db", min(summary["mean_gain_db"] for summary in summaries)),
        _figure("worst_band", worst),
        _figure("worst_freq_ghz", bands[worst].worst_freq / 1e9),
    ]
    for band, summary in enumerate(summaries):
        lines += [_figure(f"{name}_b{band}", value) for name, value in summary.items()]
    return lines


def post_stab(folder):
    first, _ = read_four_port(folder / "stab" / "s00.txt")
    networks = {"dm": {}, "cm": {}}
    for state in range(STATE_COUNT):
        path = folder / "stab" / f"s{state_name(state)}.txt"
        freqs, s = read_four_port(path, freqs=first)
        for mode, two_port in zip(("dm", "cm"), mixed_mode_two_ports(s)):
            if reads_open(two_port):
                raise InputError(
                    f"{path}: both {mode} ports read open at every frequency, so the testbench carries no current "
                    "through the circuit"
                )
            networks[mode][state] = TwoPort(freqs, two_port)
    minima = {mode: mu_minimum(by_state) for mode, by_state in networks.items()}
    lowest = min(minima.values(), key=lambda minimum: minimum[0])
    return [
        _figure("mu_min", lowest[0]),
        _figure("mu_min_dm", minima["dm"][0]),
        _figure("mu_min_cm", minima["cm"][0]),
        _figure("mu_min_state", lowest[1]),
        _figure("mu_min_ghz", lowest[2] / 1e9),
    ]


def _rows(path, width):
    """Yield (line number, text, tokens) for every non-empty line of exactly width fields."""
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != width:
            raise InputError(f"{path}:{number}: garbled line {line.strip()!r}")
        yield number, line.strip(), tokens


def read_zin(path):
    """Read lines STATE PORT RE IM into {port: impedances by state}."""
    values = {port: {} for port in ZIN_PORTS}
    for number, line, tokens in _rows(path, 4):
        try:
            state, port = int(tokens[0]), tokens[1].lower()
            z = complex(float(tokens[2]), float(tokens[3]))
        except ValueError:
            raise InputError(f"{path}:{number}: garbled line {line!r}") from None
        if port not in values or not 0 <= state < STATE_COUNT or not np.isfinite(z):
            raise InputError(f"{path}:{number}: bad state, port or value in {line!r}")
        if state in values[port]:
            raise InputError(f"{path}:{number}: state {state} port {port} repeated")
        values[port][state] = z
    for port, by_state in values.items():
        if len(by_state) != STATE_COUNT:
            missing = sorted(set(range(STATE_COUNT)) - set(by_state))
            raise InputError(f"{path}: port {port} lacks {len(missing)} states, first {missing[0]}")
    return {port: np.array([by_state[state] for state in range(STATE_COUNT)]) for port, by_state in values.items()}


def post_zin(folder):
    worst_magnitude, worst_angle, spreads = worst_spread(read_zin(folder / "zin.txt"))
    lines = [_figure("spread_mag_pct", worst_magnitude), _figure("spread_phase_deg", worst_angle)]
    for port in ZIN_PORTS:
        lines.append(_figure(f"spread_mag_pct_{port}", spreads[port][0]))
        lines.append(_figure(f"spread_phase_deg_{port}", spreads[port][1]))
    return lines


def post_func(folder):
    _, (time, vin, vout) = read_wrdata(folder / "func.txt", 3)
    phases, gains = [], []
    for entry in range(len(FUNC_INDICES)):
        start, stop = func_window(entry)
        reference = tone(time, vin, FUNC_TONE_HZ, start, stop)
        output = tone(time, vout, FUNC_TONE_HZ, start, stop)
        if abs(reference) == 0:
            raise InputError(f"{folder / 'func.txt'}: no input tone in entry {entry}")
        phases.append(relative_phase_deg(output, reference))
        gains.append(20 * np.log10(max(abs(output / reference), 1e-30)))

    relative = np.array(phases) - STEP_DEG * np.array(FUNC_INDICES)
    errors = wrap_deg(relative - circular_mean_deg(relative))
    lines = [
        _figure("phase_error_max_deg", float(np.abs(errors).max())),
        _figure("gain_spread_db", float(max(gains) - min(gains))),
    ]
    lines += [_figure(f"phase_error_deg_j{entry}", float(error)) for entry, error in enumerate(errors)]
    return lines


def read_steps(path):
    """Read lines START_NS STOP_NS PIN_DBM into seconds and dBm."""
    steps = []
    for number, line, tokens in _rows(path, 3):
        try:
            start, stop, power = (float(token) for token in tokens)
        except ValueError:
            raise InputError(f"{path}:{number}: garbled line {line!r}") from None
        if not (np.isfinite(power) and 0 <= start < stop):
            raise InputError(f"{path}:{number}: bad step {line!r}")
        steps.append((start * 1e-9, stop * 1e-9, power))
    if not steps:
        raise InputError(f"{path}: no steps")
    return steps


def read_stepped_state(path):
    text = _read(path).split()
    if len(text) != 1:
        raise InputError(f"{path}: expected one state, found {len(text)} fields")
    try:
        return int(text[0])
    except ValueError:
        raise InputError(f"{path}: garbled state {text[0]!r}") from None


def weakest_check(predicted, stepped, path):
    """The stepped state must hold the model's lowest output P1dB of the table, to print precision."""
    if stepped not in predicted:
        raise InputError(f"{path}: stepped state {stepped} is not in the table")
    weakest = min(predicted, key=lambda state: predicted[state])
    if predicted[stepped] > predicted[weakest] + TIE_DB:
        raise MeasureError(
            f"{path}: stepped state 0x{stepped:02x} at {predicted[stepped]:.4f} dBm, but the model puts "
            f"0x{weakest:02x} lowest, at {predicted[weakest]:.4f} dBm"
        )


# the staircase may leave out steps below compression, but never across it
BRACKET_DB = 1.0


def _stepped_compression(folder, time, vout):
    steps = read_steps(folder / "p1db_steps.txt")
    windows = [(start + (stop - start) / 2, stop) for start, stop, _ in steps]
    powers = np.array([power for _, _, power in steps])
    amplitudes = [abs(tone(time, vout, P1DB_TONE_HZ, *window)) for window in windows]
    point = compression_point(powers, amplitudes)
    below, above = powers[powers <= point.input_dbm].max(), powers[powers >= point.input_dbm].min()
    if above - below > BRACKET_DB + 1e-9:
        raise MeasureError(
            f"{folder / 'p1db_steps.txt'}: compression at {point.input_dbm:.2f} dBm falls between steps "
            f"{below:g} and {above:g} dBm, more than {BRACKET_DB:g} dB apart"
        )
    return point, powers, windows


def post_vga_p1db(folder):
    _, (time, vout) = read_wrdata(folder / "p1db.txt", 2)
    point, _, _ = _stepped_compression(folder, time, vout)
    return [_figure("op1db_dbm", point.output_dbm), _figure("gain_db", point.gain_db)]


def post_p1db(folder):
    states = read_code_table(CODE_TABLE)[P1DB_BAND]
    predicted = read_band_values(folder / "p1db_model.txt", states, P1DB_TONE_HZ)
    stepped = read_stepped_state(folder / "p1db_state.txt")
    weakest_check(predicted, stepped, folder / "p1db_state.txt")

    _, (time, vout, current) = read_wrdata(folder / "p1db.txt", 3)
    point, powers, windows = _stepped_compression(folder, time, vout)

    # the current swing is read at the step whose input power lies closest to compression
    nearest = int(np.argmin(np.abs(powers - point.input_dbm)))
    grid = window_grid(P1DB_TONE_HZ, *windows[nearest])
    samples = resample(time, current, grid)
    mean = samples.mean()
    if mean == 0:
        raise MeasureError("the common-base emitter current averages to zero")
    swing = 100.0 * np.abs(samples - mean).max() / abs(mean)
    return [
        _figure("op1db_dbm", point.output_dbm),
        _figure("gain_db", point.gain_db),
        _figure("cb_swing_pct", float(swing)),
        _figure("model_op1db_dbm", predicted[stepped]),
        f"stepped state: 0x{stepped:02x}, band {P1DB_BAND} index {states.index(stepped)}",
    ]


def read_band_values(path, states, freq):
    """Read lines STATE FREQ_HZ VALUE holding exactly the given states at freq, into {state: value}."""
    values = {}
    for number, line, tokens in _rows(path, 3):
        try:
            state, at, value = int(tokens[0]), float(tokens[1]), float(tokens[2])
        except ValueError:
            raise InputError(f"{path}:{number}: garbled line {line!r}") from None
        if state not in states or not np.isfinite(value) or not np.isclose(at, freq, rtol=1e-6, atol=0):
            raise InputError(f"{path}:{number}: bad state, frequency or value in {line!r}")
        if state in values:
            raise InputError(f"{path}:{number}: state {state} repeated")
        values[state] = value
    missing = [state for state in states if state not in values]
    if missing:
        raise InputError(f"{path}: lacks {len(missing)} table states, first 0x{missing[0]:02x}")
    return values


def post_noise(folder):
    states = read_code_table(CODE_TABLE)[NOISE_BAND]
    densities = read_band_values(folder / "noise.txt", states, NOISE_TONE_HZ)
    if min(densities.values()) <= 0:
        raise InputError(f"{folder / 'noise.txt'}: a noise density is not positive")
    figures = {state: float(noise_figure_db(densities[state])) for state in states}
    worst = max(states, key=lambda state: figures[state])
    return [
        _figure("nf_db", figures[worst]),
        _figure("nf_best_db", min(figures.values())),
        _figure("nf_worst_state", worst),
    ]


def read_density(path):
    """A wrdata file of frequency and the input-referred noise density on the sweep grid."""
    lines = [line.split() for line in _read(path).splitlines() if line.strip()]
    if len(lines) != len(SWEEP_HZ) + 1 or len(lines[0]) != 2 or not lines[0][0].lower().startswith("freq"):
        raise InputError(f"{path}: expected a header and {len(SWEEP_HZ)} frequencies of one vector")
    try:
        data = np.array([[float(token) for token in line] for line in lines[1:]])
    except ValueError:
        raise InputError(f"{path}: garbled line") from None
    if data.shape != (len(SWEEP_HZ), 2) or not np.allclose(data[:, 0], SWEEP_HZ, rtol=1e-6):
        raise InputError(f"{path}: frequencies differ from the sweep grid")
    if not np.all(np.isfinite(data[:, 1])) or np.any(data[:, 1] <= 0):
        raise InputError(f"{path}: a noise density is not positive")
    return data[:, 1]


def post_noise_band(folder):
    """Worst noise figure of each table over its own sub-band, and a record of every state's curve."""
    table = read_code_table(CODE_TABLE)
    rows = ["band,index,state," + ",".join(f"{freq / 1e9:g}" for freq in SWEEP_HZ)]
    lines = []
    worst = []
    for band, states in table.items():
        mask = band_mask(SWEEP_HZ, band)
        figures = []
        for index, state in enumerate(states):
            figure = noise_figure_db(read_density(folder / "band" / f"b{band}_s{index}.txt"))
            figures.append(figure)
            rows.append(f"{band},{index},0x{state:02x}," + ",".join(f"{value:.4f}" for value in figure))
        worst.append(float(np.max(np.array(figures)[:, mask])))
        lines.append(_figure(f"nf_band_db_b{band}", worst[-1]))
    (folder / "noise_band.csv").write_text("\n".join(rows) + "\n")
    return [_figure("nf_band_db", max(worst))] + lines


# an extracted core is flat, so its devices are xcore.xcb_xqipa where the schematic has xcore.xcb.xqipa
VCE_GROUPS = {"vga": r"\.xvga", "cb": r"\.xcb[._]xq", "dac": r"\.xdac"}

# the extraction gives the vga devices numbered names, so a vga device is also known by its base on a vga input
VGA_BASE = r"\.v[iq]_[pn]$"


def _read(path):
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    return path.read_text(errors="replace")


def _in_group(group, name, nodes):
    if re.search(VCE_GROUPS[group], name):
        return True
    return group == "vga" and re.search(VGA_BASE, nodes[1]) is not None


def _group_devices(devices, source):
    groups = {group: [name for name, nodes in devices.items() if _in_group(group, name, nodes)] for group in VCE_GROUPS}
    for group, names in groups.items():
        if not names:
            raise InputError(f"{source}: no {group} device")
    return groups


def _counts(group, nodes, voltages):
    collector, base, _ = nodes
    if group == "dac":
        return voltages[0] - voltages[1] > 0.6
    return collector != base


def _peak_over_time(devices, names, table, source):
    columns = {name: index for index, name in enumerate(names)}

    def column(node):
        if node == "0":
            return np.zeros(len(table))
        for key in (node, f"v({node})"):
            if key in columns:
                return table[:, columns[key]]
        raise InputError(f"{source}: no voltage for node {node}")

    peaks = {name: float(np.max(column(c) - column(e))) for name, (c, _, e) in devices.items()}
    worst = max(sorted(peaks), key=lambda name: peaks[name])
    return peaks[worst], worst


# the drv pins of benches/tb/index.spice, from the state's most significant bit down
CONTROL_PINS = tuple(f"drv_{name}" for name in BIT_NAMES)

# states whose worst collector-emitter voltages differ by less than this are tied, and the lowest is named
TIE_V = 1e-6

# a control pin must sit this close to ground or to the logic level, as a fraction of the level
PIN_TOLERANCE = 1e-6


def sweep_states(names, table, source):
    """Values by name of every state of a dc sweep of the state index, each state read from its control pins."""
    columns = {name: index for index, name in enumerate(names)}
    if len(table) != STATE_COUNT:
        raise InputError(f"{source}: {len(table)} sweep points, expected {STATE_COUNT}")
    if not np.array_equal(table[:, 0], np.arange(STATE_COUNT)):
        raise InputError(f"{source}: the sweep does not step the index from 0 to {STATE_COUNT - 1}")

    pins = []
    for pin in CONTROL_PINS:
        key = next((key for key in (pin, f"v({pin})") if key in columns), None)
        if key is None:
            raise InputError(f"{source}: no voltage for control pin {pin}")
        pins.append(table[:, columns[key]])
    pins = np.column_stack(pins)
    high = pins.max()
    if high <= 0:
        raise InputError(f"{source}: no control pin is ever high")
    levels = pins / high
    if not np.all((np.abs(levels) <= PIN_TOLERANCE) | (np.abs(levels - 1) <= PIN_TOLERANCE)):
        raise InputError(f"{source}: a control pin sits between the logic levels")
    states = (levels > 0.5).astype(int) @ (1 << np.arange(len(CONTROL_PINS) - 1, -1, -1))
    if sorted(states) != list(range(STATE_COUNT)):
        missing = sorted(set(range(STATE_COUNT)) - set(states))
        raise InputError(f"{source}: the sweep misses {len(missing)} states, first {missing[0]}")
    return {int(state): dict(zip(names, row)) for state, row in zip(states, table)}


def _bias_off(devices, folder, name):
    path = folder / "vce" / name
    voltages = terminal_voltages(devices, parse_print_all(_read(path), source=str(path)), source=str(path))
    worst = max(sorted(voltages), key=lambda device: voltages[device][0])
    return voltages[worst][0], worst


def post_vce(folder):
    """Terminal voltages of every HBT of the IP in every state."""
    listing = folder / "vce" / "listing.txt"
    devices = parse_listing(_read(listing), source=str(listing))
    groups = _group_devices(devices, str(listing))

    sweep = folder / "vce" / "states.raw"
    names, table = read_raw(sweep)
    values = sweep_states(names, table, str(sweep))

    peaks = []
    lowest = {"vga": None, "cb": None, "dac": None}
    for state in range(STATE_COUNT):
        voltages = terminal_voltages(devices, values[state], source=f"{sweep} state {state}")
        name = max(sorted(voltages), key=lambda device: voltages[device][0])
        peaks.append((voltages[name][0], state, name))
        # collector-base of the vga and cb devices that are not diode-connected, collector-emitter of conducting dac devices
        for group, index in (("vga", 1), ("cb", 1), ("dac", 0)):
            candidates = [voltages[name][index] for name in groups[group] if _counts(group, devices[name], voltages[name])]
            if candidates and (lowest[group] is None or min(candidates) < lowest[group]):
                lowest[group] = min(candidates)

    for group, low in lowest.items():
        if low is None:
            raise InputError(f"{listing}: no {group} device to judge")
    highest = max(peak[0] for peak in peaks)
    worst = next(peak for peak in peaks if peak[0] >= highest - TIE_V)

    return [
        _figure("vce_max_v", highest),
        _figure("vce_max_state", worst[1]),
        _figure("vcb_min_v", lowest["vga"]),
        _figure("cb_vcb_min_v", lowest["cb"]),
        _figure("dac_vce_min_v", lowest["dac"]),
        f"worst device: {worst[2]}",
    ]


def _listed_peak(folder, raw_name):
    """The HBTs of the listing in folder, and the highest collector-emitter of any of them over a raw file."""
    listing = folder / "listing.txt"
    devices = parse_listing(_read(listing), source=str(listing))
    raw = folder / raw_name
    names, table = read_raw(raw)
    return devices, _peak_over_time(devices, names, table, str(raw))


def post_bias_off(folder):
    """Highest collector-emitter of any HBT of the IP with each bias current missing, and through power-up."""
    devices, (powerup, powerup_device) = _listed_peak(folder / "vce", "powerup.raw")

    cases = {"all": _bias_off(devices, folder, "biasoff.txt")}
    cases.update({source: _bias_off(devices, folder, f"biasoff_{source}.txt") for source in ("cb", "i", "q")})
    worst = max(cases, key=lambda case: cases[case][0])

    lines = [
        _figure("vce_powerup_max_v", powerup),
        _figure("vce_bias_off_max_v", cases[worst][0]),
        _figure("vce_bias_off_all_max_v", cases["all"][0]),
    ]
    lines += [_figure(f"vce_bias_off_{source}_max_v", cases[source][0]) for source in ("cb", "i", "q")]
    lines += [f"worst device at power-up: {powerup_device}"]
    lines += [f"worst device with {'every bias current' if case == 'all' else 'ib_' + case} missing: {cases[case][1]}" for case in cases]
    return lines


def post_flip(folder):
    """Peak collector-emitter of every HBT of the IP through a sign flip."""
    _, (peak, device) = _listed_peak(folder / "flip", "flip.raw")
    return [_figure("flip_vce_peak_v", peak), f"worst device: {device}"]


BENCHES = {
    "vm": post_vm,
    "stab": post_stab,
    "zin": post_zin,
    "func": post_func,
    "p1db": post_p1db,
    "vga_p1db": post_vga_p1db,
    "noise": post_noise,
    "noise_band": post_noise_band,
    "vce": post_vce,
    "flip": post_flip,
    "bias_off": post_bias_off,
}


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1 or args[0] not in BENCHES:
        sys.exit(f"usage: python3 -m crispvector.post {{{','.join(BENCHES)}}}")
    bench = args[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit(f"crispvector.post {bench}: SIGNOFF_DIR is not set")
    try:
        lines = BENCHES[bench](Path(folder))
    except (InputError, MeasureError, OSError) as error:
        sys.exit(f"crispvector.post {bench}: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
