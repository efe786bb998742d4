"""Counter readings on the tester"""

import math
import pathlib
import subprocess

import numpy as np

from bench import ROOT, say, strap_lines
from measure import MeasureError, crossings, value_at
from ngspice import SimulationError

# Measurement settings: 10 MHz gives 50 counts
TCLK_HZ = 2e6
WINDOW = 10
TESTER_EDGE = 1.5e-9
TESTER_OHMS = 50
CODE_BITS = 16

# Schedule in tclk cycles
RESET_CYCLES = 1
FIRST_SETTLE_CYCLES = 12
SETTLE_CYCLES = 2
DRAIN_CYCLES = 5
START_CYCLES = 2

# Loads on clk_out
PAD_F = 2e-12
COUNTER_INPUT_F = 5e-15

# pg from the detector's output pfet (1 um by 0.5 um at 1.7 V) into its 30 fF
PG_OHMS = 5e3
PG_EDGE = 20e-9

# Messages of the co-simulation that ngspice passes on as text or warnings only
COSIM_FAULTS = ("unable to open input file", "mismatched xspice/co-simulator",
                "can not be reused")


def compile_counter(folder):
    """Compile the counter RTL for Icarus into the run folder."""
    target = folder / "osc_counter.vvp"
    source = ROOT / "rtl" / "osc_counter.sv"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target), str(source)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise SimulationError(f"iverilog failed on {source}: {result.stderr.strip()}")
    say(f"compiled {source.name} to {target}")
    return target


class Slot:
    """One counter measurement: the conditions held over it and its times."""

    def __init__(self, name, begin, settle_cycles, pg=0.0, ftrim=None, window=WINDOW):
        period = 1 / TCLK_HZ
        self.name = name
        self.begin = begin
        self.window = window
        self.start = begin + settle_cycles * period
        self.end = self.start + (START_CYCLES + window + DRAIN_CYCLES) * period
        self.pg = pg
        self.ftrim = ftrim


def schedule(cases, window=WINDOW):
    """Back-to-back slots for (name, pg level, ftrim code) cases; the first one waits
    for the ring's start-up."""
    slots = []
    begin = RESET_CYCLES / TCLK_HZ
    for index, (name, pg, code) in enumerate(cases):
        settle = FIRST_SETTLE_CYCLES if index == 0 else SETTLE_CYCLES
        slot = Slot(name, begin, settle, pg, code, window)
        slots.append(slot)
        begin = slot.end
    return slots


def _pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def _steps(slots, value, edge):
    """Points of a level that changes at each slot's beginning."""
    points = [(0.0, value(slots[0]))]
    for previous, slot in zip(slots, slots[1:]):
        if value(slot) != value(previous):
            points += [(slot.begin, value(previous)), (slot.begin + edge, value(slot))]
    return points


