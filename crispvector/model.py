import argparse
from dataclasses import dataclass
import json
import os
from pathlib import Path
import sys

import numpy as np

from .blockruns import (
    COMPRESSION_CODES,
    COMPRESSION_DBM,
    COMPRESSION_STEP_S,
    CODES,
    EDGE_S,
    I,
    LEAK_STATES,
    Q,
    TONE_HZ,
    Bench,
    amplitude,
    branch_state,
    read_ac,
    step_phasors,
    transfer_states,
)
from .codes import BANDS, STATE_COUNT, SWEEP_HZ, band_mask
from .compression import compression_point, dbm_from_peak
from .errors import InputError, MeasureError
from .noise import noise_figure_db
from .phase import band_figures
from .post import CODE_TABLE, _figure, post_p1db
from .schedule import NOISE_BAND, P1DB_BAND
from .tables import read_code_table
TONE_INDEX = int(np.argmin(np.abs(SWEEP_HZ - TONE_HZ)))

# input grid of the predicted compression curves
CURVE_DBM = np.arange(COMPRESSION_DBM[0], COMPRESSION_DBM[-1] + 1e-9, 0.05)

# the transient staircase of the weakest state, 0.25 ns a step. The three lowest steps set the small-signal gain,
# and the 1 dB steps from -14 dBm start 2.7 dB below the input that compresses the weakest state at any corner, so
# the flat steps between them are left out.
P1DB_SMALL_SIGNAL_DBM = (-25.0, -24.0, -23.0)
P1DB_DBM = P1DB_SMALL_SIGNAL_DBM + tuple(float(power) for power in range(-14, -4))
P1DB_STEP_S = 0.25e-9


def fields(state):
    """Sign and magnitude of the i and q branches."""
    return (state >> 7) & 1, (state >> 4) & 7, (state >> 3) & 1, state & 7


@dataclass
class Transfer:
    """Small-signal part, at each frequency of the sweep.

    Each branch's cb node is driven from the input through the hybrid and buffer (H) and from the output
    back through the vga's base-collector and neutralising capacitance (F). The vgas (G) sum into the
    loaded summing node (Z), and the dump leak (L) adds at the output:

        v_cb = H e + F v_out
        v_out = Z (G_I v_cb,I + G_Q v_cb,Q) + L e / 2
        S21 = 2 v_out / e = (L + 2 Z (G_I H_I + G_Q H_Q)) / (1 - Z (G_I F_I + G_Q F_Q))
    """

    freqs: np.ndarray
    summing: np.ndarray
    feedback: dict
    port: dict
    flip: dict
    vga: dict
    leak: dict

    @classmethod
    def fit(cls, runs):
        """Fit from the block runs: {state: [drive, out, ci, cq]} and the summing-node drive."""
        drive, output, *_ = runs["summing"]
        if np.any(np.abs(drive) > 1e-12):
            raise MeasureError("the rf drive is not off in the summing-node run")
        summing = output
        feedback = {branch: runs["summing"][2 + branch] / output for branch in (I, Q)}

        def s21(state):
            return 2.0 * runs[state][1] / runs[state][0]

        def open_port(branch, state):
            drive, output = runs[state][0], runs[state][1]
            return (runs[state][2 + branch] - feedback[branch] * output) / drive

        leak = {(state >> 7, (state >> 3) & 1): s21(state) for state in LEAK_STATES}
        port, vga, flip = {}, {}, {}
        for branch in (I, Q):
            for code in CODES:
                state = branch_state(branch, 0, code)
                drive, output = runs[state][0], runs[state][1]
                port[branch, code] = open_port(branch, state)
                vga[branch, code] = (output - leak[0, 0] * drive / 2.0) / (summing * runs[state][2 + branch])
            flip[branch] = open_port(branch, branch_state(branch, 1, 7)) / port[branch, 7]
        return cls(SWEEP_HZ.copy(), summing, feedback, port, flip, vga, leak)

    def loop(self, state, at=slice(None)):
        """The loop's return difference, 1 - Z (G_I F_I + G_Q F_Q)."""
        _, code_i, _, code_q = fields(state)
        difference = 1.0
        for branch, code in ((I, code_i), (Q, code_q)):
            if code:
                difference = difference - self.summing[at] * self.vga[branch, code][at] * self.feedback[branch][at]
        return difference

    def s21(self, state, at=slice(None)):
        """S21 of a state at frequency index at."""
        sign_i, code_i, sign_q, code_q = fields(state)
        forward = self.leak[sign_i, sign_q][at].astype(complex)
        loop = 1.0
        for branch, sign, code in ((I, sign_i, code_i), (Q, sign_q, code_q)):
            if code:
                port = self.port[branch, code][at] * (self.flip[branch][at] if sign else 1.0)
                gain = self.vga[branch, code][at]
                forward = forward + 2.0 * self.summing[at] * gain * port
                loop = loop - self.summing[at] * gain * self.feedback[branch][at]
        return forward / loop

    def all_states(self):
        return np.array([self.s21(state) for state in range(STATE_COUNT)])

    def sign_residual(self, runs):
        """Largest error of the product form on the measured states of set sign, in dB of their S21."""
        worst = 0.0
        for branch in (I, Q):
            state = branch_state(branch, 1, 7)
            measured = 2.0 * runs[state][1] / runs[state][0]
            error = np.abs(self.s21(state) - measured) / np.abs(measured)
            worst = max(worst, float(20.0 * np.log10(1.0 + error.max())))
        return worst


