from dataclasses import dataclass

import numpy as np

MIN_SAMPLED_BITS = 8


@dataclass
class Eye:
    height: float      # volts, negative when closed
    width_ui: float
    centre_ui: float   # phase offset from first + n * ui
    phases: np.ndarray
    heights: np.ndarray


def _runs(mask):
    """(start, stop) index pairs of the runs of True in mask, stop exclusive."""
    edges = np.diff(np.concatenate(([0], mask.astype(np.int8), [0])))
    return list(zip(np.flatnonzero(edges == 1), np.flatnonzero(edges == -1)))


def _zero_between(phases, heights, below, above):
    return phases[below] + (phases[above] - phases[below]) * (0 - heights[below]) / (heights[above] - heights[below])


def fold_eye(time, value, bits, ui, first, h1=0.0, points=128):
    """Fold the slicer-input waveform on the bit grid and measure the eye.

    Bit n is sampled at first + (n + phase) * ui, with the DFE correction
    h1 * (2 * bits[n - 1] - 1) taken off. The centre is the phase of the
    largest height, or the middle of the widest run of phases that share it.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    bits = np.asarray(bits)

    # INPUT CHECKS
    if time.ndim != 1 or time.size < 2 or time.shape != value.shape:
        raise ValueError(f"time and value must be equal 1-D arrays ({time.shape} and {value.shape})")
    if bits.ndim != 1 or bits.size < 2:
        raise ValueError("bits must be a 1-D array of at least two bits")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("time or value holds NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase strictly")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits holds values other than 0 and 1")
    if not ui > 0:
        raise ValueError(f"ui must be positive, not {ui}")
    if not np.isfinite(first) or not np.isfinite(h1):
        raise ValueError("first and h1 must be finite")
    if points < 2:
        raise ValueError(f"points must be at least 2, not {points}")

    phases = -0.5 + 2.0 * np.arange(points) / points
    index = np.arange(1, bits.size)
    current = bits[1:]
    correction = h1 * (2.0 * bits[:-1] - 1)

    # HEIGHT PER PHASE
    heights = np.empty(points)
    for k, phase in enumerate(phases):
        instants = first + (index + phase) * ui
        inside = (instants >= time[0]) & (instants <= time[-1])
        ones = inside & (current == 1)
        zeros = inside & (current == 0)
        if np.count_nonzero(inside) < MIN_SAMPLED_BITS:
            raise ValueError(f"only {np.count_nonzero(inside)} bits fall inside the waveform at phase {phase:.3f} UI")
        if not ones.any() or not zeros.any():
            raise ValueError(f"the sampled bits at phase {phase:.3f} UI hold no ones or no zeros")
        samples = np.interp(instants, time, value) - correction
        heights[k] = samples[ones].min() - samples[zeros].max()

    # CENTRE
    best = heights.max()
    tolerance = 1e-9 * max(float(np.ptp(value)), 1e-30)
    start, stop = max(_runs(heights >= best - tolerance), key=lambda run: run[1] - run[0])
    centre = (phases[start] + phases[stop - 1]) / 2

    # WIDTH
    width = 0.0
    if best > 0:
        positive = heights > 0
        left, right = start, stop - 1
        while left > 0 and positive[left - 1]:
            left -= 1
        while right < points - 1 and positive[right + 1]:
            right += 1
        left_edge = phases[left] if left == 0 else _zero_between(phases, heights, left - 1, left)
        right_edge = phases[right] if right == points - 1 else _zero_between(phases, heights, right + 1, right)
        width = right_edge - left_edge

    return Eye(height=float(best), width_ui=float(width), centre_ui=float(centre), phases=phases, heights=heights)


def sampling_offset_ui(instants, eye, ui, first):
    """Mean signed distance in UI of the sampling instants from the nearest eye centre."""
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size == 0:
        raise ValueError("no sampling instants given")
    if not np.all(np.isfinite(instants)):
        raise ValueError("instants hold NaN or inf")
    if not ui > 0:
        raise ValueError(f"ui must be positive, not {ui}")

    distance = (instants - first) / ui - eye.centre_ui
    wrapped = (distance + 0.5) % 1.0 - 0.5
    return float(wrapped.mean())
