from dataclasses import dataclass

import numpy as np

from . import waveform

INPUT_LEAD = 0.1e-9      # slicer input read this long before CKS crosses half supply, ahead of any kickback
# The sequencer's copy of q is read rather than q, so the figures come from the decisions that the searches ran on.
# Near the threshold q can still change 1.2 ns after the CKS edge, and a search read otherwise can look as if it never
# crossed. The copy changes about 1.6 ns after the edge and holds for a whole cycle.
DECISION_DELAY = 2.0e-9
CAL_SETTLE = 3           # decisions skipped after cal_short rises
# Every trial of a residual search follows a preset decision of 0 or 1, so any memory of it shows as hysteresis
RESIDUAL_SLOTS = {1: ("a", "high", 0), 2: ("b", "high", 0), 3: ("a", "low", 0), 4: ("b", "low", 0),
                  9: ("a", "high", 1), 10: ("b", "high", 1), 11: ("a", "low", 1), 12: ("b", "low", 1)}
DAC_SLOTS = {5: 16, 6: 31, 7: 32, 8: 48}
LOW_RATE_SLOTS = {13: 24, 14: 40}   # comparator a with ai_en low
FLAG_BITS = {("a", "high"): 0, ("b", "high"): 1, ("a", "low"): 2, ("b", "low"): 3}


class OutsideSearch(ValueError):
    """Every decision of a search came out the same, so the threshold lies below or above `bound` (V)."""

    def __init__(self, bound, below, message):
        super().__init__(message)
        self.bound = bound
        self.below = below

    def smallest_size(self):
        """The least the threshold's size can be, or None when zero lies on the unsearched side."""
        if (self.bound < 0) == self.below:
            return abs(self.bound)
        return None


@dataclass
class Decisions:
    """One entry for each CKS edge of the run, with the state of the deck at that edge."""

    time: np.ndarray
    inputs: np.ndarray     # differential slicer input before the edge (V)
    ones: np.ndarray       # mux output after the edge, as the sequencer read it
    slot: np.ndarray
    cal_short: np.ndarray
    ai_en: np.ndarray
    side_a: np.ndarray     # force_sel selects the a comparator
    code_a: np.ndarray
    code_b: np.ndarray


def decisions(table, vdd):
    for name in ("v(sp)", "v(sn)", "v(decision)", "v(cks)", "v(cal_short)", "v(force_sel)", "v(ai_en)", "v(code_a)", "v(code_b)", "v(slot)"):
        if name not in table:
            raise ValueError(f"the table has no {name}")
    time = table["time"]
    edges = waveform.crossings(time, table["v(cks)"], vdd / 2, "rise")
    edges = edges[(edges - INPUT_LEAD >= time[0]) & (edges + DECISION_DELAY <= time[-1])]
    if edges.size == 0:
        raise ValueError("CKS never rises inside the run")

    def at(name, instants):
        return np.interp(instants, time, table[name])

    return Decisions(time=edges,
                     inputs=at("v(sp)", edges - INPUT_LEAD) - at("v(sn)", edges - INPUT_LEAD),
                     ones=at("v(decision)", edges + DECISION_DELAY) > vdd / 2,
                     slot=np.rint(at("v(slot)", edges)).astype(int),
                     cal_short=at("v(cal_short)", edges) > vdd / 2,
                     ai_en=at("v(ai_en)", edges) > vdd / 2,
                     side_a=at("v(force_sel)", edges) > vdd / 2,
                     code_a=np.rint(at("v(code_a)", edges)).astype(int),
                     code_b=np.rint(at("v(code_b)", edges)).astype(int))


def threshold(inputs, ones):
    """Midway between the highest input that decided 0 and the lowest that decided 1."""
    inputs = np.asarray(inputs, dtype=float)
    ones = np.asarray(ones, dtype=bool)
    if inputs.size == 0 or inputs.shape != ones.shape:
        raise ValueError("no decisions, or inputs and decisions differ in length")
    if ones.all():
        raise OutsideSearch(inputs.min(), True, f"every decision is 1, so the threshold lies below {inputs.min() * 1e3:.2f} mV")
    if not ones.any():
        raise OutsideSearch(inputs.max(), False, f"every decision is 0, so the threshold lies above {inputs.max() * 1e3:.2f} mV")
    if inputs[ones].mean() <= inputs[~ones].mean():
        raise ValueError("the comparator decides 1 at lower inputs than 0: a sign or edge is swapped")
    return float((inputs[~ones].max() + inputs[ones].min()) / 2)


