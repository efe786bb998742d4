"""Production trim procedure on the schematic"""

import argparse
import json
import pathlib
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from bench import (OSC_CODES, OSC_TARGET_HZ, OSC_TRIM_VIN, PG_CODES, PG_TARGET_V, PG_UNTRIMMED, ROOT,
                   TRIM_TEMP, Corner, detector_deck, osc_deck, osc_search, pg_search, pg_deck,
                   pg_thresholds, say, set_code, set_temp)
from measure import MeasureError, nearest_code
from ngspice import SimulationError
from tester import (TCLK_HZ, WINDOW, compile_counter, counter_lines, readings, run_counter,
                    schedule, target_count)

CELLS = ["ring_osc", "test_mux", "level_shifter", "pg_detector"]
CORNERS = ["tt", "ss", "ff"]
TESTER_VDDIO = 1.80

# Second reading of the two codes around 10 MHz: 400 counts
FINE_WINDOW = 80

# Power-good ramp on the vout pin
PG_RAMP_LOW = 1.50
PG_RAMP_HIGH = 1.90
PG_RAMP_RATE = 5e3
PG_RAMP_HOLD = 2e-6
PG_STEP_V = 0.025
STORAGE_F = 20e-12


def netlist(folder):
    """The leaf cells that the procedure touches, in one file."""
    path = folder / "cells.spice"
    text = []
    for cell in CELLS:
        source = ROOT / "build" / "spice" / f"{cell}.spice"
        if not source.is_file():
            raise SystemExit(f"{source} is missing; run make netlists corners")
        text.append(source.read_text())
    path.write_text("\n".join(text))
    return path


def counter_readings(corner, session, codes, window, name):
    """Counter readings at the given ftrim codes, in one transient."""
    vvp = compile_counter(corner.dir)
    slots = schedule([(f"ftrim_{code}", 0.0, code) for code in codes], window)
    lines, end = counter_lines(corner, slots, OSC_TRIM_VIN, vvp)
    say(f"counter readings at ftrim {', '.join(map(str, codes))}, tclk {TCLK_HZ / 1e6:g} MHz, "
        f"window {window}, {end * 1e6:.1f} us")
    run_counter(corner, session, name, lines, end, lambda session: set_temp(session, TRIM_TEMP))
    counts = {}
    for slot, result in zip(slots, readings(session, corner, slots)):
        counts[slot.ftrim] = result["code"]
        say(f"ftrim {slot.ftrim}: code {result['code']} "
            f"({result['code'] * TCLK_HZ / window / 1e6:.3f} MHz), {result['edges']} edges")
    return counts, end


def straddling(counts, target):
    """The two codes whose counts lie next below and at or above the target, or None."""
    below = [code for code in counts if counts[code] < target]
    above = [code for code in counts if counts[code] >= target]
    if not below or not above:
        return None
    return (max(below, key=lambda code: counts[code]),
            min(above, key=lambda code: counts[code]))


def fine_readings(name, out, codes):
    """Long readings of two codes in a process of their own, because Icarus runs once."""
    folder = out / name / "fine"
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, __file__, "--corner", name, "--out", str(out),
               "--fine", ",".join(map(str, codes))]
    with open(folder / "run.log", "w") as sink:
        status = subprocess.run(command, stdout=sink, stderr=subprocess.STDOUT).returncode
    result = folder / "fine.json"
    if status != 0 or not result.is_file():
        raise SimulationError(f"fine readings failed, see {folder / 'run.log'}")
    data = json.loads(result.read_text())
    return {int(code): count for code, count in data["counts"].items()}, data["us"] * 1e-6


def pg_ramp_deck(corner):
    """Detector on the vout pin, driven by the tester through 50 ohm onto the storage."""
    ramp = (PG_RAMP_HIGH - PG_RAMP_LOW) / PG_RAMP_RATE
    top = PG_RAMP_HOLD + ramp
    points = [(0, PG_RAMP_LOW), (PG_RAMP_HOLD, PG_RAMP_LOW), (top, PG_RAMP_HIGH)]
    return detector_deck(corner, "procedure_pg", points, "50", STORAGE_F), top


def pg_code(corner, session):
    """Ramp at code 8, go to the code that the 25 mV step predicts, and ramp the
    neighbours until the nearest code has both of its own measured."""
    deck, top = pg_ramp_deck(corner)
    session.load(deck)
    set_temp(session, TRIM_TEMP)
    found = {}

    def ramp(code):
        set_code(session, "pgtrim", 4, code)
        found[code], _ = pg_thresholds(session, top, None, falling=False)
        say(f"pgtrim {code}: pg rises at vout {found[code]:.4f} V")

    ramp(PG_UNTRIMMED)
    best = PG_UNTRIMMED + round((PG_TARGET_V - found[PG_UNTRIMMED]) / PG_STEP_V)
    best = min(max(best, PG_CODES[0]), PG_CODES[-1])
    while True:
        missing = [code for code in (best - 1, best, best + 1)
                   if code in PG_CODES and code not in found]
        if not missing:
            break
        for code in missing:
            ramp(code)
        best = nearest_code(found, PG_TARGET_V)
    return nearest_code(found, PG_TARGET_V), found, len(found) * top


