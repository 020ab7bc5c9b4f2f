import os
import re
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LANE = ROOT / "circuits" / "lane.sp"
TRACE = ROOT / "channel" / "trace.sp"

DRIVER_OHM = 34.0
DRAM_LOAD = "1p"
EDGE = 80e-12          # DRAM driver 0-100% edge
CONTROL_OHM = 200.0    # register output driving a static control
ROUTE_TO_MUX = "5f"    # comparator output pins to the mux, outside the drawn comparator, as in lane.sp
PHASES = range(4)
SIDES = "ab"
DELAY_BITS = 7


def lane_ports(path=LANE):
    text = Path(path).read_text()
    found = re.search(r"(?ms)^\.subckt\s+lane\b(.*?)\n(?!\+)", text)
    if not found:
        raise ValueError(f"{path} has no .subckt lane")
    return found.group(1).replace("\n+", " ").split()


# TRIMMED LANE TOPS

@dataclass(frozen=True)
class Trim:
    """The lane top without some of its instances; each net in `held` goes to vss_die through CONTROL_OHM."""
    name: str
    drop: tuple = ()
    held: tuple = ()


STROBE_PATH = ("Xstrobe", "Xdelay", "Xdivider")
MUXES = tuple(f"Xmux{k}" for k in PHASES)
# The retimer's clock buffers and first flops: every load on d0..d3 and on ph90 and ph270
RETIMER_INPUT = ("Xretimer", "retimer", ("Xbuf90", "Xbuf270", "Cck90", "Cck270", "Xa0", "Xa1", "Xn2", "Xn3"))

# With the strobe idle and rst held, every CKS and CKL sits low. phase_gen stays with its inputs held low, so the
# comparators' clock pins keep their own driver. The idle DQS pads stay too: their terminations and traces carry
# part of the aggressor current, and without them the SSN peak at the slicer input rose by about 1 mV at ss.
FRONT_END = Trim("lane_front_end", drop=STROBE_PATH + MUXES + ("Xretimer",),
                 held=("ck", "ckb", "ph0", "ph90", "ph180", "ph270"))


def _statements(text):
    """Lines of a netlist with continuation lines joined and blank and comment lines dropped."""
    statements = []
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            statements.append(line.strip())
    return statements


def subckt_body(text, cell):
    """(ports, element statements) of a top-level .subckt in netlist text; nested subcircuits stay inside."""
    statements = _statements(text)
    for n, statement in enumerate(statements):
        words = statement.split()
        if words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            depth, body = 0, []
            for inner in statements[n + 1:]:
                head = inner.split()[0].lower()
                if head == ".ends" and depth == 0:
                    return words[2:], body
                depth += (head == ".subckt") - (head == ".ends")
                body.append(inner)
            raise ValueError(f".subckt {cell} has no .ends")
    raise ValueError(f"no .subckt {cell}")


def partial_cell(netlist_text, cell, name, keep):
    """Subcircuit `name` with the ports of `cell` and only the elements named in keep."""
    ports, body = subckt_body(netlist_text, cell)
    wanted = {element.lower() for element in keep}
    kept = [line for line in body if line.split()[0].lower() in wanted]
    missing = wanted - {line.split()[0].lower() for line in kept}
    if missing:
        raise ValueError(f"{cell} has no element {sorted(missing)}")
    return [f".subckt {name} " + " ".join(ports), *kept, ".ends"]


def trimmed_lane(trim, path=LANE):
    """Netlist lines of the lane top as subcircuit trim.name."""
    ports, body = subckt_body(Path(path).read_text(), "lane")
    dropped = {element.lower() for element in trim.drop}
    missing = dropped - {line.split()[0].lower() for line in body}
    if missing:
        raise ValueError(f"the lane top has no instance {sorted(missing)}")
    lines = [f".subckt {trim.name} " + " ".join(ports)]
    lines += [line for line in body if line.split()[0].lower() not in dropped]
    lines += [f"Rheld_{net} {net} vss_die {CONTROL_OHM:g}" for net in trim.held]
    return lines + [".ends"]


def code_bits(code, width=6):
    if not 0 <= code < 1 << width:
        raise ValueError(f"code {code} is outside 0..{(1 << width) - 1}")
    return [(code >> bit) & 1 for bit in range(width)]


