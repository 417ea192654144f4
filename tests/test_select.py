import time

import numpy as np
import pytest

from crispvector.codes import SWEEP_HZ, band_mask
from crispvector.phase import band_figures
from crispvector.select import GAIN_LIMIT_DB, PHASE_ALLOWANCE_DEG, select_band

# optima from tests/cases/select_optimum.py, an integer search over offset and target gain
KNOWN = [
    ((1.0, 0.0), 1.3285256132),
    ((0.97, 1.5), 1.3340614166),
    ((1.05, -2.0), 1.3676612746),
]


@pytest.mark.parametrize("imbalance, optimum", KNOWN)
def test_reaches_the_known_optimum(synth, imbalance, optimum):
    mask = band_mask(SWEEP_HZ, 2)
    s21 = synth.vector_modulator(SWEEP_HZ[mask], *imbalance)
    selection = select_band(s21, SWEEP_HZ[mask], phase_allowance=0.0)
    assert selection.rms_phase_deg == pytest.approx(optimum, abs=1e-6)
    assert selection.rms_gain_db < GAIN_LIMIT_DB
    assert selection.feasible

    figures = band_figures(SWEEP_HZ[mask], s21[list(selection.states)])
    assert figures.summary()["rms_phase_deg"] == pytest.approx(selection.rms_phase_deg)
    assert figures.rms_gain_db.max() == pytest.approx(selection.rms_gain_db)


@pytest.mark.parametrize("imbalance, optimum", KNOWN)
def test_raises_the_mean_gain_within_the_allowance(synth, imbalance, optimum):
    mask = band_mask(SWEEP_HZ, 2)
    s21 = synth.vector_modulator(SWEEP_HZ[mask], *imbalance)
    least = select_band(s21, SWEEP_HZ[mask], phase_allowance=0.0)
    raised = select_band(s21, SWEEP_HZ[mask])
    assert optimum - 1e-6 <= raised.rms_phase_deg <= optimum + PHASE_ALLOWANCE_DEG + 1e-6
    assert raised.mean_gain_db >= least.mean_gain_db
    assert raised.feasible

    # the first floor step above the least-phase table is 0.1 db, so a rise is at least that
    if raised.states != least.states:
        assert raised.mean_gain_db >= least.mean_gain_db + 0.1 - 1e-9


def test_deterministic_and_quick_on_a_full_sweep(synth):
    s21 = synth.vector_modulator(SWEEP_HZ, 0.95, -2.0)

    # a skew that drifts across the sweep, as a real quadrature network does
    codes_q = np.array([((state & 7) * (-1 if state & 8 else 1)) for state in range(256)])
    drift = np.exp(-1j * np.radians(0.2 * (SWEEP_HZ - 33e9) / 1e9))
    s21 = s21 + 0.05 * codes_q[:, None] * (drift[None, :] - 1) * np.exp(-1j * np.radians(92.0))

    start = time.process_time()
    first = select_band(s21, SWEEP_HZ)
    assert time.process_time() - start < 30
    second = select_band(s21[:, ::-1], SWEEP_HZ[::-1])
    assert first == second
    assert first.feasible
    assert len(first.states) == 32


def test_tighter_gain_limit_costs_phase(synth):
    mask = band_mask(SWEEP_HZ, 0)
    selection = select_band(synth.vector_modulator(SWEEP_HZ[mask]), SWEEP_HZ[mask], limit=0.05)
    assert selection.feasible
    assert selection.rms_gain_db < 0.05
    assert selection.rms_phase_deg > KNOWN[0][1] + 0.5
