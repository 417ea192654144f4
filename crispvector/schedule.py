# shared by the post scripts and the test of the func deck
FUNC_BAND = 2
FUNC_INDICES = tuple(range(0, 32, 4))
FUNC_HOLD_S = 3e-9
FUNC_EDGE_S = 50e-12
FUNC_WINDOW_S = 1e-9
FUNC_TONE_HZ = 38e9

P1DB_BAND = 2
P1DB_TONE_HZ = 38e9

NOISE_BAND = 2
NOISE_TONE_HZ = 38e9


def func_window(entry):
    """Measurement window of schedule entry N, the last FUNC_WINDOW_S of its hold."""
    stop = (entry + 1) * FUNC_HOLD_S
    return stop - FUNC_WINDOW_S, stop


def func_length():
    return len(FUNC_INDICES) * FUNC_HOLD_S