@dataclass
class Noise:
    """Output noise at the tone. Each branch adds its own noise ahead of the loop, which divides the sum:

        N_out = (N_0 + X_I(code_i) + X_Q(code_q)) / |1 - Z (G_I F_I + G_Q F_Q)|^2
    """

    idle: float
    added: dict

    @classmethod
    def fit(cls, runs, transfer):
        idle = runs[0x00][0] ** 2
        added = {}
        for branch in (I, Q):
            for code in CODES:
                state = branch_state(branch, 0, code)
                added[branch, code] = runs[state][0] ** 2 * abs(transfer.loop(state, TONE_INDEX)) ** 2 - idle
        return cls(idle, added)

    def output_power(self, state, transfer):
        _, code_i, _, code_q = fields(state)
        power = self.idle
        power += self.added[I, code_i] if code_i else 0.0
        power += self.added[Q, code_q] if code_q else 0.0
        return power / abs(transfer.loop(state, TONE_INDEX)) ** 2

    def figure_db(self, state, transfer):
        """Noise figure from the output noise and the voltage gain to the output, S21 / 2."""
        referred = np.sqrt(self.output_power(state, transfer)) / np.abs(transfer.s21(state, TONE_INDEX) / 2.0)
        return float(noise_figure_db(referred))


@dataclass
class Compression:
    """Large-signal factors at the tone, from stepped one-branch states of the i branch.

    The buffer's factor B multiplies every port transfer H and follows the available input power, because
    the cb emitter current swings with the input alone. The vga's factor K multiplies its gain G and follows
    the amplitude of its own cb node, which the output feeds back into, at the codes stepped and in log
    magnitude and phase between them. A state's output is the loop solved at each input power:

        v_cb = B H e + F v_out
        v_out = Z (K_I G_I v_cb,I + K_Q G_Q v_cb,Q) + L e / 2
    """

    powers_dbm: np.ndarray
    buffer: np.ndarray
    node: dict
    vga: dict

    @classmethod
    def fit(cls, runs, transfer, count, step_s):
        at = TONE_INDEX
        buffers, node, vga = [], {}, {}
        for code in COMPRESSION_CODES:
            state = branch_state(I, 0, code)
            time, *signals = runs[state]
            drive, output, cb, _ = step_phasors(time, signals[:4], count, step_s)
            port = (cb - transfer.feedback[I][at] * output) / drive
            gain = (output - transfer.leak[0, 0][at] * drive / 2.0) / (transfer.summing[at] * cb)
            buffers.append(port / port[0])
            node[code] = np.abs(cb)
            vga[code] = gain / gain[0]
            if np.any(np.diff(node[code]) <= 0):
                raise MeasureError(f"the cb node of state 0x{state:02x} does not grow with every power step")
        buffer = np.exp(np.mean([np.log(factor) for factor in buffers], axis=0))
        return cls(np.array(COMPRESSION_DBM), buffer, node, vga)

    @staticmethod
    def _interpolate(x, points, factor):
        magnitude = np.interp(x, points, np.log(np.abs(factor)))
        phase = np.interp(x, points, np.unwrap(np.angle(factor)))
        return magnitude + 1j * phase

    def buffer_factor(self, powers_dbm):
        return np.exp(self._interpolate(powers_dbm, self.powers_dbm, self.buffer))

    def vga_factor(self, code, amplitude_v):
        """K at a code and cb node amplitude."""
        low, high = COMPRESSION_CODES
        weight = (code - low) / (high - low)
        logarithms = [self._interpolate(np.log(amplitude_v), np.log(self.node[stepped]), self.vga[stepped]) for stepped in (low, high)]
        return np.exp((1.0 - weight) * logarithms[0] + weight * logarithms[1])

    def curve(self, transfer, state, iterations=60):
        """Output peak against available input power at the tone."""
        at = TONE_INDEX
        sign_i, code_i, sign_q, code_q = fields(state)
        active = [(branch, sign, code) for branch, sign, code in ((I, sign_i, code_i), (Q, sign_q, code_q)) if code]
        drive = np.array([amplitude(power) for power in CURVE_DBM])
        buffer = self.buffer_factor(CURVE_DBM)
        ports = {branch: transfer.port[branch, code][at] * (transfer.flip[branch][at] if sign else 1.0) for branch, sign, code in active}

        output = transfer.s21(state, at) * drive / 2.0
        for _ in range(iterations):
            forward = transfer.leak[sign_i, sign_q][at] * drive / 2.0
            loop = np.ones(len(CURVE_DBM), dtype=complex)
            for branch, sign, code in active:
                node = buffer * ports[branch] * drive + transfer.feedback[branch][at] * output
                gain = transfer.vga[branch, code][at] * self.vga_factor(code, np.abs(node))
                forward = forward + transfer.summing[at] * gain * buffer * ports[branch] * drive
                loop = loop - transfer.summing[at] * gain * transfer.feedback[branch][at]
            output = 0.5 * output + 0.5 * forward / loop
        return CURVE_DBM, np.abs(output)

    def output_p1db(self, transfer, state):
        powers, peaks = self.curve(transfer, state)
        return compression_point(powers, peaks)