def cal_short_residual(found):
    """Largest slicer input at a decision with cal_short on, after the input stage has settled into it."""
    settled = found.cal_short.copy()
    for lag in range(1, CAL_SETTLE + 1):
        settled[lag:] &= found.cal_short[:-lag]
    settled[:CAL_SETTLE] = False
    if not settled.any():
        raise ValueError("no decision was made with cal_short on")
    return float(np.abs(found.inputs[settled]).max())


def worst(residuals):
    """The residual of largest size, keeping its sign."""
    if not residuals:
        raise ValueError("no residual to judge")
    values = list(residuals.values())
    return values[int(np.argmax(np.abs(values)))]


def dnl(thresholds):
    """Step error at the mid-code carry against the mean step from code 16 to 48 (V, V)."""
    lsb = (thresholds[48] - thresholds[16]) / 32
    if lsb <= 0:
        raise ValueError(f"the threshold falls from code 16 to 48 ({lsb * 1e3:.2f} mV a step)")
    return thresholds[32] - thresholds[31] - lsb, lsb


def figures(table, vdd):
    """Figures of one slicer_offset run, in mV where they are voltages.

    offset_mv is the largest threshold at the calibrated codes after either previous decision, because a comparator
    slices data with both.
    """
    for name in ("v(finished)", "v(flags)"):
        if name not in table:
            raise ValueError(f"the table has no {name}")
    if table["v(finished)"][-1] < vdd / 2:
        raise ValueError("the sequencer had not finished when the run ended")
    found = decisions(table, vdd)
    result, outside = {}, 0

    # RESIDUAL AT THE CALIBRATED CODES
    residuals = {}
    for slot, (side, ai_en, previous) in RESIDUAL_SLOTS.items():
        chosen = found.slot == slot
        if not chosen.any():
            raise ValueError(f"no decision in slot {slot} (comparator {side}, ai_en {ai_en}, after a {previous})")
        if np.any(found.side_a[chosen] != (side == "a")) or np.any(found.ai_en[chosen] != (ai_en == "high")):
            raise ValueError(f"slot {slot} does not select comparator {side} with ai_en {ai_en}")
        codes = (found.code_a if side == "a" else found.code_b)[chosen]
        if np.any(codes != codes[0]):
            raise ValueError(f"the code of comparator {side} moves during slot {slot}")
        try:
            residuals[side, ai_en, previous] = threshold(found.inputs[chosen], found.ones[chosen])
        except OutsideSearch as beyond:
            # A search that missed the threshold on the side away from zero still bounds the residual from below
            if beyond.smallest_size() is None:
                raise ValueError(f"slot {slot} never reached the threshold of comparator {side}, and zero lies beyond "
                                 f"its range, so the residual is unknown") from beyond
            residuals[side, ai_en, previous] = beyond.bound
            outside += 1
        result[f"code_{side}_{ai_en}"] = int(codes[0])
        result[f"residual_{side}_{ai_en}_after{previous}_mv"] = residuals[side, ai_en, previous] * 1e3
    result["offset_mv"] = abs(worst(residuals)) * 1e3
    result["hysteresis_mv"] = max(residuals[side, ai_en, 0] - residuals[side, ai_en, 1]
                                  for side, ai_en, previous in residuals if previous == 0) * 1e3

    # DAC STEPS OF COMPARATOR A
    thresholds = {}
    for slot, code in {**DAC_SLOTS, **LOW_RATE_SLOTS}.items():
        chosen = found.slot == slot
        if not chosen.any() or np.any(found.code_a[chosen] != code) or not found.side_a[chosen].all() or \
                np.any(found.ai_en[chosen] != (slot in DAC_SLOTS)):
            raise ValueError(f"slot {slot} does not hold comparator a at code {code}")
        try:
            thresholds[slot] = threshold(found.inputs[chosen], found.ones[chosen])
        except OutsideSearch:
            outside += 1
    if all(slot in thresholds for slot in DAC_SLOTS):
        step_error, lsb = dnl({code: thresholds[slot] for slot, code in DAC_SLOTS.items()})
        result["dnl_mv"] = step_error * 1e3
        result["lsb_mv"] = lsb * 1e3
    if all(slot in thresholds for slot in LOW_RATE_SLOTS):
        (low, low_code), (high, high_code) = ((thresholds[slot], code) for slot, code in LOW_RATE_SLOTS.items())
        result["lsb_ai_low_mv"] = (high - low) / (high_code - low_code) * 1e3

    # CALIBRATION
    result["cal_short_residual_mv"] = cal_short_residual(found) * 1e3
    flags = int(round(table["v(flags)"][-1]))
    for (side, ai_en), bit in FLAG_BITS.items():
        result[f"flag_{side}_{ai_en}"] = flags >> bit & 1
    result["outside_search"] = outside
    return result
