import numpy as np
import pytest
import skrf

from crispvector.stability import mu, mu_minimum, reads_open


def matrix(s11, s12, s21, s22):
    return np.array([[s11, s12], [s21, s22]], dtype=complex)


def test_matched_attenuator():
    assert mu(matrix(0, 0.5, 0.5, 0)) == pytest.approx(4.0)


def test_unilateral_amplifier_with_gain_at_the_input():
    # with S12 zero, mu reduces to (1 - |S11|^2) / (|S22| |1 - |S11|^2|)
    value = mu(matrix(1.2, 0, 3.0, 0.3j))
    assert value == pytest.approx(-1 / 0.3)
    assert value < 1


def test_bilateral_two_port():
    s11, s12, s21, s22 = 0.5, 0.1, 2.0, 0.5
    delta = s11 * s22 - s12 * s21
    expected = (1 - s11**2) / (abs(s22 - s11 * delta) + abs(s12 * s21))
    assert expected == pytest.approx(0.75 / 0.675)
    assert mu(matrix(s11, s12, s21, s22)) == pytest.approx(expected)


def test_minimum_over_states_and_frequency():
    frequency = skrf.Frequency.from_f([30, 31, 32], unit="GHz")
    stable = np.array([matrix(0, 0.5, 0.5, 0)] * 3)
    networks = {state: skrf.Network(frequency=frequency, s=stable, z0=100) for state in range(4)}
    weak = stable.copy()
    weak[1] = matrix(0.5, 0.1, 2.0, 0.5)
    networks[2] = skrf.Network(frequency=frequency, s=weak, z0=100)
    networks[3] = skrf.Network(frequency=frequency, s=weak, z0=100)
    value, state, freq = mu_minimum(networks)
    assert value == pytest.approx(0.75 / 0.675)
    assert (state, freq) == (2, 31e9)


def open_two_port(points=5):
    return np.array([matrix(0.99998, 1e-11, 1e-11j, -0.99998j)] * points)


def test_open_two_port_reads_open():
    assert reads_open(open_two_port())


@pytest.mark.parametrize(
    "change",
    [
        lambda s: s.__setitem__((2, 1, 0), 0.05),
        lambda s: s.__setitem__((4, 0, 0), 0.9),
        lambda s: s.__setitem__((0, 1, 1), 0.5j),
    ],
)
def test_one_live_point_is_not_open(change):
    s = open_two_port()
    change(s)
    assert not reads_open(s)


def test_lossless_input_with_gain_is_not_open():
    # a dc-blocked input reflects almost fully at low frequency, but the signal still passes
    assert not reads_open(np.array([matrix(0.9999, 1e-4, 0.01, 0.9999)] * 3))
