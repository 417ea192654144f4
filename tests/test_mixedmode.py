import numpy as np
import pytest

from crispvector.errors import InputError
from crispvector.mixedmode import admittance, mixed_mode_two_ports, read_four_port

FREQS = np.array([1e9, 10e9, 100e9])


def single_ended(series=20.0, across=150.0, shunt_p=80.0, shunt_n=80.0):
    """S-parameters (50 ohm) of a resistive four-port: a series resistor from each input pin (ports 1, 2) to its
    output pin (ports 3, 4), a resistor across the input pins and one from each input pin to ground."""
    y = np.zeros((4, 4))

    def branch(a, b, ohm):
        g = 1 / ohm
        y[a, a] += g
        if b is None:
            return
        y[b, b] += g
        y[a, b] -= g
        y[b, a] -= g

    branch(0, 2, series)
    branch(1, 3, series)
    branch(0, 1, across)
    branch(0, None, shunt_p)
    branch(1, None, shunt_n)
    z = np.linalg.inv(y)
    identity = np.eye(4)
    return (z - 50 * identity) @ np.linalg.inv(z + 50 * identity), z


def from_impedance(z, reference):
    identity = np.eye(len(z))
    return (z - reference * identity) @ np.linalg.inv(z + reference * identity)


def test_admittance_of_a_series_resistor():
    # 10 ohm between two 50 ohm ports
    s = np.array([[10 / 110, 100 / 110], [100 / 110, 10 / 110]])
    assert admittance(s) == pytest.approx(np.array([[0.1, -0.1], [-0.1, 0.1]]))


def test_symmetric_network_has_the_known_two_ports():
    s, _ = single_ended()
    differential, common = mixed_mode_two_ports(s)

    # the differential half sees the resistor across the pins beside both shunts in series, and both series resistors
    across = 1 / (1 / 150 + 1 / 160)
    expected = from_impedance(np.array([[across, across], [across, across + 40]]), 100)
    assert differential == pytest.approx(expected, abs=1e-12)

    # the common-mode half sees both shunts and both series resistors in parallel
    expected = from_impedance(np.array([[40.0, 40.0], [40.0, 50.0]]), 25)
    assert common == pytest.approx(expected, abs=1e-12)


def test_a_matched_pair_is_matched_in_both_modes():
    # 50 ohm from each pin to ground is 100 ohm across the pair and 25 ohm for the pair in common
    s = np.zeros((4, 4))
    differential, common = mixed_mode_two_ports(s)
    assert differential == pytest.approx(np.zeros((2, 2)), abs=1e-12)
    assert common == pytest.approx(np.zeros((2, 2)), abs=1e-12)


def test_unbalanced_network_keeps_the_testbench_terminations():
    # with unequal shunts the modes couple, so the terminations of the other mode matter
    s, z = single_ended(shunt_p=60.0, shunt_n=110.0)
    differential, common = mixed_mode_two_ports(s)

    # differential drive with no common-mode current into either pair
    z_differential = np.empty((2, 2))
    for column, current in enumerate(([1, -1, 0, 0], [0, 0, 1, -1])):
        v = z @ np.array(current)
        z_differential[:, column] = [v[0] - v[1], v[2] - v[3]]
    assert differential == pytest.approx(from_impedance(z_differential, 100), abs=1e-12)

    # common-mode drive with each pair's pins held together
    y = np.linalg.inv(z)
    y_common = np.empty((2, 2))
    for column, voltage in enumerate(([1, 1, 0, 0], [0, 0, 1, 1])):
        i = y @ np.array(voltage, dtype=float)
        y_common[:, column] = [i[0] + i[1], i[2] + i[3]]
    assert common == pytest.approx(from_impedance(np.linalg.inv(y_common), 25), abs=1e-12)

    # the mixed-mode figures with both other modes matched differ, which this case must be able to show
    balanced_s, _ = single_ended()
    assert not np.allclose(differential, mixed_mode_two_ports(balanced_s)[0], atol=1e-3)


def test_swapped_ports_change_the_answer():
    s, _ = single_ended()
    order = [0, 2, 1, 3]
    swapped = s[np.ix_(order, order)]
    assert not np.allclose(mixed_mode_two_ports(swapped)[0], mixed_mode_two_ports(s)[0], atol=1e-3)


def test_works_over_frequency():
    s, _ = single_ended()
    stack = np.array([s, s, s])
    differential, common = mixed_mode_two_ports(stack)
    assert differential.shape == common.shape == (3, 2, 2)
    assert differential[2] == pytest.approx(mixed_mode_two_ports(s)[0])


def write(path, freqs, s, names=None):
    names = names or [f"S_{row}_{column}" for row in range(1, 5) for column in range(1, 5)]
    lines = [" frequency " + " ".join(f"{name} {name}" for name in names)]
    for freq, matrix in zip(freqs, s):
        lines.append(f" {freq:.8e} " + " ".join(f"{v.real:.8e} {v.imag:.8e}" for v in matrix.reshape(-1)))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def four_port_file(tmp_path):
    s, _ = single_ended()
    stack = np.array([s * np.exp(-1j * k) for k in range(3)])
    return write(tmp_path / "s00.txt", FREQS, stack), stack


def test_reads_back_what_was_written(four_port_file):
    path, stack = four_port_file
    freqs, s = read_four_port(path, freqs=FREQS)
    assert freqs == pytest.approx(FREQS)
    assert s == pytest.approx(stack, abs=1e-8)
    assert s[1, 0, 2] == pytest.approx(stack[1, 0, 2], abs=1e-8)


def cut(path):
    text = path.read_text().rstrip("\n")
    path.write_text(text[: len(text) - 30])


@pytest.mark.parametrize(
    "change",
    [
        lambda path: path.unlink(),
        lambda path: path.write_text(""),
        cut,
        lambda path: path.write_text(path.read_text().replace("e-01", "x-01", 1)),
        lambda path: path.write_text(path.read_text().replace("S_2_1", "S_1_2", 2)),
        lambda path: path.write_text("\n".join(path.read_text().splitlines()[:1]) + "\n"),
        lambda path: path.write_text(path.read_text().replace("1.00000000e+10", "1.00000000e+08")),
        lambda path: path.write_text(path.read_text().replace("e-01", "e+500", 1)),
    ],
)
def test_refuses_a_bad_file(four_port_file, change):
    path, _ = four_port_file
    change(path)
    with pytest.raises(InputError):
        read_four_port(path, freqs=FREQS)


def test_refuses_other_frequencies(four_port_file):
    path, _ = four_port_file
    with pytest.raises(InputError):
        read_four_port(path, freqs=FREQS[:2])


def test_refuses_a_two_port_file(tmp_path):
    names = ["S_1_1", "S_1_2", "S_2_1", "S_2_2"]
    path = write(tmp_path / "s00.txt", FREQS, np.zeros((3, 2, 2)), names)
    with pytest.raises(InputError):
        read_four_port(path)