@dataclass
class Corner:
    name: str
    vdd: float
    vddq: float

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDQ"]))
        except KeyError as missing:
            raise RuntimeError(f"{missing.args[0]} is not set; run this bench through signoff") from None


@dataclass
class Codes:
    vref: int = 0
    delay: int = 0
    boost: int = 0
    ai_en: int = 1
    rate: int = 0          # high at 0.8 Gb/s, doubles the strobe_delay step
    trims: dict = field(default_factory=lambda: {(k, side): 32 - (side == "b") for k in PHASES for side in SIDES})

    def levels(self):
        """Logic level of every code and enable port of the lane."""
        levels = {"odt_en": 1, "oe": 0, "din": 0, "cal_short": 0, "force_en": 0, "force_sel": 0, "flush_ck": 0, "flush_en": 0,
                  "ai_en": self.ai_en, "rate": self.rate,
                  "boost0": self.boost & 1, "boost1": self.boost >> 1 & 1}
        levels |= {f"vref_code{b}": v for b, v in enumerate(code_bits(self.vref))}
        levels |= {f"delay_code{b}": v for b, v in enumerate(code_bits(self.delay, DELAY_BITS))}
        for (k, side), code in self.trims.items():
            levels |= {f"trim{k}{side}{b}": v for b, v in enumerate(code_bits(code))}
        return levels


def nrz_pwl(bits, start, ui, high, low=0.0, edge=EDGE):
    """Points of an NRZ waveform whose bit n starts its edge at start + n*ui."""
    level = lambda bit: high if bit else low
    points = [(0.0, level(bits[0]))]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            t = start + n * ui
            points += [(t, level(bits[n - 1])), (t + edge, level(bits[n]))]
    return points


def pwl(points):
    body = " ".join(f"{t:.12g} {v:.6g}" for t, v in points)
    return f"PWL({body})"


def strobe_pwl(first_edge, edges, ui, high, edge=EDGE):
    """DQS and DQS# idle high, then toggling: DQS falls on the first edge and the pair is complementary after it."""
    dqs = [1] + [n % 2 for n in range(edges)]
    dqsb = [1, 1] + [1 - n % 2 for n in range(1, edges)]
    return nrz_pwl(dqs, first_edge - ui, ui, high, edge=edge), nrz_pwl(dqsb, first_edge - ui, ui, high, edge=edge)


def strobe_bursts(bursts, start, ui, high, edge=EDGE):
    """DQS and DQS# for reads between idle gaps; burst (first, edges) puts edge k at start + (first + k + 0.5)*ui.

    Each burst leaves idle as strobe_pwl does and holds its last state for one UI of postamble before the pair
    returns to idle high. The last edge must drive DQS low, because from DQS high the return to idle is a crossing
    that strobe_rx would take for a clock edge.
    """
    states = {}
    previous_end = 0
    for first, edges in sorted(bursts):
        if edges < 1 or edges % 2 == 0:
            raise ValueError(f"a burst needs an odd number of edges to end with DQS low, not {edges}")
        if first < previous_end:
            raise ValueError(f"the burst from slot {first} starts before the one before it has returned to idle")
        for k in range(edges):
            states[first + k] = (k % 2, 1 - k % 2 if k else 1)
        previous_end = first + edges + 1
    slots = max(states) + 2 if states else 1
    dqs = [1] + [states.get(n, (1, 1))[0] for n in range(slots)]
    dqsb = [1] + [states.get(n, (1, 1))[1] for n in range(slots)]
    return nrz_pwl(dqs, start - 0.5 * ui, ui, high, edge=edge), nrz_pwl(dqsb, start - 0.5 * ui, ui, high, edge=edge)


def clock_pwl(first_rise, cycles, period, high, edge=EDGE):
    """A clock that idles low and runs `cycles` periods from its first rising edge, ending low."""
    return nrz_pwl([0] + [1, 0] * cycles, first_rise - period / 2, period / 2, high, edge=edge)


@dataclass
class Stimulus:
    """DQ bit n launched at start + n*ui; DQS edges a quarter strobe period late, from strobe_first."""

    dq_bits: list
    start: float
    ui: float
    strobe_first: int
    strobe_edges: int
    rst_release: float
    aggressor_bits: list = None    # all seven neighbours together, bit n launched with DQ bit n; None holds them high
    strobe: tuple = None           # (DQS, DQS#) points in place of the single burst
    controls: dict = field(default_factory=dict)   # port -> points in place of its level (rst, flush_en, flush_ck)

    @property
    def first_edge(self):
        return self.start + (self.strobe_first + 0.5) * self.ui


