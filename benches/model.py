"""Cold-start model against the transistors"""

import argparse
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from bench import (ROOT, detector_deck, main, osc_deck, osc_frequency, pump_stages, report,
                   say, set_code, set_temp, strap_lines)
from circuit import STEP_RISE, STEP_START, trim
from measure import MeasureError, crossings, value_at
from model_params import (current_table, diode_table, error_pct, parse_model_output,
                          parse_settled_output, phase_gaps, settled_swing, sustained_start,
                          threshold_and_delay, write_parameters)
from ngspice import SimulationError
from sizing import chain_wires, stage_units

# Bench conditions that circuit.deck also sets
SOURCE_OHMS = 10.0
STORAGE = 20e-12

# Ring runs
RING_POINTS = (0.85, 0.93, 1.0, 1.07)
RING_CHUNK = 1e-6
RING_LIMIT = 30e-6
RING_STEADY = 20
BOOST_SPAN = 20e-6
BOOST_EDGES = 8
PG_HIGH_V = 1.7
PG_HOLD = 1e-6

# Chain runs
AC_HZ = 6e6
CHAIN_HOLD_V = 1.85

# The phase swing sags with the chain's load, so it is taken with the output held at the
# middle of the climb to the rising threshold, where the cold start spends its time
CHAIN_CLIMB_V = 0.85
CHAIN_RUN = 8e-6
CHAIN_PERIODS = 30
CHAIN_CYCLES = 12
DIODE_SWEEP = (0.05, 1.0, 0.005)

# Detector ramps, rising from 0 V, then falling
DETECTOR_TOP = 2.0
DETECTOR_BOTTOM = 1.2
DETECTOR_SLOW = 20e3
DETECTOR_FAST = 200e3
DETECTOR_LEVELS = np.arange(0.1, 1.95, 0.1)

MODEL_SOURCES = ("model/coldstart_model.sv", "model/coldstart_tb.sv")
SWEEP_LIMIT_US = 1000


def ring_step_deck(corner):
    """Ring and mux stepped from 0 V, with pg from a source that the bench moves."""
    step = f"pwl(0 0 {STEP_START:g} 0 {STEP_START + STEP_RISE:g} {corner.vdd:g})"
    return osc_deck(corner, "ring_step", step, "pwl(0 0 1 0)", "v(clk_int) v(vin)")


def ring_boost(since, period):
    """Frequency over each group of BOOST_EDGES periods after the start, over the settled
    frequency (1 / period), from the rising edges' times since the start; back to 1 one
    group after the last."""
    since = since[since <= BOOST_SPAN]
    rows = []
    for k in range(0, len(since) - BOOST_EDGES, BOOST_EDGES):
        first, last = since[k], since[k + BOOST_EDGES]
        rows.append(((first + last) / 2, BOOST_EDGES / (last - first) * period))
    if len(rows) < 2:
        raise MeasureError(f"ring gave {len(since)} edges in the {BOOST_SPAN * 1e6:g} us "
                           "after its start")
    rows.append((rows[-1][0] + 2 * (rows[-1][0] - rows[-2][0]), 1.0))
    return rows