def counter_lines(corner, slots, vin, vvp, ftrim_code=None):
    """Ring, test mux and level shifter in test mode, the tester on the pads and the
    counter on clk_out. ftrim is strapped to ftrim_code, or else driven by tester pins
    at the vin level with each slot's code."""
    # Check the image first, since ngspice can hang on an image Icarus cannot open
    if not pathlib.Path(vvp).is_file():
        raise SimulationError(f"co-simulation: no Icarus image {vvp}")

    period = 1 / TCLK_HZ
    level = corner.vddio
    half = level / 2
    end = slots[-1].end
    window = slots[0].window
    if not 1 <= window <= 256 or any(slot.window != window for slot in slots):
        raise MeasureError("the window pins hold one window of 1 to 256 cycles for a run")
    lines = [
        f"vteg teg 0 dc {vin:g}",
        "rteg teg vin 10",
        f"vvddio vddio 0 dc {level:g}",
        "xosc vin 0 pg tmode ftrim2 ftrim1 ftrim0 clk_int ring_osc",
        "xmux vin 0 clk_int tclk test_en test_ext clk tmode clk_mon test_mux",
        "xshift vin vddio 0 clk_mon clk_out level_shifter",
        "* top-level wires",
        "cw_vin vin 0 128f",
        "cw_clk_int clk_int 0 9f",
        "cw_tmode tmode 0 9f",
        "cw_clk_mon clk_mon 0 9f",
        "cw_clk_out clk_out 0 9f",
        "cw_pg pg 0 18f",
        "* clock driver input and wire",
        "cclk clk 0 20f",
        "* clk_out pad and counter input",
        f"cpad_clk_out clk_out 0 {PAD_F:g}",
        f"ccounter_clk_out clk_out 0 {COUNTER_INPUT_F:g}",
        "* pg held by the detector at a vout level, ring stop gate and driver latch",
        f"vpg pg_drive 0 {_pwl(_steps(slots, lambda slot: slot.pg, PG_EDGE))}",
        f"rpg pg_drive pg {PG_OHMS:g}",
        "cpg pg 0 30f",
    ]

    # Tester pins through 50 ohm
    def pin(name, source):
        lines.extend([f"v{name}_drive {name}_drive 0 {source}",
                      f"r{name}_pin {name}_drive {name} {TESTER_OHMS}"])

    edge = TESTER_EDGE
    pin("tclk", f"pulse(0 {level:g} {period / 2:g} {edge:g} {edge:g} "
                f"{period / 2 - edge:g} {period:g})")
    pin("test_en", f"dc {level:g}")
    pin("test_ext", "dc 0")
    reset = RESET_CYCLES * period * 0.8
    pin("rst_n", _pwl([(0, 0), (reset, 0), (reset + edge, level)]))
    points = [(0, 0)]
    for slot in slots:
        fall = slot.start + START_CYCLES * period
        points += [(slot.start, 0), (slot.start + edge, level), (fall, level), (fall + edge, 0)]
    pin("start", _pwl(points))
    for position in reversed(range(8)):
        pin(f"w{position}", f"dc {level if (window >> position) & 1 else 0:g}")
    lines.append("ctclk_pad tclk 0 2p")

    # Oscillator trim
    if ftrim_code is not None:
        lines += strap_lines("ftrim", 3, "vin")
    else:
        for position in reversed(range(3)):
            pin(f"ftrim{position}", _pwl(_steps(
                slots, lambda slot: vin * ((slot.ftrim >> position) & 1), edge)))

    # Counter through bridges at half of vddio
    pins = " ".join(f"w{position}" for position in reversed(range(8)))
    digital_pins = " ".join(f"dw{position}" for position in reversed(range(8)))
    code = " ".join(f"dc{position}" for position in reversed(range(CODE_BITS)))
    probes = " ".join(f"ac{position}" for position in reversed(range(CODE_BITS)))
    lines += [
        f".model counter_in adc_bridge in_low={half:g} in_high={half:g} "
        "rise_delay=1e-12 fall_delay=1e-12",
        ".model counter_probe dac_bridge out_low=0 out_high=1 out_undef=0.5 "
        "t_rise=1e-10 t_fall=1e-10",
        f".model osc_counter d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"]",
        f"abridge [tclk rst_n test_en start {pins} clk_out] "
        f"[dtclk drst_n dtest_en dstart {digital_pins} dclk_out] counter_in",
        f"acounter [dtclk drst_n dtest_en dstart {digital_pins} dclk_out] "
        f"[{code} dready] osc_counter",
        "* bench probes of the code and ready",
        f"aprobe [{code} dready] [{probes} aready] counter_probe",
        f".save v(tclk) v(start) v(clk_out) v(pg) v(aready) "
        + " ".join(f"v(ac{position})" for position in range(CODE_BITS)),
    ]
    return lines, end


def cosim_faults(*texts):
    found = []
    for text in texts:
        for line in text.splitlines():
            if any(fault in line.lower() for fault in COSIM_FAULTS):
                found.append(line.strip())
    return found


