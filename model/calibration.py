"""The power-up trim: the DAC's output per code, the successive-approximation search, and its yield."""

import numpy as np

from .errors import ModelError

BITS = 5
CODES = 2 ** BITS
TRIAL = 1 << (BITS - 1)


def bit_levels(codes):
    """Bits of each code, least significant first, shape (..., BITS)."""
    codes = np.asarray(codes)
    return (codes[..., None] >> np.arange(BITS)) & 1


def dac_current(codes, search, bits, sink, half):
    """Current sourced into stage 2's summing node.

    A bit sources its cells while it is low, so a higher code sources less and raises vout. The fixed
    sink draws its current at every code and the half-step cell sources while the search runs.
    """
    low = 1 - bit_levels(codes)
    return np.sum(low * np.asarray(bits), axis=-1) - sink + search * half


def search(above, draws):
    """The search of cal_fsm over many draws at once.

    above(codes, step) gives, for each draw, True where the comparator sees vout above vmid at that
    trial code. The trial starts at 10000; from the MSB down the bit under trial is cleared when vout
    is above vmid, and the next bit is set.
    """
    codes = np.full(draws, TRIAL, dtype=int)
    for step, bit in enumerate(range(BITS - 1, -1, -1)):
        decision = np.asarray(above(codes, step), dtype=bool)
        if decision.shape != (draws,):
            raise ModelError("a decision is needed for every draw")
        codes = np.where(decision, codes & ~(1 << bit), codes)
        if bit > 0:
            codes = codes | (1 << (bit - 1))
    return codes


def trim(levels_search, levels_run, vmid, threshold, comparator_noise):
    """Final code and the output error after trim, for each draw.

    levels_search and levels_run are vout per draw and code (shape draws x 32) with the half-step cell
    on and off. threshold is the comparator's offset, the vout - vmid at which its decision turns, and
    each decision adds a fresh value of comparator_noise to the input.
    """
    levels_search = np.atleast_2d(levels_search)
    levels_run = np.atleast_2d(levels_run)
    draws = levels_search.shape[0]
    if levels_search.shape != (draws, CODES) or levels_run.shape != (draws, CODES):
        raise ModelError(f"levels must have {CODES} codes for each draw")
    comparator_noise = np.asarray(comparator_noise, dtype=float).reshape(draws, BITS)
    rows = np.arange(draws)

    def above(codes, step):
        return levels_search[rows, codes] - vmid + comparator_noise[:, step] > threshold

    codes = search(above, draws)
    return codes, levels_run[rows, codes] - vmid


def steps(levels):
    """Steps between adjacent codes."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape[-1] != CODES:
        raise ModelError(f"a DAC table needs {CODES} codes")
    return np.diff(levels, axis=-1)


def percentile_of_magnitude(values, share):
    """The share-th percentile of |values|."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ModelError("no values")
    return float(np.percentile(np.abs(values), share))


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ModelError("no values")
    return float(values[np.argmax(np.abs(values))])


def worse(first, second):
    """For each draw, whichever of the two values has the larger magnitude, with its sign."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape:
        raise ModelError("worse needs two arrays of one shape")
    return np.where(np.abs(first) >= np.abs(second), first, second)


def yield_share(errors, limit):
    """Share of draws whose error is within +-limit, in percent."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise ModelError("no draws")
    return float(100 * np.mean(np.abs(errors) <= limit))
