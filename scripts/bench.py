"""Shared parts of the whole-circuit and trim benches"""

import os
import pathlib
import re
import sys

import numpy as np

from junction import beside_chain
from measure import MeasureError, bisect_code, bits, crossings, settled_frequency, value_at
from ngspice import Session, SimulationError

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Production trim targets at 27 C
OSC_TARGET_HZ = 10e6
OSC_TRIM_VIN = 0.80
OSC_CODES = range(8)
OSC_UNTRIMMED = 4
OSC_CHUNK = 1e-6
OSC_LIMIT = 30e-6
OSC_START = 4e-6
OSC_RUN_LIMIT = 200e-6
OSC_SETTLED = 0.005
PG_TARGET_V = 1.70
PG_CODES = range(16)
PG_UNTRIMMED = 8
PG_LOW = 1.40
PG_HIGH = 2.00
PG_RATE = 5e3
PG_COARSE_RATE = 50e3
PG_HOLD = 2e-6
TRIM_TEMP = 27.0

# Strap resistances: a closed strap and an open one
STRAP_ON = 1.0
STRAP_OFF = 1e12


def say(text):
    print(f"# {text}", flush=True)


def report(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}", flush=True)


class Corner:
    """The run's conditions as the sign-off sets them."""

    def __init__(self):
        missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                   "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not os.environ.get(key)]
        if missing:
            raise SystemExit(f"missing environment: {', '.join(missing)}")
        self.dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.vddio = float(os.environ.get("SIGNOFF_VDDIO", "0"))
        self.iload = float(os.environ.get("SIGNOFF_ILOAD", "1e-6"))

    @classmethod
    def at(cls, folder, header, netlist, name, vdd, temp, vddio=0.0, iload=1e-6):
        """Conditions given directly, for design runs outside the sign-off."""
        corner = cls.__new__(cls)
        corner.dir = pathlib.Path(folder)
        corner.header, corner.netlist, corner.name = str(header), str(netlist), name
        corner.vdd, corner.temp, corner.vddio, corner.iload = vdd, temp, vddio, iload
        return corner

    def session(self, name):
        return Session(self.dir / f"{name}.log")

    def deck(self, name, lines):
        path = self.dir / f"{name}.sp"
        try:
            netlist = beside_chain(self.netlist, self.dir)
        except ValueError as error:
            raise MeasureError(f"chain netlist: {error}") from error
        text = [f"{name} bench", f".include {self.header}", f".include {netlist}"]
        text += lines + [".end", ""]
        path.write_text("\n".join(text))
        return path


def subckt_ports(netlist, cell):
    """Port names of a cell in a netlist, continuation lines included."""
    text = pathlib.Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{cell}\b(.*?)\n(?!\+)", text, re.M | re.S | re.I)
    if not match:
        raise MeasureError(f"no .subckt {cell} in {netlist}")
    ports = match.group(1).replace("\n+", " ").split()
    return [port for port in ports if "=" not in port]


def pump_stages(netlist):
    """Number of stage nodes that the dickson cell brings out."""
    ports = subckt_ports(netlist, "dickson")
    stages = [port for port in ports if re.fullmatch(r"n\d+", port)]
    if not stages or stages != [f"n{k}" for k in range(1, len(stages) + 1)]:
        raise MeasureError("dickson ports do not end in n1..nN")
    return len(stages)


def strap_lines(prefix, width, high_net):
    """Trim bits as straps to a supply or to ground, switched by resistance."""
    lines = []
    for position in reversed(range(width)):
        net = f"{prefix}{position}"
        lines.append(f"r{net}_hi {high_net} {net} {STRAP_OFF:g}")
        lines.append(f"r{net}_lo {net} 0 {STRAP_ON:g}")
    return lines


def set_code(session, prefix, width, code):
    for position, bit in zip(reversed(range(width)), bits(code, width)):
        net = f"{prefix}{position}"
        session.command(f"alter r{net}_hi = {STRAP_ON if bit else STRAP_OFF:g}")
        session.command(f"alter r{net}_lo = {STRAP_OFF if bit else STRAP_ON:g}")


def set_temp(session, temp):
    session.command(f"option temp={temp:g}")


# Oscillator trim

