import numpy as np


def find(inputs, outputs):
    """Thresholds of the comparators on a monotonic ramp, as {j: input}, j counted from 1.

    outputs holds one row per ramp step and one column per comparator, ordered by
    threshold. A comparator counts when its output moves exactly once, and in the sense
    the ramp asks for (up on a rising ramp); its threshold is the midpoint of the two
    inputs around the edge. A threshold at or below the one before it is out of order
    and is left out, so the caller can count what was found once and in order.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs)
    if inputs.ndim != 1 or len(inputs) < 2 or outputs.ndim != 2 or outputs.shape[0] != len(inputs):
        raise ValueError("outputs need one row for each of at least two ramp steps")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("the inputs hold a value that is not a number")
    if not np.all((outputs == 0) | (outputs == 1)):
        raise ValueError("comparator outputs must be 0 or 1")
    steps = np.diff(inputs)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("the input ramp is not monotonic")
    sense = 1 if steps[0] > 0 else -1
    found = {}
    for column in range(outputs.shape[1]):
        edges = np.flatnonzero(np.diff(outputs[:, column].astype(int)))
        if len(edges) != 1:
            continue
        edge = edges[0]
        if outputs[edge + 1, column] - outputs[edge, column] != sense:
            continue
        found[column + 1] = 0.5 * (inputs[edge] + inputs[edge + 1])
    ordered, last = {}, -np.inf
    for j in sorted(found):
        if found[j] > last:
            ordered[j] = found[j]
            last = found[j]
    return ordered


def errors_lsb(found, ideal, lsb):
    """Worst |found - ideal| in LSB, and how many were found.

    A missing threshold makes the worst error infinite, because its error is
    at least the distance from the ideal to the end of the ramp.
    """
    if lsb <= 0:
        raise ValueError("the LSB must be positive")
    if len(found) < len(ideal):
        return float("inf"), len(found)
    worst = max(abs(value - ideal[j]) / lsb for j, value in found.items())
    return worst, len(found)
