"""Hysteretic regulation from a precharged store"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

from bench import main, report, save_waves, say, set_temp
from circuit import STEP_RISE, STEP_START, apply_codes, deck, regulation_start, trim
from measure import MeasureError, average, crossings, frequency

CHUNK = 20e-6
LIMIT = 200e-6
RISES = 3


def run(corner, mode="field"):
    session = corner.session("regulation")
    osc_code, pg_code = trim(corner, session)

    # Start with vin present, storage at 1.60 V and the chain at a staircase
    supply = f"dc {corner.vdd:g}"

    # Cold nodes: an empty chain, and no input until the step, so the ring starts late
    if mode == "cold":
        supply = f"pwl(0 0 {STEP_START:g} 0 {STEP_START + STEP_RISE:g} {corner.vdd:g})"
    session.load(deck(corner, "regulation", supply, regulation_start(corner, mode == "cold"),
                      "field" if mode == "cold" else mode))
    set_temp(session, corner.temp)
    apply_codes(session, osc_code, pg_code)
    source = {"field": "ring", "tester": "tester clock", "monitor": "ring, test mode",
              "cold": f"empty stage nodes, input step at {STEP_START * 1e6:g} us"}[mode]
    say(f"{corner.name} {corner.temp:g} C, {corner.vdd:g} V, load {corner.iload * 1e6:g} uA, {source}")

    # Run until two whole regulation cycles are in the record
    session.command(f"stop when time > {CHUNK:g}")
    session.tran(1e-9, LIMIT, uic=False)

    def next_stop(time):
        rises = crossings(time, session.vector("pg"), session.vector("vout") / 2, 1)
        return time[-1] if len(rises) >= RISES else min(time[-1] + CHUNK, LIMIT)

    time = session.run_on(next_stop)
    rises = crossings(time, session.vector("pg"), session.vector("vout") / 2, 1)

    vin = session.vector("vin")
    vout = session.vector("vout")
    current = -session.vector("vteg#branch")
    say(f"simulated to {time[-1] * 1e6:.1f} us, {len(rises)} pg rises")
    save_waves(corner, "regulation", time, vin=vin, vout=vout, pg=session.vector("pg"))
    report("vout_min_v", vout.min())
    report("vout_max_v", vout.max())
    report("pg_rises", len(rises))
    if len(rises) >= 2:
        report("pin_uw", average(time, vin * current, rises[0], rises[-1]) * 1e6)

        # Steady window over whole cycles, apart from the start
        cycles = (time >= rises[0]) & (time <= rises[-1])
        report("vout_cycle_min_v", vout[cycles].min())
        report("vout_cycle_max_v", vout[cycles].max())
    else:
        say("fewer than two pg rises: no whole cycle to average input power over")

    # Ring clock on the pad while power-good is high
    if mode == "monitor":
        if len(rises) == 0:
            raise MeasureError("pg never rose, so the ring was never seen with pg high")
        falls = crossings(time, session.vector("pg"), vout / 2, -1)
        falls = falls[falls > rises[0]]
        end = falls[0] if len(falls) else time[-1]
        inside = (time >= rises[0]) & (time <= end)
        clock = session.vector("clk_out")
        edges = crossings(time[inside], clock[inside], corner.vddio / 2, 1)
        say(f"pg high for {(end - rises[0]) * 1e6:.2f} us with {len(edges)} clk_out edges")
        if len(edges) < 3:
            raise MeasureError("fewer than three clk_out edges while pg was high")
        report("clk_out_pg_mhz", frequency(time[inside], clock[inside], corner.vddio / 2,
                                           len(edges) - 1) / 1e6)


if __name__ == "__main__":
    modes = {"--tester-clock": "tester", "--monitor": "monitor", "--cold-nodes": "cold"}
    chosen = [modes[arg] for arg in sys.argv[1:] if arg in modes]
    unknown = [arg for arg in sys.argv[1:] if arg not in modes]
    if unknown or len(chosen) > 1:
        raise SystemExit(f"usage: regulation.py [--tester-clock | --monitor | --cold-nodes]; got {sys.argv[1:]}")
    main(lambda corner: run(corner, chosen[0] if chosen else "field"))
