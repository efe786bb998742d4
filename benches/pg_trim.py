"""Power-good threshold trim"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

from bench import (PG_UNTRIMMED, main, pg_deck, pg_search, pg_thresholds, report, say,
                   set_code, set_temp)


def run(corner):
    session = corner.session("pg")
    deck, top_time, end_time = pg_deck(corner)
    session.load(deck)

    # Trim at 27 C
    code, _ = pg_search(session, top_time, end_time)
    say(f"trimmed pgtrim code {code}")
    print(f"pgtrim_code = {code}", flush=True)

    # Measure at the run's temperature
    set_temp(session, corner.temp)
    set_code(session, "pgtrim", 4, code)
    rise, fall = pg_thresholds(session, top_time, end_time)
    set_code(session, "pgtrim", 4, PG_UNTRIMMED)
    untrimmed, _ = pg_thresholds(session, top_time, end_time, falling=False)
    say(f"{corner.name} {corner.temp:g} C")
    report("vth_rise_v", rise)
    report("vth_fall_v", fall)
    report("hysteresis_mv", (rise - fall) * 1e3)
    report("vth_rise_untrimmed_v", untrimmed)


if __name__ == "__main__":
    main(run)
