"""Cold start from a 1 us input step"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

from bench import OSC_TARGET_HZ, main, report, save_waves, say, set_temp
from circuit import (STEP_RISE, STEP_START, VALID_PG_V, apply_codes, deck, pg_level, trim,
                     valid_rises)
from measure import MeasureError, crossings, first_full_cycle, stall_start, value_at

LIMIT = 320e-6
HOLD = 20e-6
CHUNK = 20e-6

# A cold start that no longer lifts vout ends early, with no t_pg_us. The cycles are
# counted at the ring's 10 MHz trim target, because the pump clock may not run at all.
STALL_CYCLES = 200
STALL_RISE = 1e-3


def run(corner):
    session = corner.session("startup")
    osc_code, pg_code = trim(corner, session)
    cold_start(corner, session, osc_code, pg_code)


def cold_start(corner, session, osc_code, pg_code):
    """Cold start with the given trim codes; returns t_pg in seconds after the step, or None."""

    # Step the source at the corner's temperature
    step = f"pwl(0 0 {STEP_START:g} 0 {STEP_START + STEP_RISE:g} {corner.vdd:g})"
    session.load(deck(corner, "startup", step))
    set_temp(session, corner.temp)
    apply_codes(session, osc_code, pg_code)
    session.command("stop when v(pg_valid) > 0.1")
    session.command(f"stop when time > {CHUNK:g}")
    say(f"{corner.name} {corner.temp:g} C, step to {corner.vdd:g} V")
    end = STEP_START + LIMIT
    session.tran(1e-9, end)

    def stalled(time):
        edges = np.arange(STEP_START, time[-1], 1 / OSC_TARGET_HZ)
        return stall_start(time, session.vector("vout"), edges, STALL_CYCLES, STALL_RISE)

    # Run on until a valid pg edge, then for a few regulation cycles more
    def next_stop(time):
        valid = valid_rises(time, session.vector("pg"), session.vector("vin"),
                            session.vector("vout"), STEP_START)
        if valid:
            return min(valid[0] + HOLD, end)
        if stalled(time) is not None:
            return time[-1]
        return min(time[-1] + CHUNK, end)

    session.run_on(next_stop)

    time = session.vector("time")
    vin = session.vector("vin")
    vout = session.vector("vout")
    pg = session.vector("pg")
    phase = session.vector("xcs.ph2")
    say(f"simulated to {time[-1] * 1e6:.1f} us")
    save_waves(corner, "startup", time, vin=vin, vout=vout, pg=pg)

    # First full-swing pump clock
    try:
        t_clk = first_full_cycle(time, phase, 0.9 * vin, 0.1 * vin, after=STEP_START)
        report("t_clk_us", (t_clk - STEP_START) * 1e6)
    except MeasureError as error:
        say(f"no full-swing pump clock: {error}")

    # Power-good, and whether vout had really arrived
    rises = crossings(time, pg, pg_level(vin, vout), 1)
    rises = rises[rises > STEP_START]
    valid = valid_rises(time, pg, vin, vout, STEP_START)
    if len(rises):
        report("vout_at_pg_v", value_at(time, vout, rises[0]))
    if len(rises) and (not valid or rises[0] < valid[0]):
        say(f"pg asserted early, with vout below {VALID_PG_V} V")
    if not valid:
        # Leave t_pg_us out, so that the row fails for want of a figure
        say(f"no pg edge with vout above {VALID_PG_V} V; vout reached {vout.max():.4f} V")
        report("vout_end_v", vout[-1])
        stall = stalled(time)
        if stall is None:
            say("the record ended without power-good")
            return None
        say(f"vout rose less than {STALL_RISE * 1e3:g} mV over the last {STALL_CYCLES} cycles "
            f"of {OSC_TARGET_HZ / 1e6:g} MHz")
        report("t_stall_us", (stall - STEP_START) * 1e6)
        return
    t_pg = valid[0]
    report("t_pg_us", (t_pg - STEP_START) * 1e6)
    after = time >= t_pg
    report("vout_after_pg_min_v", vout[after].min())
    report("pg_cycles_after", len([t for t in rises if t > t_pg]))
    return t_pg - STEP_START


if __name__ == "__main__":
    main(run)
