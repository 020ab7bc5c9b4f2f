import numpy as np
import pytest

from chrono_slice import offset

VDD = 1.8
PERIOD = 2.5e-9
STEP = 100e-12
LSB = 5e-3


def comparator(code, offset_v, lsb=LSB, carry=0.0):
    """Threshold of a comparator at a trim code, with an extra step at the mid-code carry."""
    return (code - 31.5) * lsb + offset_v + carry * (code >= 32)


# First and last level steps of each search over the whole range from mid-scale. The sequencer starts most
# searches nearer their threshold and ends them on the same brackets.
STEPS = {**{slot: (512, 2) for slot in offset.RESIDUAL_SLOTS}, 5: (512, 8), 6: (512, 1), 7: (512, 1), 8: (512, 8),
         13: (512, 8), 14: (512, 8)}


def search(threshold_v, slot, ai_en, side_a, code_a, code_b, span=0.3, bits=11):
    """The decisions of the deck's level search for one threshold; residual trials follow a full-scale preset."""
    cycles, level = [], 1 << bits - 1
    step, last = STEPS[slot]
    while True:
        x = (level / (1 << bits) - 0.5) * span
        one = x > threshold_v
        if slot in offset.RESIDUAL_SLOTS:
            preset = span / 2 if slot in (9, 10, 11, 12) else -span / 2
            cycles.append(dict(x=preset, q=preset > 0, slot=0, cal=False, ai=ai_en, a=side_a, ca=code_a, cb=code_b))
        cycles.append(dict(x=x, q=one, slot=slot, cal=False, ai=ai_en, a=side_a, ca=code_a, cb=code_b))
        if step == last:
            return cycles
        level += -step if one else step
        step //= 2


def run_cycles(offsets=None, codes=None, carry=0.0, cal_input=1e-3, flags=0, hysteresis=4e-3):
    """Decisions of a whole run: calibration cycles, eight residual searches and four DAC searches.

    The comparator's threshold is hysteresis/2 lower after a 1 and higher after a 0.
    """
    offsets = offsets or {("a", 1): 2e-3, ("b", 1): -1e-3, ("a", 0): 4e-3, ("b", 0): -3e-3}
    codes = codes or {("a", 1): 31, ("b", 1): 32, ("a", 0): 30, ("b", 0): 32}
    cycles = [dict(x=cal_input * (-1) ** n, q=True, slot=0, cal=True, ai=1, a=True, ca=32, cb=32) for n in range(10)]
    for slot, (side, ai_en, previous) in offset.RESIDUAL_SLOTS.items():
        ai = int(ai_en == "high")
        code = codes[side, ai]
        level = comparator(code, offsets[side, ai], carry=carry) + hysteresis * (0.5 - previous)
        cycles += search(level, slot, ai, side == "a", codes["a", ai], codes["b", ai])
    for slot, code in offset.DAC_SLOTS.items():
        level = comparator(code, offsets["a", 1], carry=carry) + hysteresis / 2
        cycles += search(level, slot, 1, True, code, codes["b", 1])
    for slot, code in offset.LOW_RATE_SLOTS.items():
        level = comparator(code, offsets["a", 0], lsb=1.2 * LSB) + hysteresis / 2
        cycles += search(level, slot, 0, True, code, codes["b", 0])
    return cycles, flags