def corner_at(name, folder):
    header = ROOT / "build" / "corners" / f"{name}.spice"
    if not header.is_file():
        raise SystemExit(f"{header} is missing; run make netlists corners")
    return Corner.at(folder, header, netlist(folder), name, OSC_TRIM_VIN, TRIM_TEMP,
                     vddio=TESTER_VDDIO)


def one_fine(name, folder, codes):
    corner = corner_at(name, folder)
    session = corner.session("fine")
    counts, end = counter_readings(corner, session, codes, FINE_WINDOW, "fine_osc")
    (folder / "fine.json").write_text(json.dumps({"counts": counts, "us": end * 1e6}))


def one_corner(name, folder):
    """Both searches and the procedure at one process corner, in this process."""
    began = time.monotonic()
    folder.mkdir(parents=True, exist_ok=True)
    corner = corner_at(name, folder)
    session = corner.session("procedure")

    # Searches of the trim benches
    session.load(osc_deck(corner))
    osc_found, osc_values = osc_search(session)
    deck, top_time, end_time = pg_deck(corner)
    session.load(deck)
    pg_found, pg_values = pg_search(session, top_time, end_time)

    # Procedure: power-good ramps, then the counter (Icarus runs once in a process)
    pg_picked, pg_ramps, pg_time = pg_code(corner, session)
    counts, osc_time = counter_readings(corner, session, OSC_CODES, WINDOW, "procedure_osc")
    pair = straddling(counts, target_count(OSC_TARGET_HZ))
    fine = {}
    if pair is None:
        osc_picked = nearest_code(counts, target_count(OSC_TARGET_HZ))
    else:
        fine, fine_time = fine_readings(name, folder.parent, pair)
        osc_time += fine_time
        osc_picked = nearest_code(fine, target_count(OSC_TARGET_HZ, FINE_WINDOW))
    result = {
        "corner": name,
        "ftrim_procedure": osc_picked, "ftrim_search": osc_found,
        "pgtrim_procedure": pg_picked, "pgtrim_search": pg_found,
        "counts": counts, "fine_counts": fine,
        "search_mhz": {code: value / 1e6 for code, value in osc_values.items()},
        "pg_ramps_v": pg_ramps,
        "pg_search_v": pg_values,
        "osc_us": osc_time * 1e6, "pg_us": pg_time * 1e6,
        "seconds": time.monotonic() - began,
    }
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    return result


def run_corner(name, out):
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "run.log"
    say(f"{name}: started, log in {log}")
    with open(log, "w") as sink:
        status = subprocess.run([sys.executable, __file__, "--corner", name, "--out", str(out)],
                                stdout=sink, stderr=subprocess.STDOUT).returncode
    result = folder / "result.json"
    if status != 0 or not result.is_file():
        tail = log.read_text(errors="replace").splitlines()[-5:]
        raise SystemExit(f"{name}: the procedure failed\n" + "\n".join(tail))
    data = json.loads(result.read_text())
    say(f"{name}: done in {data['seconds']:.0f} s")
    return data


def table(results):
    print("| corner | ftrim procedure | ftrim search | pgtrim procedure | pgtrim search |")
    print("|---|---|---|---|---|")
    for data in results:
        print(f"| {data['corner']} | {data['ftrim_procedure']} | {data['ftrim_search']} "
              f"| {data['pgtrim_procedure']} | {data['pgtrim_search']} |")
    for data in results:
        counts = ", ".join(f"{code}: {count}" for code, count in data["counts"].items())
        fine = ", ".join(f"{code}: {count}" for code, count in data["fine_counts"].items())
        ramps = ", ".join(f"{code}: {value:.4f}" for code, value in sorted(
            data["pg_ramps_v"].items(), key=lambda item: int(item[0])))
        print(f"{data['corner']}: counts {counts}; window {FINE_WINDOW}: {fine or 'none'}")
        print(f"{data['corner']}: pg ramps (V) {ramps}")
        print(f"{data['corner']}: tester time {data['osc_us']:.0f} us oscillator, "
              f"{data['pg_us']:.0f} us power-good")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run one corner in this process")
    parser.add_argument("--out", default=str(ROOT / "build" / "trim_procedure"))
    parser.add_argument("--fine", help="long readings of these codes only")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    out = pathlib.Path(args.out).resolve()

    if args.corner:
        try:
            if args.fine:
                codes = [int(code) for code in args.fine.split(",")]
                one_fine(args.corner, out / args.corner / "fine", codes)
            else:
                one_corner(args.corner, out / args.corner)
        except (SimulationError, MeasureError) as error:
            print(f"procedure failed: {error}", file=sys.stderr, flush=True)
            sys.exit(1)
        return

    # Run the corners, at most two at a time
    with ThreadPoolExecutor(max_workers=min(args.jobs, 2)) as pool:
        results = list(pool.map(lambda name: run_corner(name, out), CORNERS))
    table(results)
    mismatched = [data["corner"] for data in results
                  if data["ftrim_procedure"] != data["ftrim_search"]
                  or data["pgtrim_procedure"] != data["pgtrim_search"]]
    if mismatched:
        say(f"the procedure picks other codes than the searches at: {', '.join(mismatched)}")


if __name__ == "__main__":
    main()
