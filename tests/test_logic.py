import shutil

import pytest

from crispvector.errors import InputError
from crispvector.logic import ROOT, SOURCES, main, read_figures, run_bench, table_lines
from crispvector.tables import TABLE_HEADER, read_code_table

CODE_TABLE = ROOT / "tables" / "code_tables.csv"


def test_table_lines_by_band_and_index():
    table = {band: tuple(32 * band + index for index in range(32)) for band in range(3)}
    table[2] = table[2][:31] + (0xf3,)
    lines = table_lines(table)
    assert len(lines) == 96
    assert lines[0] == "00"
    assert lines[33] == "21"
    assert lines[64] == "40"
    assert lines[95] == "f3"


def test_read_figures():
    text = "fail at 3 ns: state 00, expected 12\nfailures = 2\nreset_unknown = 0\nchecks = 40\n"
    assert read_figures(text) == {"failures": 2, "reset_unknown": 0, "checks": 40}


@pytest.mark.parametrize(
    "text",
    [
        "failures = 0\nchecks = 4\n",
        "failures = 0\nreset_unknown = 0\nreset_unknown = 3\nchecks = 4\n",
        "failures = none\nreset_unknown = 0\nchecks = 4\n",
        "",
    ],
)
def test_read_figures_refuses(text):
    with pytest.raises(InputError):
        read_figures(text)


def copy_sources(root):
    for source in SOURCES:
        (root / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, root / source)


def test_bench_passes_the_committed_logic(tmp_path):
    figures = run_bench(CODE_TABLE, tmp_path)
    assert figures["failures"] == 0
    assert figures["reset_unknown"] == 0
    assert figures["checks"] > 96 + 256
    assert (tmp_path / "code_table.memh").read_text().split() == table_lines(read_code_table(CODE_TABLE))


def test_bench_reads_the_table_at_run_time(tmp_path):
    lines = CODE_TABLE.read_text().splitlines()
    row = lines.index(TABLE_HEADER) + 1 + 32 + 6
    band, low, high, index, state = lines[row].split(",")
    lines[row] = ",".join((band, low, high, index, f"0x{int(state, 16) ^ 0x11:02x}"))
    (tmp_path / "table.csv").write_text("\n".join(lines) + "\n")
    assert run_bench(tmp_path / "table.csv", tmp_path / "out")["failures"] > 0


def test_bench_counts_unknown_outputs_after_reset(tmp_path):
    copy_sources(tmp_path)
    ctrl = tmp_path / "logic" / "crispvector_ctrl.sv"
    text = ctrl.read_text()
    assert "state <= 8'h00;" in text
    ctrl.write_text(text.replace("state <= 8'h00;", "state <= 8'hxx;"))
    figures = run_bench(CODE_TABLE, tmp_path / "out", root=tmp_path)
    assert figures["reset_unknown"] > 0
    assert figures["failures"] > 0


def test_bench_fails_when_the_rtl_does_not_compile(tmp_path):
    copy_sources(tmp_path)
    ctrl = tmp_path / "logic" / "crispvector_ctrl.sv"
    ctrl.write_text(ctrl.read_text().replace("endmodule", ""))
    with pytest.raises(InputError, match="iverilog exited"):
        run_bench(CODE_TABLE, tmp_path / "out", root=tmp_path)


def test_main_refuses_a_garbled_table(tmp_path):
    (tmp_path / "table.csv").write_text(TABLE_HEADER + "\n0,24,30,0,0x4\n")
    with pytest.raises(SystemExit, match="table.csv"):
        main(["--table", str(tmp_path / "table.csv"), "--out", str(tmp_path / "out")])
    assert not (tmp_path / "out" / "vvp.log").exists()


def test_main_prints_the_figures(tmp_path, capsys):
    main(["--out", str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["failures = 0", "reset_unknown = 0"]
    assert len(lines) == 3 and lines[2].startswith("checks = ")


def test_main_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        main([])
