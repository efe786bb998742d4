"""Whole-circuit deck and its production trim"""

import numpy as np

from bench import (ROOT, osc_deck, osc_search, pg_deck, pg_search, pump_stages, say, set_code,
                   strap_lines)
from measure import rises_above

STEP_START = 1e-6
VALID_PG_V = 1.50
STEP_RISE = 1e-6
PRECHARGE = 1.60


def trim(corner, session):
    """Trim codes of this process corner, searched at 27 C as in production."""
    session.load(osc_deck(corner))
    osc_code, _ = osc_search(session)
    deck, top_time, end_time = pg_deck(corner)
    session.load(deck)
    pg_code, _ = pg_search(session, top_time, end_time)
    say(f"trim codes: ftrim {osc_code}, pgtrim {pg_code}")
    print(f"ftrim_code = {osc_code}", flush=True)
    print(f"pgtrim_code = {pg_code}", flush=True)
    return osc_code, pg_code


TESTER_CLOCK_HZ = 10e6


def field_pins():
    """Unbonded test pads, as in the field."""
    return ["vvddio vddio 0 0", "rtest_en test_en 0 1g", "rtest_ext test_ext 0 1g",
            "rtclk tclk 0 1g"]


def tester_pins(corner, external=True):
    """Tester on the pads through 50 ohm: test mode, with its own clock on the pump or not."""
    period = 1 / TESTER_CLOCK_HZ
    level = corner.vddio
    return [f"vvddio vddio 0 {level:g}",
            f"vtest test 0 {level:g}",
            f"vext ext 0 {level if external else 0:g}",
            "rtest_en test test_en 50",
            "rtest_ext ext test_ext 50",
            f"vtclk tester_clock 0 pulse(0 {level:g} 0 1n 1n {period / 2 - 1e-9:g} {period:g})",
            "rtclk tester_clock tclk 50"]


def pg_level(vin, vout):
    """Level at which pg counts as high: half its own swing, or half of vin once it
    is below vin, because pg only acts through gates supplied from vin."""
    return np.maximum(vout, vin) / 2


def valid_rises(time, pg, vin, vout, after):
    return rises_above(time, pg, pg_level(vin, vout), vout, after, VALID_PG_V)


def regulation_start(corner, cold=False):
    """Initial state of regulation: vin present, storage at 1.60 V, the chain at a staircase.
    With cold set, the stage nodes are empty and vin is 0 V until its step."""
    stages = pump_stages(corner.netlist)
    levels = [corner.vdd + (PRECHARGE - corner.vdd) * k / stages for k in range(1, stages + 1)]
    start_vin = corner.vdd
    if cold:
        levels = [0.0] * stages
        start_vin = 0.0
    lines = [f".ic v(vin)={start_vin:g} v(teg)={start_vin:g} v(vout)={PRECHARGE:g}"]
    lines += [f".ic v(xcs.n{k})={level:.4f}" for k, level in enumerate(levels, start=1)]

    # Hold one ring node in the operating point, because a transient can stay at the
    # ring's balanced equilibrium for the whole record (ff 0 C 1.00 V)
    lines.append(".ic v(xcs.xosc.r0)=0")
    return lines


def deck(corner, name, source, initial=(), mode="field", probes=()):
    """The macro with the TEG behind 10 ohm, 20 pF storage and its load."""
    load = corner.iload
    return corner.deck(name, [
        f".include {ROOT / 'spice' / 'coldstart.spice'}",
        f"vteg teg 0 {source}",
        "rteg teg vin 10",
        "xcs vin vout 0 pg ftrim2 ftrim1 ftrim0 pgtrim3 pgtrim2 pgtrim1 pgtrim0",
        "+ vddio test_en test_ext tclk clk_out coldstart",
        "cstore vout 0 20p",
        "* load current, fading out below 0.2 V so that it never drives vout negative",
        f"bload vout 0 i={load:g}*(1-exp(-max(v(vout),0)/0.05))",
        *{"field": field_pins, "tester": lambda: tester_pins(corner),
          "monitor": lambda: tester_pins(corner, external=False)}[mode](),
        *strap_lines("ftrim", 3, "vin"),
        *strap_lines("pgtrim", 4, "vout"),
        *initial,
        "* bench probe for the stop condition: pg above half of vout, once vout is valid",
        f"bpg_valid pg_valid 0 v=v(vout) >= {VALID_PG_V:g} ? v(pg)-0.5*v(vout) : -1",
        ".save v(vin) v(vout) v(pg) v(pg_valid) v(clk_out) v(xcs.ph1) v(xcs.ph2) i(vteg) "
        + " ".join(probes),
    ])


def apply_codes(session, osc_code, pg_code):
    set_code(session, "ftrim", 3, osc_code)
    set_code(session, "pgtrim", 4, pg_code)
