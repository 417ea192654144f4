from pathlib import Path
import re

import pytest

from crispvector.schedule import FUNC_BAND, FUNC_EDGE_S, FUNC_HOLD_S, FUNC_INDICES, func_length, func_window

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "func.sp"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# the logic's inputs in the order of the cosim wrapper's vector
INPUTS = ["clk", "rst_n", "load", "raw_mode"] + [f"raw{bit}" for bit in range(7, -1, -1)] + [
    "band1", "band0", "phase4", "phase3", "phase2", "phase1", "phase0"]


def number(token):
    if token == "{vddl}":
        return 1.0
    value, unit = re.fullmatch(r"([-+0-9.e]+?)(meg|[fpnumkg])?", token.lower()).groups()
    return float(value) * SCALE.get(unit, 1.0)


def deck_lines():
    lines = []
    for line in DECK.read_text().splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def waveform(kind, values):
    if kind == "pulse":
        low, high, delay, rise, fall, width, period = values

        def level(time):
            if time < delay:
                return low
            phase = (time - delay) % period
            if phase < rise:
                return low + (high - low) * phase / rise
            if phase < rise + width:
                return high
            if phase < rise + width + fall:
                return high - (high - low) * (phase - rise - width) / fall
            return low

        return level

    times, levels = values[0::2], values[1::2]

    def level(time):
        for start, stop, first, last in zip(times, times[1:], levels, levels[1:]):
            if start <= time <= stop:
                return first + (last - first) * (time - start) / (stop - start)
        return levels[-1]

    return level


@pytest.fixture(scope="module")
def stimulus():
    lines = deck_lines()
    sources = {}
    for line in lines:
        match = re.fullmatch(r"v\S+ (\S+) 0 (pulse|pwl)\((.*)\)", line)
        if match:
            node, kind, body = match.groups()
            sources[node] = waveform(kind, [number(token) for token in body.split()])
    bridge = next(line for line in lines if line.startswith("ain "))
    nodes = re.match(r"ain \[([^]]*)\]", bridge).group(1).split()
    assert len(nodes) == len(INPUTS)

    def constant(value):
        return lambda time: value

    inputs = {}
    for name, node in zip(INPUTS, nodes):
        inputs[name] = constant(0.0) if node == "0" else constant(1.0) if node == "vddl" else sources[node]
    stop = number(next(line for line in lines if line.startswith("tran ")).split()[2])
    models = {line.split()[1]: line for line in lines if line.startswith(".model")}
    return inputs, stop, models


def rising_crossings(level, stop, step=0.5e-12):
    times = []
    previous = level(0.0)
    for count in range(1, int(stop / step) + 1):
        present = level(count * step)
        if previous < 0.5 <= present:
            times.append(count * step)
        previous = present
    return times


def test_loads_follow_the_schedule(stimulus):
    inputs, stop, _ = stimulus
    assert stop == pytest.approx(func_length())

    loads = []
    for time in rising_crossings(inputs["clk"], stop):
        bits = {name: int(level(time) > 0.5) for name, level in inputs.items()}
        assert bits["rst_n"] == 1
        if bits["load"]:
            assert bits["raw_mode"] == 0
            band = 2 * bits["band1"] + bits["band0"]
            phase = sum(bits[f"phase{bit}"] << bit for bit in range(5))
            loads.append((time, band, phase))

    assert [(band, phase) for _, band, phase in loads] == [(FUNC_BAND, index) for index in FUNC_INDICES]
    for entry, (time, _, _) in enumerate(loads):
        assert 0 < time - entry * FUNC_HOLD_S < FUNC_EDGE_S / 2


def closed_period():
    """The clock period that the flow's constraints close, in seconds."""
    text = (ROOT / "flow" / "constraint.sdc").read_text()
    return float(re.search(r"^set clk_period (\S+)$", text, re.M).group(1)) * 1e-9


def test_clock_period_and_reset(stimulus):
    inputs, stop, _ = stimulus
    edges = rising_crossings(inputs["clk"], stop)
    assert edges[1] - edges[0] == pytest.approx(FUNC_HOLD_S, abs=1e-12)
    assert edges[1] - edges[0] >= closed_period()
    assert inputs["rst_n"](0.0) == 0.0
    assert inputs["rst_n"](edges[0] * 0.9) > 0.5


def test_bridges_set_their_own_edges(stimulus):
    _, _, models = stimulus
    assert f"t_rise={FUNC_EDGE_S * 1e12:g}p t_fall={FUNC_EDGE_S * 1e12:g}p" in models["logic_out"]
    assert "rise_delay=" in models["logic_in"] and "fall_delay=" in models["logic_in"]
    assert "delay=" in models["logic_ctrl"]


def control_value(lines, name):
    values = [line.split("=")[1].strip() for line in lines if re.fullmatch(rf"\s*let {name} = \S+", line)]
    assert len(values) == 1, f"expected one let {name}"
    return float(values[0])


def test_windows_run_at_the_fine_time_step():
    lines = deck_lines()
    hold = control_value(lines, "hold_time")
    fine_from = control_value(lines, "fine_from")
    assert hold == pytest.approx(FUNC_HOLD_S)
    assert control_value(lines, "holds") == len(FUNC_INDICES)
    for entry in range(len(FUNC_INDICES)):
        start, stop = func_window(entry)
        assert start - (entry * hold + fine_from) >= 0.25e-9 - 1e-15
        assert stop <= (entry + 1) * hold + 1e-15
    settings = [line.strip() for line in lines if line.strip().startswith("set xtrtol=")]
    assert settings == ["set xtrtol=50", "set xtrtol=1", "set xtrtol=50"]
