from pathlib import Path

import numpy as np


def read_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors into {name: (time, values)}."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such wrdata file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: garbled wrdata file ({error})") from None
    if table.shape[1] != 2 * len(names) or table.shape[0] < 2:
        raise ValueError(f"{path}: {table.shape[1]} columns, {2 * len(names)} expected for {names}")
    return {name: (table[:, 2 * index], table[:, 2 * index + 1]) for index, name in enumerate(names)}


def sample(record, instants):
    time, values = record
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("a sampling instant lies outside the run")
    return np.interp(instants, time, values)


def codes(bits, supply):
    """Binary codes from sampled logic levels, most significant bit first; a level near mid-rail fails."""
    levels = np.asarray(bits, dtype=float) / np.asarray(supply, dtype=float)
    if np.any((levels > 0.2) & (levels < 0.8)):
        raise ValueError("a code bit sits between the logic levels when it is sampled")
    weights = 2 ** np.arange(levels.shape[0] - 1, -1, -1)
    return (levels > 0.5).astype(int).T @ weights


def mean_output(code_values, levels=8):
    """Mean of y = (2k - (levels - 1)) / (levels - 1) over the codes k."""
    top = levels - 1
    return float(np.mean((2 * np.asarray(code_values) - top) / top))


def settled_after(errors, tolerance):
    """The first cycle from which every error stays within the tolerance; len(errors) if none."""
    outside = np.flatnonzero(np.abs(np.asarray(errors)) > tolerance)
    return 0 if len(outside) == 0 else int(outside[-1]) + 1
