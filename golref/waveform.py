"""Bits and power from a saved golref transient."""

import numpy as np


class WaveformError(ValueError):
    pass


def read_table(path, columns):
    """An ngspice wrdata table: a time column before every vector, as many vectors as named."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * len(columns) or data.shape[0] < 2:
        raise WaveformError(f"{path}: expected {2 * len(columns)} columns, got {data.shape[1]}")
    table = {"time": data[:, 0]}
    for index, name in enumerate(columns):
        table[name] = data[:, 2 * index + 1]
    return table


def falling_edges(time, signal, threshold):
    """Times at which signal crosses threshold going down, interpolated."""
    above = signal > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (signal[index] - threshold) / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, signal, instants):
    return np.interp(instants, time, signal)


def frame_bits(table, vdd, cycles=256):
    """The bit at each clk fall while frame is high: one conversion."""
    threshold = vdd / 2
    edges = falling_edges(table["time"], table["clk"], threshold)
    inside = sample(table["time"], table["frame"], edges) > threshold
    edges = edges[inside]
    if len(edges) < cycles:
        raise WaveformError(f"frame holds {len(edges)} clk falls, a conversion needs {cycles}")
    edges = edges[:cycles]
    levels = sample(table["time"], table["bit"], edges)
    unsure = np.abs(levels - threshold) < 0.2 * vdd
    if unsure.any():
        raise WaveformError(f"bit is between levels at {np.count_nonzero(unsure)} clk falls")
    return (levels > threshold).astype(int), edges


def mean_power(time, current, volts, start, stop):
    """Mean power drawn from a supply between two instants (current into the circuit)."""
    if not start < stop or start < time[0] or stop > time[-1]:
        raise WaveformError("the power window lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return volts * float(np.trapezoid(values, points)) / (stop - start)