def table_of(cycles, flags=0, finished=True):
    """An ngspice table sampled every 100 ps, with CKS rising at 0.5 ns plus a whole number of periods."""
    stop = 0.5e-9 + (len(cycles) + 1) * PERIOD
    time = np.arange(0, stop, STEP)
    n = np.clip(np.floor((time - 0.5e-9) / PERIOD).astype(int), 0, len(cycles) - 1)
    phase = time - 0.5e-9 - n * PERIOD
    # Codes, levels and controls change 1.5 ns after an edge, as the sequencer's sample clock sets them
    ahead = np.clip(np.floor((time + 0.5e-9) / PERIOD).astype(int), 0, len(cycles) - 1)
    field = lambda key: np.array([float(cycles[i][key]) for i in ahead])
    cks = np.where((phase > 0) & (phase < 0.6e-9) & (time >= 0.5e-9), VDD, 0.0)
    # q follows the decision half a nanosecond after the edge and holds until the next one, and the sequencer's copy
    # follows q 1.6 ns after the edge
    decided = np.array([float(cycles[max(i - 1, 0)]["q"]) if p < 0.5e-9 else float(cycles[i]["q"]) for i, p in zip(n, phase)])
    copied = np.array([float(cycles[max(i - 1, 0)]["q"]) if p < 1.6e-9 else float(cycles[i]["q"]) for i, p in zip(n, phase)])
    # Each decision kicks the inputs for half a nanosecond once CKS has crossed
    kick = np.where((phase > 0.1e-9) & (phase < 0.6e-9), 5e-3 * (2 * np.array([cycles[i]["q"] for i in n]) - 1), 0.0)
    x = field("x") + kick
    return {"time": time, "v(sp)": 1.2 + x / 2, "v(sn)": 1.2 - x / 2, "v(q)": decided * VDD, "v(decision)": copied * VDD, "v(cks)": cks,
            "v(cal_short)": field("cal") * VDD, "v(force_sel)": field("a") * VDD, "v(ai_en)": field("ai") * VDD,
            "v(code_a)": field("ca"), "v(code_b)": field("cb"), "v(slot)": field("slot"),
            "v(flags)": np.full_like(time, flags), "v(finished)": np.full_like(time, VDD * finished)}


# THRESHOLD

def test_threshold_of_a_known_step():
    inputs = np.linspace(-20e-3, 20e-3, 401)
    assert offset.threshold(inputs, inputs > 3.2e-3) == pytest.approx(3.2e-3, abs=0.1e-3)
    assert offset.threshold(inputs[::-1], inputs[::-1] > -7e-3) == pytest.approx(-7e-3, abs=0.1e-3)


def test_threshold_refuses_a_swapped_sign():
    inputs = np.linspace(-20e-3, 20e-3, 41)
    with pytest.raises(ValueError, match="swapped"):
        offset.threshold(inputs, inputs < 3e-3)


def test_threshold_outside_the_search_keeps_its_bound():
    inputs = np.linspace(-20e-3, 20e-3, 41)
    with pytest.raises(offset.OutsideSearch) as below:
        offset.threshold(inputs, np.ones(41, bool))
    assert below.value.bound == pytest.approx(-20e-3) and below.value.smallest_size() == pytest.approx(20e-3)
    with pytest.raises(offset.OutsideSearch) as above:
        offset.threshold(inputs, np.zeros(41, bool))
    assert above.value.bound == pytest.approx(20e-3) and above.value.smallest_size() == pytest.approx(20e-3)
    with pytest.raises(offset.OutsideSearch) as off_centre:
        offset.threshold(inputs + 30e-3, np.zeros(41, bool))
    assert off_centre.value.smallest_size() == pytest.approx(50e-3)
    with pytest.raises(offset.OutsideSearch) as wrong_side:
        offset.threshold(inputs + 30e-3, np.ones(41, bool))
    assert wrong_side.value.smallest_size() is None


def test_threshold_refuses_empty_or_unequal_input():
    with pytest.raises(ValueError):
        offset.threshold([], [])
    with pytest.raises(ValueError):
        offset.threshold([1e-3, 2e-3], [True])


# WORST AND DNL

def test_worst_takes_the_largest_size_in_either_order():
    assert offset.worst({"a": 3e-3, "b": -7e-3}) == -7e-3
    assert offset.worst({"b": -7e-3, "a": 3e-3}) == -7e-3
    assert offset.worst({"a": 9e-3, "b": -7e-3}) == 9e-3


def test_dnl_of_a_known_carry():
    thresholds = {code: comparator(code, 0, carry=1e-3) for code in (16, 31, 32, 48)}
    step_error, lsb = offset.dnl(thresholds)
    assert lsb == pytest.approx((32 * LSB + 1e-3) / 32)
    assert step_error == pytest.approx(LSB + 1e-3 - lsb)


def test_dnl_refuses_a_falling_dac():
    with pytest.raises(ValueError):
        offset.dnl({16: 80e-3, 31: 5e-3, 32: 0.0, 48: -80e-3})


# WHOLE RUN

