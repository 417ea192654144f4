import os
from pathlib import Path
import subprocess

import numpy as np

from .codes import SWEEP_HZ
from .errors import InputError, MeasureError
from .waveform import read_wrdata, tone

I, Q = 0, 1
CODES = tuple(range(1, 8))

# both codes zero, one run a sign pair
LEAK_STATES = (0x00, 0x80, 0x08, 0x88)

# compression is stepped at the lowest and highest code of the i branch
COMPRESSION_CODES = (1, 7)
COMPRESSION_DBM = (-24.0, -18.0, -14.0, -12.0, -10.0, -8.0, -6.0, -4.0, -2.0)
# the fit reads the second half of each step, from 0.15 ns on. The stepped states settle slowest at fast_hot,
# where the weakest state reads within 0.04 dB of its figure from 0.4 ns steps.
COMPRESSION_STEP_S = 0.3e-9
EDGE_S = 50e-12

SOURCE_OHM = 100.0
TONE_HZ = 38e9


def branch_state(branch, sign, code):
    if branch == I:
        return (sign << 7) | (code << 4)
    return (sign << 3) | code


def transfer_states():
    states = list(LEAK_STATES)
    for branch in (I, Q):
        states += [branch_state(branch, 0, code) for code in CODES]
        states.append(branch_state(branch, 1, 7))
    return states


def noise_states():
    return [0x00] + [branch_state(branch, 0, code) for branch in (I, Q) for code in CODES]


def amplitude(dbm):
    """Peak EMF of a 100 ohm source that makes dbm available."""
    return float(np.sqrt(8.0 * SOURCE_OHM * 1e-3 * 10.0 ** (np.asarray(dbm, dtype=float) / 10.0)))


