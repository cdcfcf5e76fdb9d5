import numpy as np


def read(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as stream:
        names = stream.readline().split()
        data = np.loadtxt(stream, ndmin=2)
    if not names or data.size == 0:
        raise ValueError(f"{path}: no waveform")
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} names but {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a sample is not a number")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def column(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise KeyError(f"no column {name}; the file has {', '.join(waves)}") from None