def deck(title, corner, codes, stimulus, stop, saves, table, header, netlist, max_step=None, trim=None):
    """A lane transient: DRAM drivers, the board traces, the lane top (whole, or trimmed) and its codes."""
    high = corner.vddq
    if stimulus.strobe:
        dqs, dqsb = stimulus.strobe
    else:
        dqs, dqsb = strobe_pwl(stimulus.first_edge, stimulus.strobe_edges, stimulus.ui, high)
    if trim and "Xstrobe" in trim.drop and (stimulus.strobe or stimulus.strobe_edges):
        raise ValueError(f"{trim.name} has no strobe path, but the stimulus toggles DQS")
    dq = nrz_pwl(stimulus.dq_bits, stimulus.start, stimulus.ui, high)
    step = max_step or stimulus.ui / 25

    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"', f'.include "{TRACE}"', ""]
    if trim is None:
        lines.insert(3, f'.include "{LANE}"')
    else:
        lines += ["* TRIMMED LANE TOP", *trimmed_lane(trim), ""]
    lines += ["* BOARD SUPPLIES", "Vvddq vddq_board 0 {vddq}", "Vvdd vdd_board 0 {vdd}", ""]
    lines += ["* BRANCH SENSES",
              "Vsense_rx vddq_die vddq_rx 0", "Vsense_term vddq_die vddq_term 0", "Vsense_wd vddq_die vddq_wd 0",
              "Vsense_agg vddq_die vddq_agg 0", "Vsense_wd_core vdd vdd_wd 0", ""]

    lines += ["* DRAM DRIVERS AND TRACES"]
    for name, points in (("dq", dq), ("dqs", dqs), ("dqsb", dqsb)):
        lines += [f"Vdram_{name} dram_{name}_src 0 {pwl(points)}",
                  f"Rdram_{name} dram_{name}_src dram_{name} {DRIVER_OHM:g}",
                  f"Cdram_{name} dram_{name} 0 {DRAM_LOAD}",
                  f"Xtrace_{name} dram_{name} {name} 0 trace"]
    lines.append("")

    lines += ["* CONTROLS"]
    unknown = set(stimulus.controls) - set(codes.levels()) - {"rst"}
    if unknown:
        raise ValueError(f"no control port named {sorted(unknown)}")
    for port, level in codes.levels().items():
        source = pwl(stimulus.controls[port]) if port in stimulus.controls else f"{corner.vdd * level:g}"
        lines += [f"V{port} {port}_set 0 {source}", f"R{port} {port}_set {port} {CONTROL_OHM:g}"]
    release = stimulus.rst_release
    rst = stimulus.controls.get("rst", [(0, corner.vdd), (release, corner.vdd), (release + 100e-12, 0)])
    lines += [f"Vrst rst_set 0 {pwl(rst)}", f"Rrst rst_set rst {CONTROL_OHM:g}"]
    if stimulus.aggressor_bits is None:
        lines += ["* Neighbour drivers held high, so no current flows in their terminations"]
        lines += [f"Vagg{n} agg{n} vss_die {high:g}" for n in range(1, 8)]
    else:
        neighbours = pwl(nrz_pwl(stimulus.aggressor_bits, stimulus.start, stimulus.ui, high))
        lines += ["* NEIGHBOUR DRIVERS"]
        lines += [f"Vagg{n} agg{n} vss_die {neighbours}" for n in range(1, 8)]
    lines.append("")

    nodes = {"vss_board": "0"}
    top = "lane" if trim is None else trim.name
    lines += ["Xlane " + " ".join(nodes.get(port, port) for port in lane_ports()) + f" {top}", ""]
    # KLU factors the lane's twelve thousand equations several times faster than the default solver.
    # ngspice steps by under a femtosecond at some breakpoints, so seven printed digits would repeat a time.
    lines += [".option klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "save " + " ".join(saves),
              f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
              f"wrdata {table} " + " ".join(saves),
              ".endc", ".end", ""]
    return "\n".join(lines)
