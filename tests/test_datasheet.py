import json

import numpy as np
import pytest

from crispvector.datasheet import (
    Context,
    Report,
    DatasheetError,
    check_status,
    couplings,
    main,
    mim_capacitance,
    noise_figures,
    provenance,
    quality,
    read_elements,
    read_report,
    read_run,
    read_supply_currents,
    result_row,
    series_resistor,
    spice_value,
)

# 4 k T0 R for 100 ohm at 290 k is 1.6016e-18 V^2/Hz, which doubles the noise
SOURCE_DENSITY = np.sqrt(1.6016e-18)
COMMAND = "signoff sim signoff/crispvector.toml noise --corner tt --samples 0 -j 1 --out build/datasheet/noise.tt"


LIMITS = {
    "spec": [
        {"name": "noise_figure", "figure": "noise.nf_db", "max": 16.0, "unit": "dB", "stretch": True},
        {"name": "supply_current", "figure": "idd.idd_max_ma", "max": 30.0, "unit": "mA"},
    ]
}


NOISE_ROW = "noise_figure,tt,3.0103,dB,schematic"


def write_run(root, figures="nf_db = 3.0103", status=0, seconds="95", command=COMMAND, values=NOISE_ROW):
    folder = root / "build" / "datasheet" / "noise.tt" / "spec" / "noise" / "tt"
    folder.mkdir(parents=True)
    (folder.parents[1] / "values.csv").write_text(f"row,where,value,unit,netlist\n{values}\n")
    (folder / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nib_cb_ua = 100.94\n")
    (folder / "post.log").write_text(figures + "\n")
    log = root / "build" / "datasheet" / "noise.tt.log"
    log.write_text(
        f"command: {command}\ncommit: 31b8639\ntree: dirty\nnoise tt: nf_db=3.0103\n"
        f"seconds: {seconds}\nstatus: {status}\n"
    )
    return log, folder


def test_run_log_gives_command_commit_and_figures(tmp_path):
    log, folder = write_run(tmp_path)
    run = read_run(log, root=tmp_path)
    assert (run.name, run.bench, run.corner, run.seconds) == ("noise.tt", "noise", "tt", 95)
    assert (run.commit, run.dirty, run.folder) == ("31b8639", True, folder)
    assert run.figures == {"ib_cb_ua": 100.94, "nf_db": 3.0103}
    assert run.rows == {"noise_figure": 3.0103}
    assert provenance([run]) == f"Run ``{COMMAND}`` at tt, commit 31b8639 with uncommitted changes."


def test_caption_of_runs_at_several_corners(tmp_path):
    log, _ = write_run(tmp_path)
    tt = read_run(log, root=tmp_path)
    hot = read_run(log, root=tmp_path)
    hot.corner, hot.dirty = "slow_hot", False
    hot.command = COMMAND.replace("tt", "slow_hot")
    template = COMMAND.replace("tt", "CORNER")
    assert provenance([tt, hot]) == (
        f"Runs ``{template}`` with CORNER each of tt and slow_hot, commit 31b8639, 31b8639 with uncommitted changes."
    )


@pytest.mark.parametrize(
    "change, message",
    [
        ({"status": 2}, "exited with status 2"),
        ({"seconds": "9x"}, "garbled run time"),
        ({"values": "noise_figure,tt,,dB,schematic"}, "values.csv:2: no figure"),
        ({"values": "noise_figure,slow_hot,3.0103,dB,schematic"}, "values.csv:2: bad corner"),
        ({"command": "ngspice -b run.sp"}, "is not a signoff sim"),
    ],
)
def test_run_log_refuses_a_failed_or_garbled_run(tmp_path, change, message):
    log, _ = write_run(tmp_path, **change)
    with pytest.raises(DatasheetError, match=message):
        read_run(log, root=tmp_path)


def test_exit_status_1_needs_a_missed_row(tmp_path):
    log, _ = write_run(tmp_path, status=1, values="supply_current,tt,30.2,mA,schematic")
    check_status(read_run(log, root=tmp_path), LIMITS)


@pytest.mark.parametrize("values", ["supply_current,tt,29.7,mA,schematic", "noise_figure,tt,17.3,dB,schematic"])
def test_exit_status_1_with_every_binding_row_met_is_a_failure(tmp_path, values):
    log, _ = write_run(tmp_path, status=1, values=values)
    with pytest.raises(DatasheetError, match="every row it judged is met"):
        check_status(read_run(log, root=tmp_path), LIMITS)


def test_run_log_missing(tmp_path):
    with pytest.raises(DatasheetError, match="no such run log"):
        read_run(tmp_path / "vm.tt.log", root=tmp_path)


def test_run_folder_missing(tmp_path):
    log, folder = write_run(tmp_path)
    for path in folder.iterdir():
        path.unlink()
    folder.rmdir()
    with pytest.raises(DatasheetError, match="run folder"):
        read_run(log, root=tmp_path)


def noise_lines(states, densities):
    return "".join(f"{state} 3.8e+10 {density:.6e}\n" for state, density in zip(states, densities))


def test_noise_figure_of_a_known_density(tmp_path):
    states = tuple(range(32))
    densities = np.full(32, SOURCE_DENSITY)
    densities[7] *= np.sqrt(3)
    log, folder = write_run(tmp_path, figures="nf_db = 6.0206")
    (folder / "noise.txt").write_text(noise_lines(states, densities))
    figures = noise_figures(read_run(log, root=tmp_path), {2: states})
    assert figures[0] == pytest.approx(3.0103, abs=1e-3)
    assert figures[7] == pytest.approx(6.0206, abs=1e-3)


def test_noise_figure_must_agree_with_the_run(tmp_path):
    states = tuple(range(32))
    log, folder = write_run(tmp_path, figures="nf_db = 6.0206")
    (folder / "noise.txt").write_text(noise_lines(states, np.full(32, SOURCE_DENSITY)))
    with pytest.raises(DatasheetError, match="code table changed"):
        noise_figures(read_run(log, root=tmp_path), {2: states})


def test_noise_file_garbled(tmp_path):
    states = tuple(range(32))
    log, folder = write_run(tmp_path)
    (folder / "noise.txt").write_text(noise_lines(states, np.full(32, SOURCE_DENSITY)).replace("e-09", "x-09", 1))
    with pytest.raises(DatasheetError, match="garbled line"):
        noise_figures(read_run(log, root=tmp_path), {2: states})


def test_supply_currents(tmp_path):
    path = tmp_path / "idd.txt"
    currents = 20 + 0.01 * np.arange(256)
    currents[0x77] = 29.733
    path.write_text("".join(f"{state} {current:.5g}\n" for state, current in enumerate(currents)))
    assert read_supply_currents(path) == pytest.approx(currents, abs=1e-3)
    assert int(np.argmax(read_supply_currents(path))) == 0x77


@pytest.mark.parametrize(
    "text, message",
    [
        ("0 21.5\n1 2x.5\n", "idd.txt:2: garbled"),
        ("0 21.5\n0 21.6\n", "idd.txt:2: bad or repeated"),
        ("0 21.5\n1 21.6\n", "2 states, expected 256"),
    ],
)
def test_supply_currents_refused(tmp_path, text, message):
    (tmp_path / "idd.txt").write_text(text)
    with pytest.raises(DatasheetError, match=message):
        read_supply_currents(tmp_path / "idd.txt")


NETLIST = """* lumped parts
.subckt tank a b rail gnd
lhp rail rhp 67p
rhp rhp a 2.0
lhn rhn rail 67p
rhn b rhn 2.0
kh lhp lhn 0.5
lpk a pk 354p ; a comment
rpk pk out 7.04
xcb out gnd cap_cmim w=36.5u l=36.5u
.ends tank
"""


def test_passives_of_a_known_netlist(tmp_path):
    path = tmp_path / "tank.spice"
    path.write_text(NETLIST)
    elements = read_elements(path)
    inductor = next(element for element in elements if element.name == "lpk")
    assert series_resistor(inductor, elements).name == "rpk"
    assert quality(inductor.value, 7.04) == pytest.approx(12.0, abs=0.01)

    (pair,) = couplings(elements)
    assert pair.differential_inductance == pytest.approx(201e-12)
    assert pair.differential_q == pytest.approx(12.0, abs=0.01)

    capacitor = next(element for element in elements if element.size)
    assert capacitor.value == pytest.approx(2.0043e-12, rel=1e-4)
    assert mim_capacitance(2.88, 2.88) == pytest.approx(12.9e-15, rel=1e-2)


def test_centre_tap_against_the_coupling_subtracts(tmp_path):
    path = tmp_path / "tank.spice"
    path.write_text(NETLIST.replace("lhn rhn rail 67p", "lhn rail rhn 67p"))
    (pair,) = couplings(read_elements(path))
    assert pair.differential_inductance == pytest.approx(67e-12)


def test_passives_garbled(tmp_path):
    path = tmp_path / "tank.spice"
    path.write_text(NETLIST.replace("354p", "35x4p"))
    with pytest.raises(DatasheetError, match="tank.spice:8: garbled"):
        read_elements(path)


def test_spice_values():
    assert spice_value("354p") == pytest.approx(354e-12)
    assert spice_value("10meg") == pytest.approx(1e7)
    assert spice_value("2.0") == 2.0
    with pytest.raises(DatasheetError):
        spice_value("p354")


def test_report_figures(tmp_path):
    report = {
        "verdict": "OPEN",
        "figures": {"spec.stability": 1.045},
        "checks": {"spec": {"items": [{"name": "stability", "status": "pass", "text": "1.045 (above 1) at fast_hot"}]}},
        "inputs": {"cells/peaking.spice": "0" * 64, "build/gds/core.gds": "0" * 64},
    }
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "peaking.spice").write_text("* changed\n")
    read = read_report(path, root=tmp_path)
    assert read.figures["stability"] == 1.045
    assert read.items["stability"]["status"] == "pass"
    assert read.changed == ["cells/peaking.spice"]


