"""Oscillator trim and frequency"""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

from bench import (OSC_CODES, OSC_TRIM_VIN, OSC_UNTRIMMED, TRIM_TEMP, OscRun, main, osc_deck,
                   osc_search, osc_trim_frequency, report, say, set_code, set_temp)

# Set by --at sweep=1
SWEEP = "SIGNOFF_SWEEP"


def run(corner):
    session = corner.session("osc")
    session.load(osc_deck(corner))

    # Trim at 27 C and 0.80 V
    code, found = osc_search(session)
    say(f"trimmed ftrim code {code}")
    print(f"ftrim_code = {code}", flush=True)

    # Read the codes that the search passed by, for the datasheet curve
    if float(os.environ.get(SWEEP, "0")):
        for other in OSC_CODES:
            if other not in found:
                osc_trim_frequency(session, other)

    # Measure at the run's conditions; at the trim's own conditions the search has
    # already read both codes that the rows need whenever it passed them
    at_trim = corner.temp == TRIM_TEMP and corner.vdd == OSC_TRIM_VIN
    needed = [c for c in dict.fromkeys((code, OSC_UNTRIMMED)) if not (at_trim and c in found)]
    read = dict(found) if at_trim else {}
    if needed:
        set_temp(session, corner.temp)
        ring = OscRun(session, corner.vdd)
        for other in needed:
            set_code(session, "ftrim", 3, other)
            read[other] = ring.frequency()
        ring.close()
    trimmed = read[code]
    untrimmed = read[OSC_UNTRIMMED]
    say(f"{corner.name} {corner.temp:g} C {corner.vdd:g} V")
    report("f_mhz", trimmed / 1e6)
    report("f_untrimmed_mhz", untrimmed / 1e6)


if __name__ == "__main__":
    main(run)
