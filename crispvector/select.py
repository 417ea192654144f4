from dataclasses import dataclass

import numpy as np

from .codes import INDEX_COUNT, STEP_DEG
from .phase import band_figures, gain_db, wrap_deg

GAIN_LIMIT_DB = 0.5
REFERENCE_STATE = 0x70

# seed grid over common offset, target gain and the weight of gain against phase
OFFSETS_DEG = np.arange(0.0, STEP_DEG, 0.25)
TARGET_GAINS_DB = np.arange(-12.0, 4.01, 0.5)
GAIN_WEIGHTS = (4.0, 16.0, 64.0)
SEEDS = 4
MAX_PASSES = 50
TOLERANCE = 1e-12

# the mean gain's floor rises in these steps while the phase error stays within the allowance of the least
PHASE_ALLOWANCE_DEG = 0.2
FLOOR_STEP_DB = 0.1
FLOOR_STEPS = 15


@dataclass
class Selection:
    states: tuple
    rms_phase_deg: float
    rms_gain_db: float
    limit_db: float = GAIN_LIMIT_DB
    mean_gain_db: float = float("nan")

    @property
    def feasible(self):
        return self.rms_gain_db < self.limit_db


def _keys(phasors, gains, limit, floor=-np.inf):
    """Ranking keys of selections shaped (..., index, frequency), best lowest.

    The gain error over its limit and the mean gain under the floor, at the worst frequency, come first."""
    total = phasors.sum(axis=-2, keepdims=True)
    offset = np.exp(1j * np.angle(total))
    error = np.degrees(np.angle(phasors * np.conj(offset)))
    rms_phase = np.sqrt(np.mean(error**2, axis=-2))
    rms_gain = gains.std(axis=-2)
    excess = np.maximum(rms_gain - limit, 0.0).max(axis=-1)
    excess = excess + np.maximum(floor - gains.mean(axis=-2).min(axis=-1), 0.0)
    return excess, rms_phase.max(axis=-1), rms_phase.mean(axis=-1)


def _better(candidate, current):
    for new, old in zip(candidate, current):
        if new < old - TOLERANCE:
            return True
        if new > old + TOLERANCE:
            return False
    return False


def _seeds(s21, gain, limit, floor=-np.inf):
    """Distinct selections from nearest candidates on the seed grid, best first."""
    phase = np.degrees(np.angle(s21) - np.angle(s21[REFERENCE_STATE]))
    relative_gain = gain - gain[REFERENCE_STATE]
    ladder = STEP_DEG * np.arange(INDEX_COUNT)

    gain_mean = relative_gain.mean(axis=1)
    gain_square = np.mean(relative_gain**2, axis=1)
    picks = set()
    for offset in OFFSETS_DEG:
        error = wrap_deg(phase[None, :, :] - offset - ladder[:, None, None])
        phase_cost = np.mean(error**2, axis=2)
        for target in TARGET_GAINS_DB:
            gain_cost = gain_square - 2 * target * gain_mean + target**2
            for weight in GAIN_WEIGHTS:
                picks.add(tuple(np.argmin(phase_cost + weight * gain_cost[None, :], axis=1)))

    picks = sorted(picks)
    chosen = np.array(picks)
    rotation = np.exp(-2j * np.pi * np.arange(INDEX_COUNT) / INDEX_COUNT)
    unit = np.exp(1j * np.angle(s21))
    excess, worst, mean = _keys(unit[chosen] * rotation[None, :, None], gain[chosen], limit, floor)
    order = np.lexsort((mean, worst, excess))
    return [list(picks[position]) for position in order[:SEEDS]]


def _improve(states, unit, gain, limit, floor=-np.inf):
    """Replace one index at a time by the best of all states until no move helps."""
    rotation = np.exp(-2j * np.pi * np.arange(INDEX_COUNT) / INDEX_COUNT)
    states = list(states)
    current = tuple(float(key) for key in _keys(unit[states] * rotation[:, None], gain[states], limit, floor))
    for _ in range(MAX_PASSES):
        moved = False
        for index in range(INDEX_COUNT):
            phasors = np.repeat((unit[states] * rotation[:, None])[None], len(unit), axis=0)
            gains = np.repeat(gain[states][None], len(unit), axis=0)
            phasors[:, index, :] = unit * rotation[index]
            gains[:, index, :] = gain
            excess, worst, mean = _keys(phasors, gains, limit, floor)
            best = int(np.lexsort((mean, worst, excess))[0])
            candidate = (float(excess[best]), float(worst[best]), float(mean[best]))
            if best != states[index] and _better(candidate, current):
                states[index] = best
                current = candidate
                moved = True
        if not moved:
            break
    return states, current


def _select(s21, gain, unit, limit, floor):
    best = None
    for seed in _seeds(s21, gain, limit, floor):
        states, keys = _improve(seed, unit, gain, limit, floor)
        if best is None or _better(keys, best[1]):
            best = (states, keys)
    return tuple(int(state) for state in best[0]), best[1]


def select_band(s21, freqs, limit=GAIN_LIMIT_DB, phase_allowance=PHASE_ALLOWANCE_DEG):
    """Pick a state for each phase index from s21 shaped (256 states, band frequencies).

    The selection of least phase error is found first. The floor on the mean gain is then raised in steps for
    as long as the worst RMS phase error stays within phase_allowance of that first selection's."""
    order = np.argsort(freqs, kind="stable")
    freqs = np.asarray(freqs, dtype=float)[order]
    s21 = np.asarray(s21)[:, order]
    gain = gain_db(s21)
    unit = np.exp(1j * np.angle(s21))

    # the limit is strict, so aim a hair inside it
    target_limit = limit - 1e-9
    states, keys = _select(s21, gain, unit, target_limit, -np.inf)
    least_phase = keys[1]
    floor = gain[list(states)].mean(axis=0).min()
    for _ in range(FLOOR_STEPS):
        floor += FLOOR_STEP_DB
        raised, raised_keys = _select(s21, gain, unit, target_limit, floor)
        if raised_keys[0] > 0.0 or raised_keys[1] > least_phase + phase_allowance:
            break
        states = raised

    figures = band_figures(freqs, s21[list(states)])
    summary = figures.summary()
    return Selection(states, summary["rms_phase_deg"], summary["rms_gain_db"], limit, summary["mean_gain_db"])