def osc_deck(corner, name="osc", source="dc 0.8", pg_source=None, saves="v(clk_int)"):
    """ring_osc loaded by the test mux, supplied through the source's 10 ohm. With
    pg_source, pg comes from a source of that value instead of ground."""
    pg = "0" if pg_source is None else "pg"
    pg_lines = [] if pg_source is None else [f"vpg pg 0 {pg_source}"]
    return corner.deck(name, [
        f"vteg teg 0 {source}",
        "rteg teg vin 10",
        f"xosc vin 0 {pg} tmode ftrim2 ftrim1 ftrim0 clk_int ring_osc",
        "xmux vin 0 clk_int tclk test_en test_ext clk tmode clk_mon test_mux",
        "* clock driver input and wire",
        "cclk clk 0 20f",
        *pg_lines,
        "rtclk tclk 0 1meg",
        "rtest_en test_en 0 1meg",
        "rtest_ext test_ext 0 1meg",
        *strap_lines("ftrim", 3, "vin"),
        f".save {saves}",
    ])


class OscRun:
    """One transient that carries the ring from code to code. Its bias settles once,
    from the start, and each later code only has to settle from the one before."""

    def __init__(self, session, vin):
        self.session = session
        self.vin = vin
        self.started = False

    def frequency(self, periods=8):
        """Frequency at the codes now set, once the last periods agree with those before."""
        session = self.session
        if not self.started:
            # Read no period before the bias has come up from a fresh start
            session.command(f"alter vteg dc={self.vin:g}")
            session.command(f"stop when time > {OSC_START:g}")
            session.tran(0.5e-9, OSC_RUN_LIMIT)
            self.started = True
            after = OSC_START
        else:
            after = session.vector("time")[-1]
            session.command("delete all")
            session.command(f"stop when time > {after + OSC_CHUNK:g}")
            session.command("resume")
        limit = min(after + OSC_LIMIT, OSC_RUN_LIMIT)

        # Extend the record until the last periods agree with the ones before them
        def next_stop(time):
            keep = time >= after
            clock = session.vector("clk_int")[keep]
            if settled_frequency(time[keep], clock, self.vin / 2, periods, OSC_SETTLED) is not None:
                return time[-1]
            return min(time[-1] + OSC_CHUNK, limit)

        time = session.run_on(next_stop)
        keep = time >= after
        clock = session.vector("clk_int")[keep]
        value = settled_frequency(time[keep], clock, self.vin / 2, periods, OSC_SETTLED)
        if value is None:
            edges = len(crossings(time[keep], clock, self.vin / 2, 1))
            raise MeasureError(f"ring not settled in {(limit - after) * 1e6:g} us ({edges} edges)")
        return value

    def close(self):
        self.session.clear()
        self.started = False


def osc_frequency(session, vin, periods=8):
    """Ring frequency at a supply from a fresh start, once its bias has settled."""
    run = OscRun(session, vin)
    try:
        return run.frequency(periods)
    finally:
        run.close()


def osc_trim_frequency(session, code, run=None):
    """Frequency at a code at 27 C and 0.80 V, or None where the ring gives none. With a
    run, the code is taken up by that continuing transient."""
    set_code(session, "ftrim", 3, code)
    try:
        if run is None:
            set_temp(session, TRIM_TEMP)
            value = osc_frequency(session, OSC_TRIM_VIN)
        else:
            value = run.frequency()
    except MeasureError as error:
        say(f"ftrim {code}: no frequency ({error})")
        return None
    say(f"ftrim {code}: {value / 1e6:.3f} MHz at 27 C, {OSC_TRIM_VIN} V")
    return value


def osc_search(session):
    """Trim code that brings the ring nearest 10 MHz at 27 C and 0.80 V; the frequency
    rises with the code. The search starts from the untrimmed code, so its frequency is
    always among those read, and it runs in one transient, so the bias settles once."""
    set_temp(session, TRIM_TEMP)
    run = OscRun(session, OSC_TRIM_VIN)
    try:
        return bisect_code(lambda code: osc_trim_frequency(session, code, run), OSC_CODES,
                           OSC_TARGET_HZ, guess=OSC_UNTRIMMED)
    finally:
        run.close()


# Power-good trim

def triangle(rate, low=PG_LOW, high=PG_HIGH, hold=PG_HOLD):
    """Points of a vout triangle, the time of its top and its end."""
    ramp = (high - low) / rate
    points = [(0, low), (hold, low), (hold + ramp, high), (hold + ramp + hold, high),
              (hold + 2 * ramp + hold, low)]
    return points, hold + ramp + hold, points[-1][0]


