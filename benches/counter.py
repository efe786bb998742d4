"""Test-mode counter against the transistor oscillator"""

import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

from bench import main, osc_deck, osc_search, report, say, set_code, set_temp
from tester import compile_counter, counter_lines, readings, run_counter, schedule

# pg low, then pg high, both in test mode
PG_HIGH_V = 1.7


def run(corner):
    began = time.monotonic()
    if corner.vddio <= 0:
        raise SystemExit("the counter bench needs SIGNOFF_VDDIO")
    vvp = compile_counter(corner.dir)
    session = corner.session("counter")

    # Trim at 27 C and 0.80 V
    session.load(osc_deck(corner))
    code, _ = osc_search(session)
    say(f"trimmed ftrim code {code}")
    print(f"ftrim_code = {code}", flush=True)

    # Measure at the run's conditions
    slots = schedule([("pg_low", 0.0, code), ("pg_high", PG_HIGH_V, code)])
    lines, end = counter_lines(corner, slots, corner.vdd, vvp, ftrim_code=code)

    def setup(session):
        set_temp(session, corner.temp)
        set_code(session, "ftrim", 3, code)

    say(f"{corner.name} {corner.temp:g} C, vin {corner.vdd:g} V, vddio {corner.vddio:g} V, "
        f"{end * 1e6:.2f} us")
    run_counter(corner, session, "counter", lines, end, setup)
    results = readings(session, corner, slots)

    # Worst count against the edges over both cases
    for slot, result in zip(slots, results):
        report(f"code_{slot.name}", result["code"])
        report(f"edges_{slot.name}", result["edges"])
        report(f"f_{slot.name}_mhz", result["hertz"] / 1e6)
    report("count_error", max(abs(result["code"] - result["edges"]) for result in results))
    say(f"bench took {time.monotonic() - began:.0f} s")


if __name__ == "__main__":
    main(run)
