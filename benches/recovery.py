"""Recovery after the storage is pulled down in regulation"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

from bench import main, report, say, set_temp
from circuit import (VALID_PG_V, apply_codes, deck, pg_level, regulation_start, trim,
                     valid_rises)
from measure import MeasureError, crossings, value_at

PULL_DELAY = 1e-6
PULL_TIME = 2e-6
PULL_OHMS = 100
PULL_EDGE = 10e-9
SETTLE_LIMIT = 100e-6
LIMIT = 300e-6
HOLD = 1e-6
CHUNK = 20e-6
CLIMB_WINDOW = 0.2e-6


def pull_lines():
    """Timer that starts at the first valid pg edge, and the pull-down it gates."""
    start = PULL_DELAY * 1e6
    stop = (PULL_DELAY + PULL_TIME) * 1e6
    return [
        "* timer node, 1 V per us from the first pg edge with vout valid",
        "csince since 0 1p",
        "rsince since 0 1e12",
        "bsince 0 since i=(v(pg_valid) > 0.1 || v(since) > 1m) && v(since) < 10 ? 1u : 0",
        f"* storage pulled to 0 V through {PULL_OHMS} ohm for {PULL_TIME * 1e6:g} us, each end",
        f"* of the pull ramped over {PULL_EDGE * 1e9:g} ns",
        f"bpull vout 0 i=v(vout)/{PULL_OHMS}*{ramp(f'v(since)-{start:g}')}*{ramp(f'{stop:g}-v(since)')}",
    ]


def ramp(argument):
    """0 below zero, 1 above one edge of the timer, linear between."""
    return f"min(max(({argument})*{1 / (PULL_EDGE * 1e6):g},0),1)"


def release_time(time, since):
    releases = crossings(time, since, (PULL_DELAY + PULL_TIME) * 1e6, 1)
    return float(releases[0]) if len(releases) else None


def fastest_climb(time, vout, start, stop):
    """Highest rise of vout over any window of CLIMB_WINDOW between two times, in V/us,
    or None when the span is shorter than one window."""
    grid = np.arange(start, stop, CLIMB_WINDOW / 20)
    if len(grid) < 21:
        return None
    level = np.interp(grid, time, vout)
    return float(np.max(level[20:] - level[:-20]) / (CLIMB_WINDOW * 1e6))


def run(corner):
    session = corner.session("recovery")
    osc_code, pg_code = trim(corner, session)

    # Start in regulation as the regulation bench does
    session.load(deck(corner, "recovery", f"dc {corner.vdd:g}",
                      regulation_start(corner) + pull_lines(), probes=["v(since)"]))
    set_temp(session, corner.temp)
    apply_codes(session, osc_code, pg_code)
    say(f"{corner.name} {corner.temp:g} C, {corner.vdd:g} V, load {corner.iload * 1e6:g} uA")
    say(f"vout pulled to 0 V through {PULL_OHMS} ohm for {PULL_TIME * 1e6:g} us, "
        f"{PULL_DELAY * 1e6:g} us after the first pg edge")
    session.command(f"stop when time > {CHUNK:g}")
    session.tran(1e-9, SETTLE_LIMIT + LIMIT, uic=False)

    # Run on until the first valid pg edge after the release, or the limit
    def next_stop(time):
        release = release_time(time, session.vector("since"))
        if release is None:
            if time[-1] >= SETTLE_LIMIT:
                return time[-1]
            return min(time[-1] + CHUNK, SETTLE_LIMIT)
        valid = valid_rises(time, session.vector("pg"), session.vector("vin"),
                            session.vector("vout"), release)
        return min(valid[0] + HOLD if valid else time[-1] + CHUNK, release + LIMIT)

    time = session.run_on(next_stop)
    vin = session.vector("vin")
    vout = session.vector("vout")
    pg = session.vector("pg")
    release = release_time(time, session.vector("since"))
    say(f"simulated to {time[-1] * 1e6:.1f} us")
    if release is None:
        raise MeasureError(f"no valid pg edge in {SETTLE_LIMIT * 1e6:g} us, so the pull never started")
    pull = release - PULL_TIME
    during = (time >= pull) & (time <= release)
    say(f"pull from {pull * 1e6:.2f} to {release * 1e6:.2f} us, vout down to "
        f"{vout[during].min():.3f} V")

    # Any pg edge after the release, and the first one with vout valid
    rises = crossings(time, pg, pg_level(vin, vout), 1)
    rises = rises[rises > release]
    valid = valid_rises(time, pg, vin, vout, release)
    if len(rises):
        report("vout_at_pg_v", value_at(time, vout, rises[0]))
        if not valid or rises[0] < valid[0]:
            say(f"pg rose {(rises[0] - release) * 1e6:.2f} us after the release with vout "
                f"below {VALID_PG_V} V")
    end = valid[0] if valid else time[-1]
    climb = fastest_climb(time, vout, release, end)
    if climb is None:
        say(f"no climb rate: less than {CLIMB_WINDOW * 1e6:g} us from the release to the pg edge")
    else:
        report("climb_v_per_us", climb)
    if not valid:
        # Leave the time out, so that the row fails rather than passing on a short record
        say(f"no pg edge with vout above {VALID_PG_V} V within {(time[-1] - release) * 1e6:.1f} us "
            f"of the release; vout reached {vout[time > release].max():.3f} V and ended at "
            f"{vout[-1]:.3f} V")
        return
    report("t_pg_us", (valid[0] - release) * 1e6)


if __name__ == "__main__":
    main(run)
