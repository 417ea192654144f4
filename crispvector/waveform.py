from pathlib import Path

import numpy as np

from .errors import InputError, MeasureError

POINTS_PER_CYCLE = 128


def data_lines(path):
    """The lines of a text file that hold anything, refusing a missing or empty file."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise InputError(f"{path}: empty")
    return lines


def read_wrdata(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames, time first."""
    path = Path(path)
    lines = data_lines(path)
    names = lines[0].split()
    if len(names) != columns or names[0].lower() != "time":
        raise InputError(f"{path}: header {lines[0].strip()!r}, expected time and {columns - 1} vectors")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise InputError(f"{path}:{number}: garbled line {line.strip()!r}") from None
        if len(row) != columns:
            raise InputError(f"{path}:{number}: {len(row)} columns, expected {columns}")
        rows.append(row)
    if len(rows) < 2:
        raise InputError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path}: data holds NaN or infinity")
    if np.any(np.diff(data[:, 0]) < 0):
        raise InputError(f"{path}: time goes backwards")
    return names, data.T


def window_grid(freq, start, stop, points_per_cycle=POINTS_PER_CYCLE):
    """Uniform grid over the last whole cycles of freq that fit in start to stop."""
    cycles = int(np.floor((stop - start) * freq + 1e-6))
    if cycles < 1:
        raise MeasureError(f"window {start:g} to {stop:g} s holds no whole cycle at {freq:g} Hz")
    count = cycles * points_per_cycle
    return stop - cycles / freq + np.arange(count) / (points_per_cycle * freq)


def _slopes(time, signal):
    """Second-order derivative estimates on a non-uniform time axis."""
    step = np.diff(time)
    rise = np.diff(signal)
    slopes = np.empty_like(signal)
    before, after = step[:-1], step[1:]
    slopes[1:-1] = (after**2 * rise[:-1] + before**2 * rise[1:]) / (before * after * (before + after))
    slopes[0] = rise[0] / step[0]
    slopes[-1] = rise[-1] / step[-1]
    return slopes


def resample(time, signal, grid):
    """Cubic Hermite interpolation of a transient onto a grid."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    tolerance = 1e-6 * (grid[1] - grid[0])
    if time[0] > grid[0] + tolerance or time[-1] < grid[-1] - tolerance:
        raise InputError(
            f"waveform covers {time[0]:g} to {time[-1]:g} s, not the window {grid[0]:g} to {grid[-1]:g} s"
        )

    # ngspice may repeat a time point at a breakpoint, so keep the last sample of each
    keep = np.append(np.diff(time) > 0, True)
    time, signal = time[keep], signal[keep]
    if len(time) < 3:
        return np.interp(grid, time, signal)

    slopes = _slopes(time, signal)
    segment = np.clip(np.searchsorted(time, grid, side="right") - 1, 0, len(time) - 2)
    width = time[segment + 1] - time[segment]
    u = np.clip((grid - time[segment]) / width, 0.0, 1.0)
    start, stop = signal[segment], signal[segment + 1]
    return (
        (2 * u**3 - 3 * u**2 + 1) * start
        + (u**3 - 2 * u**2 + u) * width * slopes[segment]
        + (-2 * u**3 + 3 * u**2) * stop
        + (u**3 - u**2) * width * slopes[segment + 1]
    )


def tone(time, signal, freq, start, stop):
    """Phasor of freq in the signal over a window, amplitude times exp(j phase) against cos(2 pi f t)."""
    grid = window_grid(freq, start, stop)
    samples = resample(time, signal, grid)
    return complex(2.0 * np.mean(samples * np.exp(-2j * np.pi * freq * grid)))


def relative_phase_deg(output, reference):
    return float(np.degrees(np.angle(output / reference)))