def test_report_garbled(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"verdict": "PASS", "figures": {}')
    with pytest.raises(DatasheetError, match="not a readable signoff report"):
        read_report(path)


def test_missing_runs_fail_with_the_log_named(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit) as error:
        main([str(tmp_path / "runs")])
    assert "vm.tt.log: no such run log" in str(error.value.code)


def _report_context(figures, pending=()):
    items = {name: {"name": name, "status": "fail", "text": f"{value} at slow_cold"} for name, value in figures.items()}
    report = Report("report.json", "OPEN", dict(figures), items, [])
    return Context({}, {}, {}, set(pending), report, None, "", False)


@pytest.mark.parametrize(
    "row, value, pending, status, source",
    [
        ({"name": "mismatch", "figure": "vm.rms_phase_deg", "max": 4.0, "samples": 10}, 5.28, True, "missed, pending", "extracted"),
        ({"name": "mismatch", "figure": "vm.rms_phase_deg", "max": 4.0, "samples": 10}, 3.99, False, "met", "extracted"),
        ({"name": "own", "figure": "agree.model_rms_phase_deg", "max": 4.0}, 2.78, False, "met", "model"),
        ({"name": "agreement", "figure": "agree.rms_phase_diff_deg", "max": 0.7}, 0.28, False, "met", "model against extracted"),
        ({"name": "slack", "figure": "flow.setup_slack_ns", "min": 0.0}, -0.003, False, "missed", "routed logic"),
    ],
)
def test_report_rows_take_one_status_word_and_source(row, value, pending, status, source):
    keys = [f"crispvector:spec:{row['name']}"] if pending else []
    cells = result_row(row, _report_context({row["name"]: value}, keys))
    assert cells[3] == status
    assert cells[4] == "slow_cold"
    assert cells[5] == source


def test_report_row_without_a_figure_fails():
    row = {"name": "stability", "figure": "stab.mu_min", "min": 1.0}
    context = _report_context({})
    context.report.items["stability"] = {"name": "stability", "status": "fail", "text": "crashed"}
    with pytest.raises(DatasheetError, match="no figure"):
        result_row(row, context)