def ring_runs(corner, session, code):
    """Frequency table against vin, start delay after the step, restart after pg, and
    the frequency after the start over the settled one."""
    session.load(osc_deck(corner))
    set_temp(session, corner.temp)
    set_code(session, "ftrim", 3, code)
    table = []
    for share in RING_POINTS:
        vin = corner.vdd * share
        try:
            hz = osc_frequency(session, vin)
        except MeasureError as error:
            # Below the input the table may end early; the model holds its lowest point
            if share >= 1:
                raise
            say(f"ring at {vin:.3f} V: no frequency ({error}), left out of the table")
            continue
        say(f"ring at {vin:.3f} V: {hz / 1e6:.3f} MHz")
        table.append((vin, hz))

    # Start after the step: the first edge of a steady run, since the ring can give a few
    # cycles during the input ramp and then pause while its bias settles
    session.load(ring_step_deck(corner))
    set_temp(session, corner.temp)
    set_code(session, "ftrim", 3, code)
    period = 1 / np.interp(corner.vdd, *zip(*table))

    def steady():
        time = session.vector("time")
        edges = crossings(time, session.vector("clk_int"), session.vector("vin") / 2, 1)
        return sustained_start(edges[edges > STEP_START], period, RING_STEADY)

    session.command(f"stop when time > {RING_CHUNK:g}")
    session.tran(0.5e-9, RING_LIMIT + BOOST_SPAN)
    session.run_on(lambda time: time[-1] if steady() is not None
                   else min(time[-1] + RING_CHUNK, RING_LIMIT))
    start = steady()
    if start is None:
        session.clear()
        raise MeasureError(f"ring gave no steady run of {RING_STEADY} edges within "
                           f"{RING_LIMIT * 1e6:g} us")

    # The bias overshoots after the start and settles over microseconds: the frequency
    # in each window after the start, over the settled frequency at the input
    session.run_on(lambda time: start + BOOST_SPAN)
    time = session.vector("time")
    edges = crossings(time, session.vector("clk_int"), session.vector("vin") / 2, 1)
    session.clear()
    boost = ring_boost(edges[edges >= start] - start, period)

    # Stop the ring by pg once it runs, then let go
    rise = start + 2e-6
    fall = rise + PG_HOLD
    pwl = f"0 0 {rise:g} 0 {rise + 5e-9:g} {PG_HIGH_V:g} {fall:g} {PG_HIGH_V:g} {fall + 5e-9:g} 0"
    session.command(f"alter @vpg[pwl] = [ {pwl} ]")
    time = session.tran(0.5e-9, fall + 2e-6)
    clock = session.vector("clk_int")
    vin = session.vector("vin")
    session.clear()
    edges = crossings(time, clock, vin / 2, 1)
    after = edges[edges > fall + 2.5e-9]
    if len(after) == 0:
        raise MeasureError("ring did not restart after pg fell")
    # The cycle in progress when pg rises may still finish
    stopped = edges[(edges > rise + 2 * period) & (edges < fall)]
    if len(stopped):
        raise MeasureError("ring kept running while pg was high")
    return table, start - STEP_START, after[0] - (fall + 2.5e-9), boost