@dataclass
class Model:
    transfer: Transfer
    noise: Noise = None
    compression: Compression = None
    bias: dict = None

    def table_figures(self, table):
        s21 = self.transfer.all_states()
        figures = []
        for band in range(len(BANDS)):
            mask = band_mask(SWEEP_HZ, band)
            figures.append(band_figures(SWEEP_HZ[mask], s21[list(table[band])][:, mask]))
        return figures

    def weakest(self, states):
        """The state of lowest output P1dB, and every state's point."""
        points = {state: self.compression.output_p1db(self.transfer, state) for state in states}
        worst = min(points, key=lambda state: (points[state].output_dbm, state))
        return worst, points


def read_transfer(folder):
    """The small-signal part fitted again from the AC block runs that a model, agree or p1db run left."""
    folder = Path(folder)
    runs = {state: read_ac(folder / f"blocks_{state:02x}.txt", 4) for state in transfer_states()}
    runs["summing"] = read_ac(folder / "summing.txt", 4)
    return Transfer.fit(runs)


def fit(bench, compression=True, noise=True):
    runs, bias = bench.transfers("blocks")
    model = Model(Transfer.fit(runs), bias=bias)
    model.sign_residual_db = model.transfer.sign_residual(runs)
    if noise:
        model.noise = Noise.fit(bench.noise(), model.transfer)
    if compression:
        states = [branch_state(I, 0, code) for code in COMPRESSION_CODES]
        stepped = bench.staircase("compression", states, COMPRESSION_DBM, COMPRESSION_STEP_S)
        model.compression = Compression.fit(stepped, model.transfer, len(COMPRESSION_DBM), COMPRESSION_STEP_S)
    return model


def _bias_lines(bias):
    return [_figure(name, value) for name, value in bias.items()]


def write_predictions(path, model, table):
    s21 = model.transfer.all_states()
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "freqs_hz": SWEEP_HZ.tolist(),
        "s21_re": s21.real.tolist(),
        "s21_im": s21.imag.tolist(),
    }
    if model.noise is not None:
        record["nf_db"] = [model.noise.figure_db(state, model.transfer) for state in range(STATE_COUNT)]
    if model.compression is not None:
        states = table[P1DB_BAND]
        curves = {}
        for state in states:
            powers, peaks = model.compression.curve(model.transfer, state)
            curves[f"{state}"] = dbm_from_peak(peaks).tolist()
        record["compression_input_dbm"] = CURVE_DBM.tolist()
        record["compression_output_dbm"] = curves
    Path(path).write_text(json.dumps(record))