def test_figures_of_a_known_run():
    cycles, _ = run_cycles(carry=1e-3, cal_input=1.5e-3)
    figures = offset.figures(table_of(cycles, flags=0b1000), VDD)
    centres = {("a", "high"): comparator(31, 2e-3, carry=1e-3), ("b", "high"): comparator(32, -1e-3, carry=1e-3),
               ("a", "low"): comparator(30, 4e-3, carry=1e-3), ("b", "low"): comparator(32, -3e-3, carry=1e-3)}
    expected = {}
    for (side, ai_en), centre in centres.items():
        expected[side, ai_en, 0] = centre + 2e-3
        expected[side, ai_en, 1] = centre - 2e-3
    for (side, ai_en, previous), value in expected.items():
        assert figures[f"residual_{side}_{ai_en}_after{previous}_mv"] == pytest.approx(value * 1e3, abs=0.3)
    assert figures["offset_mv"] == pytest.approx(max(abs(v) for v in expected.values()) * 1e3, abs=0.3)
    assert figures["hysteresis_mv"] == pytest.approx(4.0, abs=0.6)
    assert figures["code_a_low"] == 30 and figures["code_b_high"] == 32
    assert figures["dnl_mv"] == pytest.approx(1.0 - 1.0 / 32, abs=0.3)
    assert figures["lsb_mv"] == pytest.approx(5.03, abs=0.08)
    assert figures["lsb_ai_low_mv"] == pytest.approx(6.0, abs=0.15)
    assert figures["cal_short_residual_mv"] == pytest.approx(1.5, abs=0.01)
    assert (figures["flag_b_low"], figures["flag_a_high"]) == (1, 0)
    assert figures["outside_search"] == 0


def test_a_residual_beyond_the_search_fails_the_limit():
    cycles, _ = run_cycles(offsets={("a", 1): 2e-3, ("b", 1): 300e-3, ("a", 0): 4e-3, ("b", 0): -3e-3})
    figures = offset.figures(table_of(cycles), VDD)
    assert figures["outside_search"] == 2
    # The residual searches reach 1020 level steps of 0.15 mV either way
    assert figures["offset_mv"] == pytest.approx(1020 * 0.3 / 2048 * 1e3, abs=0.01)


def test_a_search_that_misses_zero_fails():
    # The whole search range lies above zero and above the threshold, so it bounds nothing
    cycles, _ = run_cycles()
    for cycle in cycles:
        if cycle["slot"] == 3:
            cycle["x"] = abs(cycle["x"]) + 1e-3
            cycle["q"] = True
    with pytest.raises(ValueError, match="slot 3 never reached"):
        offset.figures(table_of(cycles), VDD)


def test_an_unfinished_run_fails():
    cycles, _ = run_cycles()
    with pytest.raises(ValueError, match="finished"):
        offset.figures(table_of(cycles, finished=False), VDD)


def test_a_missing_slot_fails():
    cycles, _ = run_cycles()
    with pytest.raises(ValueError, match="slot 3"):
        offset.figures(table_of([c for c in cycles if c["slot"] != 3]), VDD)


def test_a_low_rate_slot_with_ai_en_high_fails():
    cycles, _ = run_cycles()
    for cycle in cycles:
        if cycle["slot"] == 13:
            cycle["ai"] = 1
    with pytest.raises(ValueError, match="code 24"):
        offset.figures(table_of(cycles), VDD)


def test_a_dac_slot_at_the_wrong_code_fails():
    cycles, _ = run_cycles()
    for cycle in cycles:
        if cycle["slot"] == 6:
            cycle["ca"] = 30
    with pytest.raises(ValueError, match="code 31"):
        offset.figures(table_of(cycles), VDD)


def test_a_missing_vector_fails():
    cycles, _ = run_cycles()
    table = table_of(cycles)
    del table["v(decision)"]
    with pytest.raises(ValueError, match="v\\(decision\\)"):
        offset.figures(table, VDD)


def test_decisions_are_the_sequencers_own():
    # Near the threshold q can still change after the sequencer has read it, so only the copy counts
    cycles, _ = run_cycles(carry=1e-3)
    table = table_of(cycles)
    expected = offset.figures(table, VDD)
    table["v(q)"] = VDD - table["v(q)"]
    assert offset.figures(table, VDD) == expected
