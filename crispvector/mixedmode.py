from pathlib import Path

import numpy as np

from .errors import InputError
from .waveform import data_lines

PORT_OHM = 50.0
DIFFERENTIAL_OHM = 2 * PORT_OHM
COMMON_OHM = PORT_OHM / 2

# ports 1 and 2 are the input pair (p, n), ports 3 and 4 the output pair
NAMES = [f"s_{row}_{column}" for row in range(1, 5) for column in range(1, 5)]

# mixed-mode voltages (vd1, vd2, vc1, vc2) and currents (id1, id2, ic1, ic2) from the four pin voltages and currents,
# with vd = vp - vn, vc = (vp + vn) / 2, id = (ip - in) / 2 and ic = ip + in
VOLTAGE_MODES = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [0.5, 0.5, 0, 0], [0, 0, 0.5, 0.5]])
CURRENT_MODES = np.array([[0.5, -0.5, 0, 0], [0, 0, 0.5, -0.5], [1, 1, 0, 0], [0, 0, 1, 1]])


def read_four_port(path, freqs=None):
    """Frequencies and S-parameters shaped (points, 4, 4) from an ngspice wrdata file of the sixteen S vectors."""
    path = Path(path)
    lines = data_lines(path)

    # wrdata names each complex vector twice, once for its real and once for its imaginary column
    header = [name.lower() for name in lines[0].split()]
    expected = ["frequency"] + [name for name in NAMES for _ in range(2)]
    if header != expected:
        raise InputError(f"{path}: header {lines[0].strip()[:60]!r}..., expected frequency and S_1_1 to S_4_4")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(token) for token in line.split()]
        except ValueError:
            raise InputError(f"{path}:{number}: garbled line {line.strip()[:60]!r}") from None
        if len(row) != len(expected):
            raise InputError(f"{path}:{number}: {len(row)} columns, expected {len(expected)}")
        rows.append(row)
    if not rows:
        raise InputError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path}: data holds NaN or infinity")

    f = data[:, 0]
    if np.any(np.diff(f) <= 0):
        raise InputError(f"{path}: frequencies do not increase")
    if freqs is not None:
        freqs = np.asarray(freqs, dtype=float)
        if len(freqs) != len(f) or not np.allclose(f, freqs, rtol=1e-7, atol=0):
            raise InputError(
                f"{path}: {len(f)} frequencies from {f[0] / 1e9:g} to {f[-1] / 1e9:g} GHz, expected "
                f"{len(freqs)} from {freqs[0] / 1e9:g} to {freqs[-1] / 1e9:g} GHz"
            )
    s = (data[:, 1::2] + 1j * data[:, 2::2]).reshape(len(f), 4, 4)
    return f, s


def admittance(s, reference=PORT_OHM):
    """Y-parameters of an N-port from S-parameters shaped (..., N, N) with one real reference on every port."""
    identity = np.eye(s.shape[-1])
    y = np.linalg.solve((identity + s).swapaxes(-1, -2), (identity - s).swapaxes(-1, -2)).swapaxes(-1, -2)
    return y / reference


def mixed_mode_two_ports(s, reference=PORT_OHM):
    """Differential two-port with the common mode open, and common-mode two-port with the differential mode shorted.

    The differential two-port is referred to 100 ohm and the common-mode one to 25 ohm, as a balun on each pair
    of 50 ohm ports would present them.
    """
    y = admittance(np.asarray(s, dtype=complex), reference)
    modes = CURRENT_MODES @ y @ np.linalg.inv(VOLTAGE_MODES)
    identity = np.eye(2)

    # common mode open: invert the whole mixed-mode admittance and keep the differential impedances
    z_differential = np.linalg.inv(modes)[..., :2, :2]
    s_differential = np.linalg.solve(
        (z_differential + DIFFERENTIAL_OHM * identity).swapaxes(-1, -2),
        (z_differential - DIFFERENTIAL_OHM * identity).swapaxes(-1, -2),
    ).swapaxes(-1, -2)

    # differential mode shorted: keep the common-mode admittances as they stand
    y_common = modes[..., 2:, 2:]
    s_common = np.linalg.solve(
        (identity + COMMON_OHM * y_common).swapaxes(-1, -2), (identity - COMMON_OHM * y_common).swapaxes(-1, -2)
    ).swapaxes(-1, -2)
    return s_differential, s_common