def pwl_points(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def detector_deck(corner, name, points, ohms, storage=None, saves="v(vout) v(pg)"):
    """Detector on vout driven along points through ohms, with storage on vout if given."""
    storage_lines = [] if storage is None else [f"cstore vout 0 {storage:g}"]
    return corner.deck(name, [
        f"vdrive drive 0 pwl({pwl_points(points)})",
        f"rdrive drive vout {ohms}",
        *storage_lines,
        "xpg vout 0 pgtrim3 pgtrim2 pgtrim1 pgtrim0 pg pg_detector",
        "* ring stop gate, clock driver latch and wire",
        "cpg pg 0 30f",
        *strap_lines("pgtrim", 4, "vout"),
        f".save {saves}",
    ])


def pg_deck(corner):
    """Detector on a slow triangle of vout from a source with 1 kohm output resistance."""
    points, top_time, end_time = triangle(PG_RATE)
    return detector_deck(corner, "pg", points, "1k"), top_time, end_time


def set_triangle(session, rate):
    """Change the rate of the loaded triangle; the circuit keeps its mismatch draw."""
    points, top_time, end_time = triangle(rate)
    session.command(f"alter @vdrive[pwl] = [ {pwl_points(points)} ]")
    return top_time, end_time


def pg_thresholds(session, top_time, end_time, falling=True):
    """Rising and falling thresholds: vout where pg crosses half of vout."""
    stop = end_time if falling else top_time
    time = session.tran(20e-9, stop, uic=False)
    vout = session.vector("vout")
    pg = session.vector("pg")
    session.clear()
    rises = crossings(time, pg, vout / 2, 1)
    if len(rises) == 0:
        raise MeasureError("pg never rose on the ramp")
    rise = value_at(time, vout, rises[0])
    fall = None
    if falling:
        falls = crossings(time, pg, vout / 2, -1)
        falls = falls[falls > rises[0]]
        if len(falls) == 0:
            raise MeasureError("pg never fell on the ramp")
        fall = value_at(time, vout, falls[0])
    return rise, fall


def pg_search(session, top_time, end_time):
    """Trim code that puts the rising threshold nearest 1.70 V at 27 C; the threshold
    rises with the code.

    A bisection on the fast ramp gives the starting code of a second one on the
    slow ramp, which decides. The fast ramp reads late, so that code is first
    moved by the lag that the slow ramp shows there, and the slow search then
    steps out from it until its measured codes lie on both sides of the target.
    """
    set_temp(session, TRIM_TEMP)

    def measure(code, top, end, label):
        set_code(session, "pgtrim", 4, code)
        try:
            value, _ = pg_thresholds(session, top, end, falling=False)
        except MeasureError as error:
            say(f"pgtrim {code}: no threshold{label} ({error})")
            return None
        say(f"pgtrim {code}: rising threshold {value:.4f} V at 27 C{label}")
        return value

    # Estimate on the fast ramp
    coarse_top, _ = set_triangle(session, PG_COARSE_RATE)
    try:
        guess, coarse = bisect_code(lambda code: measure(code, coarse_top, None, ", fast ramp"),
                                    PG_CODES, PG_TARGET_V)
    except MeasureError:
        say("no threshold on the fast ramp, slow ramp from the middle code")
        guess, coarse = None, {}

    # Decide on the slow ramp, each code measured once
    set_triangle(session, PG_RATE)
    slow = {}

    def measure_slow(code):
        if code not in slow:
            slow[code] = measure(code, top_time, end_time, "")
        return slow[code]

    # Move the estimate by the fast ramp's lag at its own code, in code steps
    if guess is not None and measure_slow(guess) is not None and len(coarse) > 1:
        low, high = min(coarse), max(coarse)
        step = (coarse[high] - coarse[low]) / (high - low)
        if step > 0:
            moved = guess + round((PG_TARGET_V - slow[guess]) / step)
            guess = min(max(moved, PG_CODES[0]), PG_CODES[-1])

    code, _ = bisect_code(measure_slow, PG_CODES, PG_TARGET_V, guess=guess)
    return code, {code: value for code, value in slow.items() if value is not None}


def save_waves(corner, name, time, points=4000, **vectors):
    """Keep a thinned copy of a run's main vectors in its folder, for the datasheet curves."""
    grid = np.linspace(time[0], time[-1], points)
    thinned = {key: np.interp(grid, time, value) for key, value in vectors.items()}
    np.savez_compressed(corner.dir / f"{name}_waves.npz", time=grid, **thinned)


def main(body):
    """Run a bench body; any simulation or measurement failure exits non-zero."""
    try:
        body(Corner())
    except (SimulationError, MeasureError) as error:
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
