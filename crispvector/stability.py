import numpy as np

# a testbench that forces a port current to zero reads |S| of 0.99998 and |S21| near 1e-11
OPEN_TOLERANCE = 1e-3
OPEN_ISOLATION = 1e-6


def mu(s):
    """Edwards-Sinsky mu of two-port S-parameters shaped (..., 2, 2)."""
    s = np.asarray(s)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def mu_minimum(networks):
    """Least mu over states and frequency as (mu, state, freq); ties go to the lowest state, then frequency."""
    best = None
    for state in sorted(networks):
        network = networks[state]
        values = mu(network.s)
        order = np.argsort(network.f, kind="stable")
        position = order[np.argmin(values[order])]
        candidate = (float(values[position]), state, float(network.f[position]))
        if best is None or candidate[0] < best[0]:
            best = candidate
    return best


def reads_open(s, tolerance=OPEN_TOLERANCE, isolation=OPEN_ISOLATION):
    """True if both ports reflect fully and nothing passes forward, at every frequency."""
    s = np.asarray(s)
    reflecting = (np.abs(np.abs(s[..., 0, 0]) - 1) <= tolerance) & (np.abs(np.abs(s[..., 1, 1]) - 1) <= tolerance)
    isolated = np.abs(s[..., 1, 0]) <= isolation
    return bool(np.all(reflecting & isolated))
