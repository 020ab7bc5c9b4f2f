import re
import subprocess
from pathlib import Path

import pytest

from chrono_slice import offset

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "benches" / "slicer_offset" / "offset_bench.sv", ROOT / "rtl" / "offset_cal.sv"]
DECK = ROOT / "benches" / "slicer_offset.sp"
PERIOD = 2.5e-9
FIRST_EDGE = 0.525e-9    # CKS crosses half supply
SEQUENCER_DELAY = 1.6e-9   # from a CKS edge to the sequencer's outputs

# Comparators with linear trim DACs and hysteresis, in mV at the slicer input, behind an input stage whose
# offset moves the level at which the slicer input crosses zero. One level step is 300/2048 mV.
TESTBENCH = r"""
`timescale 1ns/1ps
module offset_bench_tb;
  logic sample = 1'b0, tick = 1'b0, rst_n = 1'b1, q = 1'b0;
  logic [26:0] drive;
  logic [9:0]  status;
  real offsets [4];    // by {ai_en, side_b}
  real lsb [2];        // by ai_en
  real hysteresis, input_offset, value;
  logic previous_a = 1'b0, previous_b = 1'b0;
  int cycle = 0;

  offset_bench dut (.bench_in({sample, tick, rst_n, q}), .drive(drive), .status(status));

  function automatic real threshold(logic ai, logic side, logic [5:0] code, logic previous);
    return offsets[{ai, side}] + (real'(code) - 31.5) * lsb[ai] + (previous ? -hysteresis : hysteresis) / 2;
  endfunction

  initial begin
    string names [4] = '{"oa0", "ob0", "oa1", "ob1"};
    foreach (names[k]) begin
      value = 0.0;
      void'($value$plusargs({names[k], "=%f"}, value));
      offsets[k] = value;
    end
    value = 1.85; void'($value$plusargs("lsb0=%f", value)); lsb[0] = value;
    value = 3.0;  void'($value$plusargs("lsb1=%f", value)); lsb[1] = value;
    value = 1.0;  void'($value$plusargs("hysteresis=%f", value)); hysteresis = value;
    value = 0.0;  void'($value$plusargs("input=%f", value)); input_offset = value;
    #0.2 rst_n = 1'b0;
    #0.8 rst_n = 1'b1;
  end

  always #1.25 sample = ~sample;
  always #0.3125 tick = ~tick;

  // The comparators decide between sample edges on what the sequencer drove at the last one
  always @(negedge sample) begin
    logic [5:0] trim_a, trim_b;
    logic [10:0] level;
    logic force_a, ai, cal, data, one_a, one_b;
    real x;
    {trim_a, trim_b, force_a, ai, cal, data, level} = drive;
    x = cal ? 1.4 : (real'(level) - 1024.0) * 300.0 / 2048.0 + input_offset;
    one_a = x > threshold(ai, 1'b0, trim_a, previous_a);
    one_b = x > threshold(ai, 1'b1, trim_b, previous_b);
    {previous_a, previous_b} = {one_a, one_b};
    q = force_a ? one_a : one_b;
    if ($test$plusargs("adversary")) q = cal ? cycle[0] : 1'b1;
    if (status[9:6] != 0) $display("TRIAL %0d %0d %0d", status[9:6], level, q);
    cycle++;
    if (status[0]) begin
      $display("CODES %0d %0d %0d %0d", dut.codes_q[2], dut.codes_q[3], dut.codes_q[0], dut.codes_q[1]);
      $display("FINISHED %0d", cycle);
      $finish;
    end
    if (cycle > 2000) $fatal(1, "the sequence never finished");
  end
endmodule
"""


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    folder = tmp_path_factory.mktemp("offset_bench")
    (folder / "tb.sv").write_text(TESTBENCH)
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "tb.vvp"), str(folder / "tb.sv"), *map(str, SOURCES)],
                   check=True, capture_output=True, text=True)

    def run(**settings):
        arguments = [f"+{name}={value}" if value is not True else f"+{name}" for name, value in settings.items()]
        done = subprocess.run(["vvp", "-n", str(folder / "tb.vvp"), *arguments], check=True, capture_output=True,
                              text=True)
        trials, codes, cycles = {}, None, None
        for line in done.stdout.splitlines():
            words = line.split()
            if words and words[0] == "TRIAL":
                trials.setdefault(int(words[1]), []).append((int(words[2]), words[3] == "1"))
            elif words and words[0] == "CODES":
                codes = dict(zip([("a", "high"), ("b", "high"), ("a", "low"), ("b", "low")], map(int, words[1:])))
            elif words and words[0] == "FINISHED":
                cycles = int(words[1])
        assert cycles is not None, done.stdout[-2000:]
        return trials, codes, cycles

    return run


def whole_range_bracket(decides_one, last_step=2, bits=11):
    """Levels that decided 0 and 1 next to each other in a search of the whole range from mid-scale."""
    level, step, zeros, ones = 1 << bits - 1, 1 << bits - 2, [], []
    while True:
        one = decides_one(level)
        (ones if one else zeros).append(level)
        if step == last_step:
            return (max(zeros) if zeros else None), (min(ones) if ones else None)
        level += -step if one else step
        step //= 2


def bracket(trials):
    zeros = [level for level, one in trials if not one]
    ones = [level for level, one in trials if one]
    return (max(zeros) if zeros else None), (min(ones) if ones else None)


CASES = [
    dict(oa1=2.0, ob1=-1.0, oa0=4.0, ob0=-3.0, input=10.0),
    dict(oa1=-17.0, ob1=23.0, oa0=9.0, ob0=-21.0, hysteresis=2.5, input=-33.0),
    dict(oa1=6.0, ob1=6.5, oa0=-12.0, ob0=11.0, hysteresis=0.3, lsb1=2.2, lsb0=1.4, input=60.0),   # beyond the first window
    dict(oa1=150.0, ob1=-150.0, oa0=120.0, ob0=-5.0, input=0.0),   # beyond the trim range
    dict(oa1=2.0, ob1=-1.0, oa0=4.0, ob0=-3.0, hysteresis=6.0, input=-140.0),
]


@pytest.mark.parametrize("case", CASES)
def test_residual_searches_end_on_the_whole_range_bracket(simulator, case):
    trials, codes, _ = simulator(**case)
    settings = {"lsb1": 3.0, "lsb0": 1.85, "hysteresis": 1.0, **case}
    for slot, (side, ai_en, previous) in offset.RESIDUAL_SLOTS.items():
        ai = ai_en == "high"
        centre = settings[f"o{side}{int(ai)}"] + (codes[side, ai_en] - 31.5) * settings[f"lsb{int(ai)}"]
        limit = centre + (-1 if previous else 1) * settings["hysteresis"] / 2
        expected = whole_range_bracket(lambda level: (level - 1024) * 300.0 / 2048.0 + settings["input"] > limit)
        assert bracket(trials[slot]) == expected, f"slot {slot}"


def test_the_usual_sequence_is_short(simulator):
    _, _, cycles = simulator(**CASES[0])
    assert cycles <= 264


def test_the_longest_sequence_ends_inside_the_run(simulator):
    # Every vote takes three decisions and every search runs again over the whole range
    trials, _, cycles = simulator(adversary=True)
    assert all(len(trials[slot]) > 7 for slot in offset.RESIDUAL_SLOTS)
    stop = re.search(r"^tran \S+ (\S+)n ", DECK.read_text(), re.MULTILINE)
    assert stop, "the deck has no tran line"
    assert FIRST_EDGE + cycles * PERIOD + SEQUENCER_DELAY < float(stop.group(1)) * 1e-9