def run_counter(corner, session, name, lines, end, setup=None):
    """One transient of a counter deck. Icarus runs once in a process, so every
    measurement of a run lies in this one transient.

    Icarus prints a vvp file it cannot open on the process's stdout, out of ngspice's
    reach, but the co-simulator then has no ports, which the log reports as mismatched
    counts. Redirecting stdout around the run instead upset the co-simulation (ready
    never rose with stdout in a file), so stdout is left alone."""
    deck = corner.deck(name, lines)
    log_path = pathlib.Path(session.log.name)
    start = log_path.stat().st_size if log_path.exists() else 0
    failure = None
    try:
        session.load(deck)
        if setup is not None:
            setup(session)
        session.tran(0.5e-9, end)
    except SimulationError as error:
        failure = error
    with open(log_path, errors="replace") as log:
        log.seek(start)
        faults = cosim_faults(log.read())
    if faults:
        raise SimulationError("co-simulation: " + "; ".join(faults[:3]))
    if failure is not None:
        raise failure


# Measurements

def gate_window(t, tclk, start, level, window):
    """Times of the tclk edges that open and close the gate: the first rising edge
    after start rises, and the window-th one after that."""
    if window < 1:
        raise MeasureError("the window must be at least one tclk cycle")
    starts = crossings(t, start, level, 1)
    if len(starts) == 0:
        raise MeasureError("start never rises")
    edges = crossings(t, tclk, level, 1)
    edges = edges[edges > starts[0]]
    if len(edges) < window + 1:
        raise MeasureError(f"{len(edges)} tclk edges after start, {window + 1} needed")
    return float(edges[0]), float(edges[window])


def edges_between(t, v, level, begin, end):
    """Rising edges of v through level after begin and up to end."""
    t = np.asarray(t, dtype=float)
    if not end > begin:
        raise MeasureError("the span must end after it begins")
    if len(t) == 0 or begin < t[0] or end > t[-1]:
        raise MeasureError(f"span {begin:g} to {end:g} lies outside the record")
    edges = crossings(t, v, level, 1)
    return int(np.count_nonzero((edges > begin) & (edges <= end)))


def span_frequency(t, v, level, begin, end):
    """Mean frequency of the rising edges inside a span."""
    edges = crossings(t, v, level, 1)
    edges = edges[(edges > begin) & (edges <= end)]
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} rising edges inside the span, 3 needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def read_code(t, probes, when):
    """Counter code from its probe levels (0 or 1) at a time; an unknown bit fails."""
    code = 0
    for position, probe in enumerate(probes):
        level = value_at(t, probe, when)
        if abs(level - round(level)) > 0.1 or round(level) not in (0, 1):
            raise MeasureError(f"code bit {position} is {level:.2f} at {when * 1e6:.3f} us")
        code |= int(round(level)) << position
    return code


def readings(session, corner, slots):
    """Code, clk_out edges inside the gate and frequency of each slot."""
    time = session.vector("time")
    half = corner.vddio / 2
    tclk = session.vector("tclk")
    start = session.vector("start")
    clock = session.vector("clk_out")
    ready = session.vector("aready")
    probes = [session.vector(f"ac{position}") for position in range(CODE_BITS)]
    results = []
    for slot in slots:
        inside = (time >= slot.begin) & (time <= slot.end)
        if np.count_nonzero(inside) < 2 or time[-1] < slot.end * 0.9999:
            raise MeasureError(f"{slot.name}: the record ends before the slot")
        opened, closed = gate_window(time[inside], tclk[inside], start[inside], half,
                                     slot.window)
        edges = edges_between(time, clock, half, opened, closed)
        hertz = span_frequency(time, clock, half, opened, closed)
        when = slot.end - 2e-9
        if value_at(time, ready, opened + 0.25 / TCLK_HZ) > 0.5:
            raise MeasureError(f"{slot.name}: ready stays high after the start")
        if value_at(time, ready, when) < 0.5:
            raise MeasureError(f"{slot.name}: ready never rises")
        code = read_code(time, probes, when)
        say(f"{slot.name}: gate {opened * 1e6:.3f} to {closed * 1e6:.3f} us, "
            f"{edges} clk_out edges, code {code}, {hertz / 1e6:.3f} MHz")
        results.append({"code": code, "edges": edges, "hertz": hertz})
    return results


def target_count(hertz, window=WINDOW):
    """Count that a frequency gives over a window."""
    return int(math.floor(hertz * window / TCLK_HZ + 0.5))
