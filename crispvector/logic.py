import argparse
import os
from pathlib import Path
import subprocess
import sys

from .codes import BANDS, INDEX_COUNT
from .errors import InputError
from .tables import read_code_table

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("logic/crispvector_rom.sv", "logic/crispvector_ctrl.sv", "benches/logic/crispvector_ctrl_tb.sv")
FIGURES = ("failures", "reset_unknown", "checks")


def table_lines(table):
    """Code table states for $readmemh, at band * 32 + phase index."""
    return [f"{table[band][index]:02x}" for band in range(len(BANDS)) for index in range(INDEX_COUNT)]


def read_figures(text, names=FIGURES):
    """Integer figures printed as 'name = value', each exactly once."""
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals or name not in names:
            continue
        if name in figures:
            raise InputError(f"{name} printed twice")
        try:
            figures[name] = int(value)
        except ValueError:
            raise InputError(f"garbled figure {line!r}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise InputError(f"no {', '.join(missing)} printed")
    return figures


def run(command, log):
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    Path(log).write_text(result.stdout)
    if result.returncode != 0:
        raise InputError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout


def run_bench(table_path, out, root=ROOT):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    table = read_code_table(table_path)
    vectors = out / "code_table.memh"
    vectors.write_text("\n".join(table_lines(table)) + "\n")

    compiled = out / "crispvector_ctrl_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(compiled), *(str(Path(root) / source) for source in SOURCES)],
        out / "iverilog.log")
    text = run(["vvp", "-n", str(compiled), f"+table={vectors}"], out / "vvp.log")
    for line in text.splitlines():
        if line.startswith("fail"):
            print(line, file=sys.stderr)
    return read_figures(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m crispvector.logic")
    parser.add_argument("--table", default=str(ROOT / "tables" / "code_tables.csv"), help="code table of the rom")
    parser.add_argument("--out", help="folder for the vectors, the compiled bench and its logs (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    out = args.out or os.environ.get("SIGNOFF_DIR")
    if not out:
        sys.exit("crispvector.logic: give --out or set SIGNOFF_DIR")
    try:
        figures = run_bench(args.table, out)
    except (InputError, OSError) as error:
        sys.exit(f"crispvector.logic: {error}")
    print("\n".join(f"{name} = {value}" for name, value in figures.items()))


if __name__ == "__main__":
    main()
