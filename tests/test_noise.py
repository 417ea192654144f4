import numpy as np
import pytest

from crispvector.noise import noise_figure_db

# 4 k T0 R for 100 ohm at 290 k is 1.6016e-18 V^2/Hz
SOURCE_DENSITY = np.sqrt(1.6016e-18)


def test_noiseless_circuit_is_0_db():
    assert noise_figure_db(0.0) == pytest.approx(0.0, abs=1e-12)


def test_added_noise_equal_to_the_source_is_3_db():
    assert noise_figure_db(SOURCE_DENSITY) == pytest.approx(10 * np.log10(2), abs=1e-3)


def test_source_is_at_290_k_whatever_the_run():
    # against a 300 k source the same added noise reads 0.15 dB lower
    assert noise_figure_db(np.sqrt(3) * SOURCE_DENSITY) == pytest.approx(10 * np.log10(4), abs=1e-3)
    assert noise_figure_db(np.sqrt(3) * SOURCE_DENSITY, kelvin=300.0) == pytest.approx(
        10 * np.log10(1 + 3 * 290 / 300), abs=1e-3
    )
