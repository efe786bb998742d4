"""Shared parts of the whole-circuit and trim benches"""

import os
import pathlib
import re
import sys

import numpy as np

from measure import MeasureError, bits, crossings, nearest_code, settled_frequency, value_at
from ngspice import Session, SimulationError

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Production trim targets at 27 C
OSC_TARGET_HZ = 10e6
OSC_TRIM_VIN = 0.80
OSC_CODES = range(8)
OSC_UNTRIMMED = 4
OSC_CHUNK = 1e-6
OSC_LIMIT = 30e-6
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
        text = [f"{name} bench", f".include {self.header}", f".include {self.netlist}"]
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


def osc_frequency(session, vin, periods=8):
    """Ring frequency at a supply, once its bias has settled after start-up."""
    session.command(f"alter vteg dc={vin:g}")
    session.command(f"stop when time > {OSC_CHUNK:g}")
    session.tran(0.5e-9, OSC_LIMIT)

    # Extend the record until the last periods agree with the ones before them
    def next_stop(time):
        clock = session.vector("clk_int")
        if settled_frequency(time, clock, vin / 2, periods, OSC_SETTLED) is not None:
            return time[-1]
        return min(time[-1] + OSC_CHUNK, OSC_LIMIT)

    time = session.run_on(next_stop)
    clock = session.vector("clk_int")
    session.clear()
    value = settled_frequency(time, clock, vin / 2, periods, OSC_SETTLED)
    if value is None:
        edges = len(crossings(time, clock, vin / 2, 1))
        raise MeasureError(f"ring not settled in {OSC_LIMIT * 1e6:g} us ({edges} edges)")
    return value


def osc_search(session):
    """Trim code that brings the ring nearest 10 MHz at 27 C and 0.80 V."""
    set_temp(session, TRIM_TEMP)
    found = {}
    for code in OSC_CODES:
        set_code(session, "ftrim", 3, code)
        try:
            found[code] = osc_frequency(session, OSC_TRIM_VIN)
        except MeasureError as error:
            say(f"ftrim {code}: no frequency ({error})")
            continue
        say(f"ftrim {code}: {found[code] / 1e6:.3f} MHz at 27 C, {OSC_TRIM_VIN} V")
    return nearest_code(found, OSC_TARGET_HZ), found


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
    """Trim code that puts the rising threshold nearest 1.70 V at 27 C.

    Every code is tried on a fast ramp first. Codes near the target are then
    measured on the slow ramp, which decides, until the nearest slow code has
    both neighbours measured too. The fast ramp's lag is taken out of the
    estimates of the codes that were not measured slowly.
    """
    set_temp(session, TRIM_TEMP)

    # Coarse pass over every code
    coarse_top, _ = set_triangle(session, PG_COARSE_RATE)
    coarse = {}
    for code in PG_CODES:
        set_code(session, "pgtrim", 4, code)
        try:
            coarse[code], _ = pg_thresholds(session, coarse_top, None, falling=False)
        except MeasureError as error:
            say(f"pgtrim {code}: no threshold on the fast ramp ({error})")
            continue
        say(f"pgtrim {code}: rising threshold {coarse[code]:.4f} V at 27 C, fast ramp")

    # Slow passes around the estimate
    set_triangle(session, PG_RATE)
    found = {}
    tried = set()
    estimate = dict(coarse)
    while True:
        best = nearest_code(estimate, PG_TARGET_V)
        unmeasured = [code for code in (best - 1, best, best + 1)
                      if code in PG_CODES and code not in tried]
        if not unmeasured:
            break
        for code in unmeasured:
            tried.add(code)
            set_code(session, "pgtrim", 4, code)
            try:
                found[code], _ = pg_thresholds(session, top_time, end_time, falling=False)
            except MeasureError as error:
                say(f"pgtrim {code}: no threshold ({error})")
                estimate.pop(code, None)
                continue
            say(f"pgtrim {code}: rising threshold {found[code]:.4f} V at 27 C")
        lags = [coarse[code] - found[code] for code in found if code in coarse]
        lag = sum(lags) / len(lags) if lags else 0.0
        estimate = {code: value - lag for code, value in coarse.items()}
        estimate.update(found)
    return nearest_code(found, PG_TARGET_V), found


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
