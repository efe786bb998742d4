"""Oscillator trim and frequency"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

from bench import (OSC_UNTRIMMED, main, osc_deck, osc_frequency, osc_search, report, say,
                   set_code, set_temp)


def run(corner):
    session = corner.session("osc")
    session.load(osc_deck(corner))

    # Trim at 27 C and 0.80 V
    code, _ = osc_search(session)
    say(f"trimmed ftrim code {code}")
    print(f"ftrim_code = {code}", flush=True)

    # Measure at the run's conditions
    set_temp(session, corner.temp)
    set_code(session, "ftrim", 3, code)
    trimmed = osc_frequency(session, corner.vdd)
    set_code(session, "ftrim", 3, OSC_UNTRIMMED)
    untrimmed = osc_frequency(session, corner.vdd)
    say(f"{corner.name} {corner.temp:g} C {corner.vdd:g} V")
    report("f_mhz", trimmed / 1e6)
    report("f_untrimmed_mhz", untrimmed / 1e6)


if __name__ == "__main__":
    main(run)
