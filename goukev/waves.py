import numpy as np

from goukev.runlog import BenchError


def read_columns(path, names):
    """An ngspice wrdata file: pairs of (time, value) columns, one pair a vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise BenchError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, expected {2 * len(names)} columns")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


def rising_edges(time, signal, low, high):
    """Times at which the signal rises through high after it was last below low."""
    if low >= high:
        raise BenchError("the low level must lie below the high level")
    edges, armed = [], signal[0] < low
    for moment, value in zip(time, signal):
        if armed and value > high:
            edges.append(moment)
            armed = False
        elif value < low:
            armed = True
    return edges