class Bench:
    """Decks of the blocks in a run folder, on the header and netlist that signoff hands over."""

    def __init__(self, folder=None, root=None):
        self.folder = Path(folder or _environment("SIGNOFF_DIR"))
        self.root = Path(root or os.getcwd()).resolve()
        self.header = Path(_environment("SIGNOFF_HEADER"))
        self.netlist = Path(_environment("SIGNOFF_NETLIST"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise InputError(f"{path}: no such file")
        self.folder.mkdir(parents=True, exist_ok=True)
        self._spiceinit()

    def _spiceinit(self):
        osdi = Path(_environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        lines += [f"osdi {osdi / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def _netlist(self, top):
        tb = self.root / "benches/tb"
        lines = [
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {tb / 'bias.spice'}",
            f".include {tb / 'ports.spice'}",
            f".include {self.root / 'cells/front.spice'}",
            f".include {self.root / 'cells/crispvector.spice'}",
            f".include {tb / 'state.spice'}",
            "vcc vcc 0 {vdd}",
            "vddl vddl 0 {vddl}",
            "xbias ib_cb ib_i ib_q 0 tb_bias",
            "",
            "* differential drive from 100 ohm and the loaded output",
            "ein_p src_p cmin drive 0 0.5",
            "ein_n src_n cmin drive 0 -0.5",
            "rcmin cmin 0 10meg noisy=0",
            "rin_p src_p rfin_p 50 noisy=0",
            "rin_n src_n rfin_n 50 noisy=0",
            "rout_p rfout_p 0 50 noisy=0",
            "rout_n rfout_n 0 50 noisy=0",
            "xnext rfout_p rfout_n 0 tb_next_driver",
            "",
        ]
        if top == "blocks":
            lines += [
                "* the blocks composed here, so that the summing nodes can be driven",
                "xfront rfin_p rfin_n ip qp in qn 0 front",
                "xcore ip qp in qn sum_p sum_n tap tap ci_p ci_n cq_p cq_n raili railq",
                "+ sign_i mag_i2 mag_i1 mag_i0 sign_q mag_q2 mag_q1 mag_q0 ib_cb ib_i ib_q vcc vddl 0 core",
                "xtank ci_p ci_n cq_p cq_n raili railq 0 cbtank",
                "xout sum_p sum_n tap 0 outtank",
                "xpeak sum_p sum_n rfout_p rfout_n 0 peaking",
                "iinj sum_n sum_p dc 0 ac 0",
            ]
        else:
            lines += [
                "xdut rfin_p rfin_n rfout_p rfout_n sign_i mag_i2 mag_i1 mag_i0 sign_q mag_q2 mag_q1 mag_q0",
                "+ ib_cb ib_i ib_q vcc vddl 0 crispvector",
            ]
        return lines

    def _bias_lines(self):
        return [
            "op",
            "let ib_cb_ua = 1e6 * i(v.xbias.vscb)",
            "let ib_i_ua = 1e6 * i(v.xbias.vsi)",
            "let ib_q_ua = 1e6 * i(v.xbias.vsq)",
            "echo \"bias $&ib_cb_ua $&ib_i_ua $&ib_q_ua\" > bias.txt",
        ]

    def _state_lines(self, state):
        return ["setplot const", f"let raw = {state}", f"source {self.root / 'benches/tb/setstate.ngs'}"]

    def run(self, name, title, netlist, control):
        deck = [title, *netlist, "", ".control", "set num_threads=1", *control, ".endc", ".end", ""]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(deck))
        log = self.folder / f"{name}.log"
        with open(log, "w") as stream:
            result = subprocess.run(
                ["ngspice", "-b", path.name],
                cwd=self.folder,
                stdout=stream,
                stderr=subprocess.STDOUT,
                env={**os.environ, "ROOT": str(self.root)},
            )
        if result.returncode != 0:
            raise MeasureError(f"ngspice exited {result.returncode} on {path}, see {log}")
        text = log.read_text(errors="replace")
        for line in text.splitlines():
            if line.lower().startswith("error") or "simulation(s) aborted" in line.lower():
                raise MeasureError(f"{log}: {line.strip()}")
        return log

    def transfers(self, top="blocks", states=None):
        """AC runs of states across the band, written one file a state."""
        states = transfer_states() if states is None else list(states)
        control = self._bias_lines()
        probes = "v(drive) v(rfout_p,rfout_n)"
        if top == "blocks":
            probes += " v(ci_p,ci_n) v(cq_p,cq_n)"
        control += ["set wr_singlescale", "set wr_vecnames"]
        for state in states:
            control += self._state_lines(state)
            control += [
                f"ac lin {len(SWEEP_HZ)} {SWEEP_HZ[0]:.6g} {SWEEP_HZ[-1]:.6g}",
                f"wrdata {top}_{state:02x}.txt {probes}",
                "setplot const",
                "destroy all",
            ]
        if top == "blocks":
            control += self._state_lines(0x00)
            control += [
                "alter @vin[acmag] = 0",
                "alter @iinj[acmag] = 1",
                f"ac lin {len(SWEEP_HZ)} {SWEEP_HZ[0]:.6g} {SWEEP_HZ[-1]:.6g}",
                f"wrdata summing.txt {probes}",
            ]
        netlist = ["vin drive 0 dc 0 ac 1", *self._netlist(top)]
        self.run(f"{top}_ac", f"{top}: transfer of each state, 24 to 43.5 ghz", netlist, control)
        columns = 4 if top == "blocks" else 2
        data = {state: read_ac(self.folder / f"{top}_{state:02x}.txt", columns) for state in states}
        if top == "blocks":
            data["summing"] = read_ac(self.folder / "summing.txt", columns)
        return data, read_bias(self.folder / "bias.txt")

    def noise(self):
        """Output noise of the noise states at the tone, noiseless source and load resistors."""
        control = self._bias_lines() + ["shell rm -f noise.txt"]
        for state in noise_states():
            control += self._state_lines(state)
            control += [
                f"noise v(rfout_p, rfout_n) vin lin 1 {TONE_HZ:.6g} {TONE_HZ:.6g}",
                "let freq = frequency",
                "let density = onoise_spectrum",
                "let gain = onoise_spectrum / inoise_spectrum",
                f"echo \"{state} $&freq $&density $&gain\" >> noise.txt",
                "setplot const",
                "destroy all",
            ]
        netlist = ["vin drive 0 dc 0 ac 1", *self._netlist("blocks")]
        self.run("blocks_noise", "blocks: output noise at 38 ghz", netlist, control)
        return read_noise(self.folder / "noise.txt", noise_states())

    def staircase(self, name, states, powers_dbm, step_s, probe_cb=False):
        """Stepped-power transients at the tone, one a state, each step's phasors of drive and output."""
        points = []
        for index, power in enumerate(powers_dbm):
            level = amplitude(power)
            points += [(index * step_s, level), ((index + 1) * step_s - EDGE_S, level)]
        envelope = " ".join(f"{time:.6g} {level:.6g}" for time, level in points)
        stop = len(powers_dbm) * step_s
        netlist = [
            f"venv envelope 0 pwl({envelope})",
            f"bin drive 0 v = v(envelope) * sin(2 * pi * {TONE_HZ:.6g} * time)",
            *self._netlist("blocks"),
            ".option method=gear reltol=1e-4",
        ]
        # cbpath.sh reads the cells from cells.spice in the run folder
        (self.folder / "cells.spice").write_text(self.netlist.read_text())

        # one session a state, because a second transient in a session started from a wrong operating point
        for state in states:
            control = self._bias_lines() + ["set wr_singlescale", "set wr_vecnames"]
            control += self._state_lines(state)
            saves = "v(drive) v(rfout_p) v(rfout_n) v(ci_p) v(ci_n) v(cq_p) v(cq_n)"
            lets = [
                "let vout = v(rfout_p) - v(rfout_n)",
                "let vdrive = v(drive)",
                "let vci = v(ci_p) - v(ci_n)",
                "let vcq = v(cq_p) - v(cq_n)",
            ]
            columns = "vdrive vout vci vcq"
            if probe_cb:
                # the conducting device of port ip depends on sign_i
                device = "xqipb" if state & 0x80 else "xqipa"
                path = f"@q.xcore.{{$cb}}{device}.qnpn13g2[ie]"
                saves += f" {path}"
                lets.append(f"let ie_cb = -{path}")
                columns += " ie_cb"
            control += [
                f"shell sh {self.root / 'benches/tb/cbpath.sh'}",
                "source cbpath.ngs",
                f"save {saves}",
                f"tran 0.5p {stop:.6g} 0 1p",
                *lets,
                f"wrdata {name}_{state:02x}.txt {columns}",
            ]
            self.run(f"{name}_{state:02x}", f"{name}: stepped power at 38 ghz, state 0x{state:02x}", netlist, control)

        results = {}
        for state in states:
            width = 6 if probe_cb else 5
            _, columns = read_wrdata(self.folder / f"{name}_{state:02x}.txt", width)
            results[state] = columns
        return results


def step_windows(count, step_s):
    """The second half of each step, where the envelope has settled."""
    return [(index * step_s + step_s / 2, (index + 1) * step_s - EDGE_S) for index in range(count)]


def step_phasors(time, signals, count, step_s):
    """Phasor of each signal at the tone in each step, shaped (signal, step)."""
    windows = step_windows(count, step_s)
    return np.array([[tone(time, signal, TONE_HZ, *window) for window in windows] for signal in signals])


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise InputError(f"{name} is not set")
    return value


def read_ac(path, vectors):
    """A wrdata file of complex vectors on the sweep grid, as a complex array shaped (vector, frequency)."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) != len(SWEEP_HZ) + 1 or not lines[0].split()[0].lower().startswith("freq"):
        raise InputError(f"{path}: expected a header and {len(SWEEP_HZ)} frequencies")
    try:
        data = np.array([[float(token) for token in line.split()] for line in lines[1:]])
    except ValueError:
        raise InputError(f"{path}: garbled line") from None
    if data.shape != (len(SWEEP_HZ), 1 + 2 * vectors) or not np.all(np.isfinite(data)):
        raise InputError(f"{path}: expected {1 + 2 * vectors} finite columns")
    if not np.allclose(data[:, 0], SWEEP_HZ, rtol=1e-6):
        raise InputError(f"{path}: frequencies differ from the sweep grid")
    return (data[:, 1::2] + 1j * data[:, 2::2]).T


def read_bias(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    tokens = path.read_text().split()
    try:
        values = [float(token) for token in tokens[1:]]
    except ValueError:
        raise InputError(f"{path}: garbled bias line") from None
    if len(tokens) != 4 or tokens[0] != "bias" or not np.all(np.isfinite(values)):
        raise InputError(f"{path}: garbled bias line")
    return dict(zip(("ib_cb_ua", "ib_i_ua", "ib_q_ua"), values))


def read_noise(path, states):
    """Lines STATE FREQ DENSITY GAIN at the tone, one for each expected state."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        tokens = line.split()
        try:
            state, freq, density, gain = int(tokens[0]), *(float(token) for token in tokens[1:])
        except (ValueError, IndexError, TypeError):
            raise InputError(f"{path}:{number}: garbled line {line!r}") from None
        if len(tokens) != 4 or not np.isclose(freq, TONE_HZ, rtol=1e-6) or not (density > 0 and gain > 0):
            raise InputError(f"{path}:{number}: bad line {line!r}")
        found[state] = (density, gain)
    missing = [state for state in states if state not in found]
    if missing:
        raise InputError(f"{path}: no line for states {[f'0x{state:02x}' for state in missing]}")
    return found
