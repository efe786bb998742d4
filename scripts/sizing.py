#!/usr/bin/env python3
"""Dickson stage count from the slow cold corner"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

REQUIRED_UA = 1.65
MARGIN = 0.20
VOUT_CHECK = 1.85
CELLS = ("ring_osc", "test_mux", "level_shifter", "clock_driver", "dickson", "pg_detector")
FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")
CHAIN_NODE = re.compile(r"^(ph1|ph2|n\d+)$")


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


def run_deck(folder, deck):
    print("sizing: running %s" % deck, flush=True)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise RuntimeError("ngspice failed on %s" % deck)
    return result.stdout


def chain_wires(top_level):
    """Wire estimates that spice/coldstart.spice still hangs on the phases and stage nodes."""
    lines = []
    for line in open(top_level):
        fields = line.split()
        if len(fields) == 4 and fields[0].lower().startswith("cw_") and CHAIN_NODE.match(fields[1]):
            lines.append("%s %s 0 %s" % (fields[0], fields[1], fields[3]))
    return lines


def stage_units(netlist):
    """The MIM units of stage 1, renamed onto the reference nodes top and ref."""
    units = []
    for line in open(netlist):
        fields = line.split()
        if len(fields) > 3 and fields[3].endswith("cap_mim_m3_1") and fields[1:3] == ["n1", "ph1"]:
            units.append(" ".join(["%sref" % fields[0], "top", "ref"] + fields[3:]))
    if not units:
        raise ValueError("no cap_mim_m3_1 unit between n1 and ph1 in %s" % netlist)
    return units


def prepare(root, folder, corner_name, chain):
    """Models, cells and the ring's 27 C trim code at the corner, for the sizing decks.
    Returns the code and whether the chain is extracted."""
    sys.path.insert(0, os.path.join(root, "scripts"))
    from bench import Corner, osc_deck, osc_search, strap_lines
    from junction import beside_chain
    from ngspice import Session

    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "corner.spice")
    netlist = os.path.join(folder, "cells.spice")
    bare = os.path.join(folder, "cells_bare.spice")
    with open(os.path.join(root, "build", "corners", corner_name + ".spice")) as models:
        with open(header, "w") as out:
            out.write(models.read() + ".temp 0\n")
    with open(bare, "w") as out:
        for cell in CELLS:
            source = chain if cell == "dickson" else os.path.join(root, "build", "spice", cell + ".spice")
            with open(source) as part:
                out.write(part.read() + "\n")

    # Give an extracted chain its deep n-well sidewall
    with_junction = beside_chain(bare, folder)
    shutil.copyfile(with_junction, netlist)
    extracted = str(with_junction) != bare
    if extracted:
        print("sizing: extracted chain, deep n-well sidewall added beside it", flush=True)
    else:
        print("sizing: schematic chain, with its own deep n-well diodes", flush=True)

    # Stage wires still estimated, and one stage's own capacitor units
    wires = chain_wires(os.path.join(root, "spice", "coldstart.spice"))
    with open(os.path.join(folder, "wires.spice"), "w") as out:
        out.write("* estimates from spice/coldstart.spice\n" + "".join(w + "\n" for w in wires))
    with open(os.path.join(folder, "ref.spice"), "w") as out:
        out.write("* stage 1 units from the schematic\n")
        out.write("\n".join(stage_units(os.path.join(root, "build", "spice", "dickson.spice"))) + "\n")
    print("sizing: %s, chain from %s, %d wire estimates" % (corner_name, chain, len(wires)), flush=True)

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
    return code, extracted


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    parser = argparse.ArgumentParser(description="Dickson sizing at a slow cold corner")
    parser.add_argument("--corner", default="ss", help="model header under build/corners")
    parser.add_argument("--chain", default=os.path.join(root, "build", "spice", "dickson.spice"),
                        help="netlist of the dickson cell, schematic or extracted")
    options = parser.parse_args()
    folder = os.path.join(root, "build", "review", "sizing_" + options.corner)
    _, extracted = prepare(root, folder, options.corner, os.path.abspath(options.chain))

    # measure the chain and the node capacitance
    cs_deck = os.path.join(root, "benches", "design", "sizing_cs.sp")
    cap = parse_figures(run_deck(folder, cs_deck), ["c_pf", "cs_ff"])
    chain = parse_figures(run_deck(folder, os.path.join(root, "benches", "design", "sizing_ss.sp")),
                          ["f_hz", "iout_ua", "vin_v", "vphi_v", "vt_v", "nonoverlap_ns", "conduction", "rise_ns"])

    # measure Cs again on the extraction alone, to show what the sidewall adds
    bare = None
    if extracted:
        bare_deck = os.path.join(folder, "sizing_cs_bare.sp")
        with open(cs_deck) as source:
            text = source.read()
        if ".include cells.spice" not in text:
            raise ValueError("%s does not include cells.spice" % cs_deck)
        with open(bare_deck, "w") as out:
            out.write(text.replace(".include cells.spice", ".include cells_bare.spice"))
        bare = parse_figures(run_deck(folder, bare_deck), ["c_pf", "cs_ff"])

    c = cap["c_pf"] * 1e-12
    cs = cap["cs_ff"] * 1e-15
    target = REQUIRED_UA * 1e-6 * (1 + MARGIN)
    args = dict(vphi=chain["vphi_v"], c=c, cs=cs, vt=chain["vt_v"], f=chain["f_hz"])

    # size from the output equation
    n = stages_needed(chain["vin_v"], VOUT_CHECK, target, **args)
    formula_ua = output_current(chain["vin_v"], VOUT_CHECK, n, **args) * 1e6

    print("vin_v = %.4f" % chain["vin_v"])
    print("vt_v = %.4f" % chain["vt_v"])
    print("cs_ff = %.1f" % cap["cs_ff"])
    if bare is not None:
        print("cs_without_sidewall_ff = %.1f" % bare["cs_ff"])
        print("cs_sidewall_gain_ff = %.1f" % (cap["cs_ff"] - bare["cs_ff"]))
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
    built_ua = output_current(chain["vin_v"], VOUT_CHECK, built, **args) * 1e6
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
