#!/usr/bin/env python3
"""Dickson stage count from the slow cold corner"""

import argparse
import math
import os
import re
import subprocess
import sys

REQUIRED_UA = 1.65
MARGIN = 0.20
VOUT_CHECK = 1.85
CELLS = ("ring_osc", "test_mux", "level_shifter", "clock_driver", "dickson", "pg_detector")
FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")
STAGES = 22

# Wire loads that the chain's netlist lacks: estimates for the schematic,
# only the route from the driver for the extracted chain
ROUTE_FF = 55
PHASE_ESTIMATE_FF = 362
NODE_ESTIMATE_FF = 4


def parse_figures(text, keys):
    """Return the named figures from ngspice output; raise if one is missing or not a number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    figures = {}
    for key in keys:
        if key not in found:
            raise ValueError("figure %s missing from simulation output" % key)
        try:
            value = float(found[key])
        except ValueError:
            raise ValueError("figure %s is not a number: %r" % (key, found[key]))
        if not math.isfinite(value):
            raise ValueError("figure %s is not finite" % key)
        figures[key] = value
    return figures


def stage_gain(vphi, c, cs, vt):
    return vphi * c / (c + cs) - vt


def output_voltage(vin, n, vphi, c, cs, vt, iout, f):
    return vin + n * stage_gain(vphi, c, cs, vt) - vt - n * iout / (f * (c + cs))


def output_current(vin, vout, n, vphi, c, cs, vt, f):
    headroom = vin + n * stage_gain(vphi, c, cs, vt) - vt - vout
    return headroom * f * (c + cs) / n


def stages_needed(vin, vout, iout, vphi, c, cs, vt, f, limit=64):
    """Smallest even stage count that gives iout at vout."""
    if min(c, f, iout) <= 0 or cs < 0:
        raise ValueError("capacitance, frequency and current must be positive")
    for n in range(2, limit + 1, 2):
        if output_current(vin, vout, n, vphi, c, cs, vt, f) >= iout:
            return n
    raise ValueError("no stage count up to %d gives %.3g A at %.2f V" % (limit, iout, vout))


def run_deck(folder, root, deck):
    print("sizing: running %s" % deck, flush=True)
    result = subprocess.run(["ngspice", "-b", os.path.join(root, deck)], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise RuntimeError("ngspice failed on %s" % deck)
    return result.stdout


def wire_lines(extracted, stages=STAGES):
    """Capacitors for wires.spice, in the deck's node names."""
    if extracted:
        return ["Cw_ph1 ph1 0 %df" % ROUTE_FF, "Cw_ph2 ph2 0 %df" % ROUTE_FF]
    lines = ["Cw_ph1 ph1 0 %df" % PHASE_ESTIMATE_FF, "Cw_ph2 ph2 0 %df" % PHASE_ESTIMATE_FF]
    lines += ["Cw_n%d n%d 0 %df" % (k, k, NODE_ESTIMATE_FF) for k in range(1, stages + 1)]
    return lines


