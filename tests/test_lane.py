import pytest

from chrono_slice import aggressor, lane

CELLS = """
.subckt retimer d0 d1 ph90 ph270 q0 vdd vss
Xbuf ph90 vss vss vdd vdd ck sky130_fd_sc_hd__clkbuf_2
Xa0 ck d0 vss vss vdd vdd a0 sky130_fd_sc_hd__dfxtp_1
Xa1 ck d1 vss vss vdd vdd a1 sky130_fd_sc_hd__dfxtp_1
Xq0 ck a0 vss vss vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
.ends
"""

TOP = """.subckt lane a b
+ c vss_die
* BLOCKS
Xfirst a b vss_die first
Xsecond b c vss_die second
.subckt inner x y
Rinner x y 1k
.ends
Xretimer a b c c q vdd vss_die retimer
Cpad a vss_die 200f
.ends lane
"""


# NETLIST PARTS

def test_subckt_body_joins_continuations_and_keeps_nested_cells():
    ports, body = lane.subckt_body(TOP, "lane")
    assert ports == ["a", "b", "c", "vss_die"]
    assert [line.split()[0] for line in body] == ["Xfirst", "Xsecond", ".subckt", "Rinner", ".ends", "Xretimer",
                                                  "Cpad"]


@pytest.mark.parametrize("text", [TOP, TOP.replace(".ends lane\n", "")])
def test_subckt_body_refuses_a_missing_cell_or_end(text):
    with pytest.raises(ValueError):
        lane.subckt_body(text, "lane" if text != TOP else "retimer")


def test_partial_cell_keeps_the_ports_and_the_named_elements():
    lines = lane.partial_cell(CELLS, "retimer", "retimer_input", ("Xbuf", "xa0", "Xa1"))
    assert lines[0] == ".subckt retimer_input d0 d1 ph90 ph270 q0 vdd vss"
    assert [line.split()[0] for line in lines[1:]] == ["Xbuf", "Xa0", "Xa1", ".ends"]


def test_partial_cell_refuses_a_missing_element():
    with pytest.raises(ValueError, match="xn9"):
        lane.partial_cell(CELLS, "retimer", "retimer_input", ("Xbuf", "Xn9"))


# TRIMMED LANE TOPS

def test_trimmed_lane_drops_and_holds(tmp_path):
    top = tmp_path / "lane.sp"
    top.write_text(TOP)
    lines = lane.trimmed_lane(lane.Trim("lane_part", drop=("Xsecond", "cpad"), held=("c",)), top)
    assert [line.split()[0] for line in lines] == [".subckt", "Xfirst", ".subckt", "Rinner", ".ends", "Xretimer",
                                                   "Rheld_c", ".ends"]
    assert lines[0] == ".subckt lane_part a b c vss_die"
    assert lines[6] == f"Rheld_c c vss_die {lane.CONTROL_OHM:g}"


def test_trimmed_lane_refuses_an_unknown_instance(tmp_path):
    top = tmp_path / "lane.sp"
    top.write_text(TOP)
    with pytest.raises(ValueError, match="xthird"):
        lane.trimmed_lane(lane.Trim("part", drop=("Xthird",)), top)


def test_front_end_top_keeps_every_load_on_the_slicer_input_and_supplies():
    lines = lane.trimmed_lane(lane.FRONT_END)
    cells = [line.split()[-1] for line in lines if line.startswith("X")]
    assert cells.count("strongarm") == 8
    assert cells.count("termination") == 10
    for cell in ("input_stage", "vref_ladder", "write_driver", "phase_gen", "clock_rail", "decap"):
        assert cell in cells
    for cell in ("strobe_rx", "strobe_delay", "iq_divider", "mux_sr", "retimer"):
        assert cell not in cells
    assert {"Cpad_dqs", "Cpad_dqsb"} <= {line.split()[0] for line in lines}
    assert sum(line.startswith("Rheld_") for line in lines) == 6


def test_retimer_input_rank_holds_every_load_on_the_mux_outputs():
    _, cell, keep = lane.RETIMER_INPUT
    retimer = [f".subckt {cell} d0 d1 d2 d3 vdd vss", *(f"{name} d0 vss 1f" for name in keep), "Xq0 a0 vss q dff",
               ".ends"]
    lines = lane.partial_cell("\n".join(retimer), cell, "retimer_input", keep)
    assert lines[0] == ".subckt retimer_input d0 d1 d2 d3 vdd vss"
    assert [line.split()[0] for line in lines[1:-1]] == list(keep)


def test_deck_without_a_strobe_path_refuses_strobe_edges():
    stimulus = lane.Stimulus([1, 0, 1], 1e-9, 625e-12, strobe_first=0, strobe_edges=4, rst_release=1e-3)
    with pytest.raises(ValueError, match="strobe"):
        lane.deck("x", lane.Corner("tt", 1.8, 1.2), lane.Codes(), stimulus, 5e-9, ["v(dq)"], "x.txt", "h", "n",
                  trim=lane.FRONT_END)


# CODES

def test_delay_code_takes_seven_bits_and_rate_defaults_low():
    levels = lane.Codes(delay=64).levels()
    assert [levels[f"delay_code{b}"] for b in range(7)] == [0, 0, 0, 0, 0, 0, 1]
    assert levels["rate"] == 0
    levels = lane.Codes(delay=127, rate=1).levels()
    assert [levels[f"delay_code{b}"] for b in range(7)] == [1] * 7
    assert levels["rate"] == 1


@pytest.mark.parametrize("code", [-1, 128])
def test_delay_code_outside_seven_bits_raises(code):
    with pytest.raises(ValueError, match="0..127"):
        lane.Codes(delay=code).levels()


def test_every_code_drives_a_lane_port_and_vdd_comes_through_the_package():
    ports = lane.lane_ports()
    assert set(lane.Codes().levels()) <= set(ports)
    assert {"delay_code6", "rate", "vdd_board", "vdd"} <= set(ports)
    stimulus = lane.Stimulus([1, 0, 1], 1e-9, 625e-12, strobe_first=0, strobe_edges=3, rst_release=0.5e-9)
    text = lane.deck("x", lane.Corner("tt", 1.8, 1.8), lane.Codes(delay=100, rate=1), stimulus, 5e-9, ["v(dq)"],
                     "x.txt", "h", "n")
    assert "Vvdd vdd_board 0 {vdd}" in text.splitlines()
    assert "Vdelay_code6 delay_code6_set 0 1.8" in text.splitlines()
    assert "Vrate rate_set 0 1.8" in text.splitlines()


# PROTOCOL CASES BY CORNER

@pytest.mark.parametrize("corner, cases", [("ss", ["idle_gap", "flush"]), ("tt", ["idle_gap"]), ("ff", [])])
def test_protocol_cases_by_corner(corner, cases):
    assert aggressor.protocol_cases(corner, {}) == cases


def test_protocol_cases_at_every_corner_on_request():
    assert aggressor.protocol_cases("ff", {aggressor.EVERY_CORNER: "every"}) == ["idle_gap", "flush"]


def test_protocol_cases_refuse_an_unknown_request():
    with pytest.raises(ValueError):
        aggressor.protocol_cases("tt", {aggressor.EVERY_CORNER: "ff"})