def run_model(bench):
    table = read_code_table(CODE_TABLE)
    model = fit(bench)
    write_predictions(bench.folder / "model.json", model, table)

    figures = model.table_figures(table)
    summaries = [band.summary() for band in figures]
    weakest, points = model.weakest(table[P1DB_BAND])
    noise = [model.noise.figure_db(state, model.transfer) for state in table[NOISE_BAND]]
    lines = [
        _figure("op1db_min_dbm", points[weakest].output_dbm),
        _figure("op1db_state", weakest),
        _figure("rms_phase_deg", max(summary["rms_phase_deg"] for summary in summaries)),
        _figure("rms_gain_db", max(summary["rms_gain_db"] for summary in summaries)),
        _figure("max_phase_deg", max(summary["max_phase_deg"] for summary in summaries)),
        _figure("mean_gain_db", min(summary["mean_gain_db"] for summary in summaries)),
        _figure("nf_db", max(noise)),
        _figure("sign_residual_db", model.sign_residual_db),
    ]
    for band, summary in enumerate(summaries):
        lines.append(_figure(f"rms_phase_deg_b{band}", summary["rms_phase_deg"]))
    return lines + _bias_lines(model.bias)


def agreement(transfer, circuit, table):
    """Band figures of each table, the model's and the whole circuit's, from circuit S21 by state."""
    bands = []
    for band in range(len(BANDS)):
        mask = band_mask(SWEEP_HZ, band)
        predicted = band_figures(SWEEP_HZ[mask], np.array([transfer.s21(state) for state in table[band]])[:, mask])
        measured = band_figures(SWEEP_HZ[mask], np.array([circuit[state] for state in table[band]])[:, mask])
        bands.append((predicted, measured))
    return bands


def circuit_s21(runs):
    return {state: 2.0 * vectors[1] / vectors[0] for state, vectors in runs.items()}


def run_agree(bench):
    """RMS phase error of the model and of the whole circuit, each table at each frequency."""
    table = read_code_table(CODE_TABLE)
    model = fit(bench, compression=False, noise=False)
    states = sorted({state for states in table.values() for state in states})
    runs, _ = bench.transfers("circuit", states)

    lines = []
    differences, predicted_worst, measured_worst = [], [], []
    for band, (predicted, measured) in enumerate(agreement(model.transfer, circuit_s21(runs), table)):
        differences.append(float(np.abs(predicted.rms_phase_deg - measured.rms_phase_deg).max()))
        predicted_worst.append(predicted.summary()["rms_phase_deg"])
        measured_worst.append(measured.summary()["rms_phase_deg"])
        lines += [
            _figure(f"rms_phase_diff_deg_b{band}", differences[-1]),
            _figure(f"model_rms_phase_deg_b{band}", predicted_worst[-1]),
            _figure(f"circuit_rms_phase_deg_b{band}", measured_worst[-1]),
        ]
    head = [
        _figure("rms_phase_diff_deg", max(differences)),
        _figure("model_rms_phase_deg", max(predicted_worst)),
        _figure("circuit_rms_phase_deg", max(measured_worst)),
    ]
    return head + lines + _bias_lines(model.bias)


def run_p1db(bench):
    """The model's weakest state of the top table, stepped through compression on the whole circuit's blocks."""
    table = read_code_table(CODE_TABLE)
    model = fit(bench, noise=False)
    weakest, points = model.weakest(table[P1DB_BAND])
    lines = [f"{state} {TONE_HZ:.6g} {point.output_dbm:.6f}" for state, point in points.items()]
    (bench.folder / "p1db_model.txt").write_text("\n".join(lines) + "\n")
    (bench.folder / "p1db_state.txt").write_text(f"{weakest}\n")

    steps = [(index * P1DB_STEP_S, (index + 1) * P1DB_STEP_S - EDGE_S, power) for index, power in enumerate(P1DB_DBM)]
    stepped = bench.staircase("p1db", [weakest], P1DB_DBM, P1DB_STEP_S, probe_cb=True)
    (bench.folder / "p1db_steps.txt").write_text(
        "".join(f"{start * 1e9:.6g} {stop * 1e9:.6g} {power:g}\n" for start, stop, power in steps)
    )
    time, _, vout, _, _, current = stepped[weakest]
    write_columns(bench.folder / "p1db.txt", ["time", "vout", "ie_cb"], [time, vout, current])
    return post_p1db(bench.folder) + _bias_lines(model.bias)


def write_columns(path, names, columns):
    rows = np.column_stack(columns)
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows)
    Path(path).write_text(text + "\n")


COMMANDS = {"model": run_model, "agree": run_agree, "p1db": run_p1db}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m crispvector.model")
    parser.add_argument("command", choices=sorted(COMMANDS))
    args = parser.parse_args(argv)
    try:
        lines = COMMANDS[args.command](Bench())
    except (InputError, MeasureError, OSError) as error:
        sys.exit(f"crispvector.model {args.command}: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