def prepare(root, folder, corner_name="ss", extracted=False):
    """Models, cells, wire loads and the ring's 27 C trim code, for the sizing decks."""
    sys.path.insert(0, os.path.join(root, "scripts"))
    from bench import Corner, osc_deck, osc_search, set_code, strap_lines
    from ngspice import Session

    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "corner.spice")
    netlist = os.path.join(folder, "cells.spice")
    with open(os.path.join(root, "build", "corners", corner_name + ".spice")) as models:
        with open(header, "w") as out:
            out.write(models.read() + ".temp 0\n")
    with open(netlist, "w") as out:
        for cell in CELLS:
            if cell == "dickson" and extracted:
                path = os.path.join(root, "build", "extracted", "dickson.spice")
            else:
                path = os.path.join(root, "build", "spice", cell + ".spice")
            with open(path) as part:
                out.write(part.read() + "\n")
    with open(os.path.join(folder, "wires.spice"), "w") as out:
        out.write("* wire loads outside the chain's netlist\n" + "\n".join(wire_lines(extracted)) + "\n")
    print("sizing: %s chain at %s" % ("extracted" if extracted else "schematic", corner_name), flush=True)

    # Trim the ring at 27 C as production does
    corner = Corner.at(folder, header, netlist, "ss", 0.70, 0)
    session = Session(os.path.join(folder, "osc.log"))
    session.load(osc_deck(corner))
    code, found = osc_search(session)
    print("ftrim_code = %d" % code, flush=True)

    # Strap the code for the chain deck
    lines = []
    for line in strap_lines("ftrim", 3, "vin"):
        name = line.split()[0]
        bit = (code >> int(name[len("rftrim")])) & 1
        high = name.endswith("_hi")
        value = 1 if bit == high else 1e12
        lines.append(" ".join(line.split()[:3] + ["%g" % value]))
    with open(os.path.join(folder, "code.spice"), "w") as out:
        out.write("* ftrim %d straps\n" % code + "\n".join(lines) + "\n")
    return code


def main():
    parser = argparse.ArgumentParser(description="Dickson stage count from the slow cold corner")
    parser.add_argument("--corner", choices=["ss", "ss_caplow"], default="ss")
    parser.add_argument("--extracted", action="store_true",
                        help="simulate build/extracted/dickson.spice in place of the schematic")
    args = parser.parse_args()
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    name = "sizing"
    if args.extracted or args.corner != "ss":
        name += "_%s_%s" % ("extracted" if args.extracted else "schematic", args.corner)
    folder = os.path.join(root, "build", "review", name)
    prepare(root, folder, args.corner, args.extracted)

    # measure the chain and the node capacitance
    cap = parse_figures(run_deck(folder, root, "benches/design/sizing_cs.sp"), ["c_pf", "cs_ff"])
    chain = parse_figures(run_deck(folder, root, "benches/design/sizing_ss.sp"),
                          ["f_hz", "iout_ua", "vin_v", "vphi_v", "vt_v", "nonoverlap_ns", "conduction", "rise_ns"])

    c = cap["c_pf"] * 1e-12
    cs = cap["cs_ff"] * 1e-15
    target = REQUIRED_UA * 1e-6 * (1 + MARGIN)
    measured = dict(vphi=chain["vphi_v"], c=c, cs=cs, vt=chain["vt_v"], f=chain["f_hz"])

    # size from the output equation
    n = stages_needed(chain["vin_v"], VOUT_CHECK, target, **measured)
    formula_ua = output_current(chain["vin_v"], VOUT_CHECK, n, **measured) * 1e6

    print("vt_v = %.4f" % chain["vt_v"])
    print("cs_ff = %.1f" % cap["cs_ff"])
    print("c_pf = %.3f" % cap["c_pf"])
    print("f_hz = %.4g" % chain["f_hz"])
    print("vphi_v = %.4f" % chain["vphi_v"])
    print("nonoverlap_ns = %.2f" % chain["nonoverlap_ns"])
    print("conduction = %.3f" % chain["conduction"])
    print("rise_ns = %.2f" % chain["rise_ns"])
    print("stages_n = %d" % n)
    print("formula_iout_ua = %.3f" % formula_ua)
    print("formula_margin = %.3f" % (formula_ua / REQUIRED_UA - 1))
    from bench import pump_stages
    built = pump_stages(os.path.join(folder, "cells.spice"))
    built_ua = output_current(chain["vin_v"], VOUT_CHECK, built, **measured) * 1e6
    print("built_stages_n = %d" % built)
    print("built_formula_iout_ua = %.3f" % built_ua)
    print("built_formula_margin = %.3f" % (built_ua / REQUIRED_UA - 1))
    print("simulated_iout_ua = %.3f" % chain["iout_ua"])
    print("simulated_margin = %.3f" % (chain["iout_ua"] / REQUIRED_UA - 1))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print("sizing: %s" % error, file=sys.stderr)
        sys.exit(1)