def chain_subckt(netlist):
    """Lines of the dickson subcircuit, continuation lines joined."""
    text = pathlib.Path(netlist).read_text().replace("\n+", " ")
    match = re.search(r"^\.subckt\s+dickson\b.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise MeasureError(f"no .subckt dickson in {netlist}")
    return match.group(0).splitlines()


def first_diode(netlist):
    """The input diode of the chain, renamed onto anode a and cathode k."""
    for line in chain_subckt(netlist):
        fields = line.split()
        if len(fields) > 5 and fields[5].endswith("nfet_01v8_lvt") and \
                sorted(set(fields[1:5])) == ["n1", "vin"]:
            nodes = ["a" if node == "vin" else "k" for node in fields[1:5]]
            return " ".join(["xdiode"] + nodes + fields[5:])
    raise MeasureError("no nfet_01v8_lvt between vin and n1 in the chain")


def staircase(vin, stages, top):
    """Stage levels of a running chain, the sizing bench's, moved with the input."""
    low = vin - 0.265
    high = top + 0.365
    return [low + (high - low) * k / (stages - 1) for k in range(stages)]


def chain_ports(stages):
    return " ".join(f"n{k}" for k in range(1, stages + 1))


def chain_ac(corner, session, stages):
    """Stage C and Cs, and the load on each phase, with the chain blocking."""
    levels = staircase(corner.vdd, stages, CHAIN_HOLD_V)
    bias = []
    for k, level in enumerate(levels, start=1):
        bias += [f"vb{k} b{k} 0 dc {level:.4f}", f"rb{k} b{k} n{k} 1g"]
    units = stage_units(corner.netlist)
    deck = corner.deck("chain_ac", [
        f"vin vin 0 dc {corner.vdd:g}",
        f"vout vout 0 dc {levels[-1] + 0.085:.4f}",
        "vph1 ph1 0 dc 0 ac 1",
        "vph2 ph2 0 dc 0 ac 1 180",
        f"xpump vin ph1 ph2 vout 0 {chain_ports(stages)} dickson",
        *bias,
        "* wire estimates that the top level still carries",
        *chain_wires(ROOT / "spice" / "coldstart.spice"),
        "* one stage capacitor alone",
        "vref ref 0 dc 0 ac 1",
        *units,
        "vtop top 0 dc 0",
    ])
    session.load(deck)
    set_temp(session, corner.temp)
    middle = stages // 2
    session.command(f"ac lin 1 {AC_HZ:g} {AC_HZ:g}")
    session.command(f"let model_gain = mag(v(n{middle}))")
    session.command(f"let model_c = mag(i(vtop))/(2*pi*{AC_HZ:g})")
    session.command(f"let model_cph = mag(i(vph1))/(2*pi*{AC_HZ:g})")
    gain = float(session.vector("model_gain")[0])
    c = float(session.vector("model_c")[0])
    c_phase = float(session.vector("model_cph")[0])
    session.clear()
    if not 0 < gain < 1 or c <= 0:
        raise MeasureError(f"stage coupling {gain:g} or capacitance {c:g} is not physical")
    return c, c * (1 / gain - 1), c_phase


def diode_sweep(corner, session, netlist):
    """Forward law of one pump diode, its well on the anode as in the chain."""
    start, stop, step = DIODE_SWEEP
    deck = corner.deck("diode", ["va a 0 dc 0", "vk k 0 dc 0", first_diode(netlist)])
    session.load(deck)
    set_temp(session, corner.temp)
    session.command(f"dc va {start:g} {stop:g} {step:g}")
    drop = session.vector("v(a)")
    current = -session.vector("va#branch")
    session.clear()
    return diode_table(drop, current)


def chain_run(corner, session, code, stages, hold, clock_hz):
    """Running chain from the ring, output held at a level: Vt, Vphi, f, non-overlap, current."""
    levels = staircase(corner.vdd, stages, hold)
    initial = " ".join(f"v(n{k})={level:.4f}" for k, level in enumerate(levels, start=1))
    middle = stages // 2 if (stages // 2) % 2 else stages // 2 - 1
    deck = corner.deck(f"chain_{hold * 100:.0f}", [
        f"vteg teg 0 dc {corner.vdd:g}",
        f"rteg teg vin {SOURCE_OHMS:g}",
        "xosc vin 0 0 tmode ftrim2 ftrim1 ftrim0 clk_int ring_osc",
        "xmux vin 0 clk_int tclk test_en test_ext clk tmode clk_mon test_mux",
        "rtclk tclk 0 1g",
        "rtest_en test_en 0 1g",
        "rtest_ext test_ext 0 1g",
        "vpg pg 0 dc 0",
        "xdrv vin 0 clk 0 ph1 ph2 clock_driver",
        f"xpump vin ph1 ph2 vout 0 {chain_ports(stages)} dickson",
        *chain_wires(ROOT / "spice" / "coldstart.spice"),
        f"vhold hold 0 dc {hold:g}",
        "rhold hold vout 1k",
        f"cstore vout 0 {STORAGE:g}",
        *strap_lines("ftrim", 3, "vin"),
        f".ic {initial}",
        f".save v(vin) v(clk) v(ph1) v(ph2) v(n{middle}) v(n{middle + 1}) i(vhold)",
    ])
    session.load(deck)
    set_temp(session, corner.temp)
    set_code(session, "ftrim", 3, code)
    time = session.tran(1e-9, max(CHAIN_RUN, CHAIN_PERIODS / clock_hz))
    vin = session.vector("vin")
    clock = session.vector("clk")
    ph1 = session.vector("ph1")
    ph2 = session.vector("ph2")
    drop = session.vector(f"n{middle}") - session.vector(f"n{middle + 1}")
    held = session.vector("vhold#branch")
    session.clear()

    edges = crossings(time, clock, vin / 2, 1)
    if len(edges) < CHAIN_CYCLES + 2:
        raise MeasureError(f"{len(edges)} clock edges in the chain run")
    start = edges[-1 - CHAIN_CYCLES]
    stop = edges[-1]
    window = (time >= start) & (time <= stop)
    f = CHAIN_CYCLES / (stop - start)
    vin_mean = float(vin[window].mean())
    vphi = settled_swing(time[window], ph1[window], vin_mean / 2)
    gap = phase_gaps(time, ph1, ph2, vphi / 2, start)
    iout = float(np.trapezoid(held[window], time[window]) / (time[window][-1] - time[window][0]))
    return {"f": f, "vphi": vphi, "vin": vin_mean, "vt": float(drop[window].max()),
            "gap": gap, "iout": iout}


def detector_ramp_deck(corner, rate):
    rise = DETECTOR_TOP / rate
    fall = (DETECTOR_TOP - DETECTOR_BOTTOM) / rate
    hold = 2e-6
    points = [(0, 0), (hold, 0), (hold + rise, DETECTOR_TOP), (2 * hold + rise, DETECTOR_TOP),
              (2 * hold + rise + fall, DETECTOR_BOTTOM)]
    deck = detector_deck(corner, f"detector_{rate:g}", points, "1k",
                         saves="v(vout) v(pg) i(vdrive)")
    return deck, points[-1][0], hold + rise


def detector_ramp(corner, session, code, rate):
    """Thresholds on one ramp up from 0 V and back down, and the current on the way up."""
    deck, end, top = detector_ramp_deck(corner, rate)
    session.load(deck)
    set_temp(session, corner.temp)
    set_code(session, "pgtrim", 4, code)
    time = session.tran(min(20e-9, 0.002 / rate), end)
    vout = session.vector("vout")
    pg = session.vector("pg")
    current = -session.vector("vdrive#branch")
    session.clear()
    rises = crossings(time, pg, vout / 2, 1)
    if len(rises) == 0:
        raise MeasureError(f"pg never rose on the {rate:g} V/s ramp")
    falls = crossings(time, pg, vout / 2, -1)
    falls = falls[falls > top]
    if len(falls) == 0:
        raise MeasureError(f"pg never fell on the {rate:g} V/s ramp")
    rising = time <= top
    table = current_table(vout[rising], current[rising], DETECTOR_LEVELS, 0.01)
    return value_at(time, vout, rises[0]), value_at(time, vout, falls[0]), table


def detector_runs(corner, session, code):
    slow_rise, slow_fall, table = detector_ramp(corner, session, code, DETECTOR_SLOW)
    fast_rise, fast_fall, _ = detector_ramp(corner, session, code, DETECTOR_FAST)
    rise, rise_delay = threshold_and_delay(slow_rise, fast_rise, DETECTOR_SLOW, DETECTOR_FAST)
    fall, fall_delay = threshold_and_delay(slow_fall, fast_fall, -DETECTOR_SLOW, -DETECTOR_FAST)
    return rise, fall, rise_delay, fall_delay, [(0.0, 0.0)] + table


def measure_parameters(corner, session, osc_code, pg_code):
    """Every block figure that the model takes, at the corner's temperature and input."""
    stages = pump_stages(corner.netlist)
    ring_table, ring_start, ring_restart, boost = ring_runs(corner, session, osc_code)
    c, cs, c_phase = chain_ac(corner, session, stages)
    diode = diode_sweep(corner, session, corner.netlist)
    clock_hz = np.interp(corner.vdd, *zip(*ring_table))
    chain = chain_run(corner, session, osc_code, stages, CHAIN_HOLD_V, clock_hz)
    climb = chain_run(corner, session, osc_code, stages, CHAIN_CLIMB_V, clock_hz)
    rise, fall, rise_delay, fall_delay, detector = detector_runs(corner, session, pg_code)
    scalars = {
        "vdd": corner.vdd, "temp": corner.temp, "iload": corner.iload,
        "r_source": SOURCE_OHMS, "t_step": STEP_START, "t_rise": STEP_RISE,
        "ring_start": ring_start, "ring_restart": ring_restart,
        "stages": stages, "c_stage": c, "c_parasitic": cs, "c_phase": c_phase,
        "v_phi_ratio": climb["vphi"] / climb["vin"], "t_nonoverlap": climb["gap"],
        "vt": chain["vt"], "c_store": STORAGE,
        "vth_rise": rise, "vth_fall": fall,
        "pg_delay_rise": rise_delay, "pg_delay_fall": fall_delay,
    }
    tables = {"ring_hz": ring_table, "detector_amp": detector, "diode_amp": diode,
              "ring_boost": boost}

    # Print the block figures
    report("ring_f_mhz", clock_hz / 1e6)
    report("ring_start_us", ring_start * 1e6)
    report("ring_restart_ns", ring_restart * 1e9)
    report("ring_boost_peak", max(ratio for _, ratio in boost))
    report("ring_boost_10us", np.interp(10e-6, *zip(*boost)))
    report("stages_n", stages)
    report("c_pf", c * 1e12)
    report("cs_ff", cs * 1e15)
    report("c_phase_pf", c_phase * 1e12)
    report("vt_v", chain["vt"])
    report("vphi_v", climb["vphi"])
    report("vphi_hold_v", chain["vphi"])
    report("chain_f_mhz", chain["f"] / 1e6)
    report("nonoverlap_ns", climb["gap"] * 1e9)
    report("chain_iout_ua", chain["iout"] * 1e6)
    report("chain_climb_iout_ua", climb["iout"] * 1e6)
    report("diode_v_at_10ua", np.interp(np.log(10e-6), np.log([i for _, i in diode]),
                                         [v for v, _ in diode]))
    report("vth_rise_v", rise)
    report("vth_fall_v", fall)
    report("pg_delay_rise_ns", rise_delay * 1e9)
    report("pg_delay_fall_ns", fall_delay * 1e9)
    report("detector_ua_at_1v6", np.interp(1.6, *zip(*detector)) * 1e6)
    return scalars, tables


def compile_model(folder):
    binary = folder / "coldstart_model.vvp"
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SimulationError(f"iverilog failed: {compiled.stderr.strip()[-500:]}")
    return binary


def run_model(binary, folder, parameters, limit_us=None, settle=False):
    """Run the compiled model on a parameter file; its figures."""
    extra = [f"+limit_us={limit_us:g}"] if limit_us else []
    if settle:
        extra.append("+settle")
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={parameters}", *extra],
                            capture_output=True, text=True)
    with open(folder / "model.log", "a") as log:
        log.write(f"model on {parameters}\n" + result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout or "error" in result.stderr.lower():
        raise SimulationError(f"model run failed: {(result.stdout + result.stderr).strip()[-500:]}")
    for line in result.stdout.splitlines():
        if line.startswith("#"):
            print(line, flush=True)
    if settle:
        return parse_settled_output(result.stdout)
    return parse_model_output(result.stdout)


def sweep_loads(corner, binary, scalars, tables, loads):
    """The model at each load, written as rows of sweep.csv in the run folder."""
    rows = []
    for load in loads:
        parameters = corner.dir / f"model_params_{load * 1e9:.0f}na.txt"
        write_parameters(parameters, dict(scalars, iload=load), tables)
        figures = run_model(binary, corner.dir, parameters, SWEEP_LIMIT_US)
        t_pg = figures.get("model_t_pg_us")
        peak = figures.get("model_vout_peak_v", figures.get("model_vout_at_pg_v"))
        say(f"load {load * 1e6:g} uA: " + (f"pg at {t_pg:.2f} us" if t_pg is not None
                                          else f"no pg, vout reached {peak:.4f} V"))
        rows.append(f"{corner.name},{corner.temp:g},{corner.vdd:.2f},{load * 1e6:g},"
                    f"{'' if t_pg is None else f'{t_pg:.2f}'},{peak:.4f}")
    (corner.dir / "sweep.csv").write_text("\n".join(rows) + "\n")


def run(corner, model_only, loads):
    session = corner.session("model")
    osc_code, pg_code = trim(corner, session)
    say(f"{corner.name} {corner.temp:g} C, block runs at {corner.vdd:g} V")
    scalars, tables = measure_parameters(corner, session, osc_code, pg_code)
    binary = compile_model(corner.dir)
    if loads:
        sweep_loads(corner, binary, scalars, tables, loads)
        return
    parameters = corner.dir / "model_params.txt"
    write_parameters(parameters, scalars, tables)

    # Run the model's cold start on past 300 us, so that a late pg still gives a figure
    figures = run_model(binary, corner.dir, parameters, SWEEP_LIMIT_US)
    model_t_pg = figures.get("model_t_pg_us")
    if "model_vout_equation_v" in figures:
        report("model_vout_equation_v", figures["model_vout_equation_v"])
    if model_t_pg is not None:
        report("model_t_pg_us", model_t_pg)
        report("model_vout_at_pg_v", figures["model_vout_at_pg_v"])
    else:
        say(f"model: no pg, vout reached {figures['model_vout_peak_v']:.4f} V")
        report("model_vout_peak_v", figures["model_vout_peak_v"])
    if model_only:
        return

    # Settled chain at the equation's current: its drop, the equation with that drop, the stepped output
    settled = run_model(binary, corner.dir, parameters, settle=True)
    if settled:
        for name in ("model_vt_settled_v", "model_vout_equation_settled_v", "model_vout_settled_v"):
            report(name, settled[name])
    else:
        say("model: vout did not settle, so no settled drop")

    # Same cold start on the transistors
    import startup
    t_pg = startup.cold_start(corner, session, osc_code, pg_code)
    if t_pg is None or model_t_pg is None:
        raise MeasureError("no pg time from the transistors or the model, so no agreement figure")
    report("startup_error_pct", error_pct(model_t_pg, t_pg * 1e6))


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="cold-start model against the transistors")
    parser.add_argument("--model-only", action="store_true",
                        help="run the block simulations and the model, not the transistor cold start")
    parser.add_argument("--loads", type=lambda text: [float(x) for x in text.split(",")],
                        help="model only, at each of these loads in A, rows in sweep.csv")
    options = parser.parse_args()
    main(lambda corner: run(corner, options.model_only, options.loads))
