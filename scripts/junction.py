#!/usr/bin/env python3
"""Deep n-well sidewall of the extracted Dickson chain"""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
JUNCTION = ROOT / "build" / "spice" / "dickson_junction.spice"
DIODE = "sky130_fd_pr__model__parasitic__diode_ps2dn"

# Magic extracts the island's area term as a capacitor to vss, but not the sidewall,
# so the kit's diode goes beside each island with the drawn area and perimeter. With a
# token area in its place the kit's model takes its high-injection knee from that area,
# and a stage node dipping below the substrate at a cold start (ss, 1.00 V) stalled
# ngspice's step control. With the drawn area the area term is counted twice, by Magic
# (10.4 fF an island) and by the kit's model (4.4 fF at ss, 0 C, 1.28 V), which over-counts
# a stage node's capacitance by about 4 %, on the side that lowers the pump's current.
RSHUNT = 1e12


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def chain_body(text, cell="dickson"):
    """Ports and element lines of a subcircuit, or None if the text has none."""
    ports, body = None, []
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell:
                ports = [field.lower() for field in fields[2:] if "=" not in field]
            continue
        if keyword == ".ends":
            return ports, body
        body.append(line)
    if ports is not None:
        raise ValueError(f".subckt {cell} has no .ends")
    return None


def islands(schematic):
    """Deep n-well islands of the schematic chain: (instance, substrate net, well net,
    area in um2, perimeter in um)."""
    found = chain_body(pathlib.Path(schematic).read_text())
    if found is None:
        raise ValueError(f"no .subckt dickson in {schematic}")
    ports, body = found
    result = []
    for line in body:
        fields = line.lower().split()
        if len(fields) < 4 or fields[3] != DIODE:
            continue
        values = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
        if "perim" not in values or "area" not in values:
            raise ValueError(f"{fields[0]} in {schematic} has no area or perimeter")
        result.append((fields[0], fields[1], fields[2], float(values["area"]),
                       float(values["perim"])))
    if not result:
        raise ValueError(f"no deep n-well diode in the dickson of {schematic}")
    return ports, result


def junction_subckt(schematic):
    """The chain's islands as the kit's diodes of the drawn area and perimeter, on the same
    ports as the chain."""
    ports, wells = islands(schematic)
    lines = [f"* each deep n-well island of {pathlib.Path(schematic).name}, drawn area and perimeter",
             f".subckt dickson_junction {' '.join(ports)}"]
    for name, substrate, well, area, perimeter in wells:
        lines.append(f"{name} {substrate} {well} {DIODE} area={area:g} perim={perimeter:g}")
    lines.append(".ends dickson_junction")
    # Shunt every node with 1e12 ohm (1 pA at 1 V), which steadies the step control of the
    # whole-circuit runs that carry these diodes
    lines.append(f".option rshunt={RSHUNT:g}")
    return "\n".join(lines) + "\n"


def chain_kind(text):
    """'schematic' if the chain holds its diodes, 'extracted' if it holds Magic's capacitors,
    None if the text has no chain."""
    found = chain_body(text)
    if found is None:
        return None
    _, body = found
    words = [line.lower().split() for line in body]
    if any(len(fields) > 3 and fields[3] == DIODE for fields in words):
        return "schematic"
    if any(fields[-1] == "dickson_junction" for fields in words):
        return "junction"
    if any(fields[0].startswith("c") for fields in words):
        return "extracted"
    raise ValueError("the dickson chain has neither its deep n-well diodes nor extracted capacitance")


def beside_chain(netlist, folder, junction=None):
    """Netlist to include in a deck: an extracted chain gets its sidewall inside its own
    subcircuit, written next to the deck; a schematic chain or no chain is left as it is."""
    netlist = pathlib.Path(netlist)
    text = netlist.read_text()
    if chain_kind(text) != "extracted":
        return netlist
    junction = pathlib.Path(junction or JUNCTION)
    if not junction.exists():
        raise ValueError(f"{junction} is missing; run make netlists")
    ports = chain_body(text)[0]
    junction_ports = chain_body(junction.read_text(), "dickson_junction")
    if junction_ports is None or junction_ports[0] != ports:
        raise ValueError(f"the ports of dickson_junction in {junction} differ from the chain's")

    # Insert one instance before the chain's .ends
    instance = f"xjunction {' '.join(ports)} dickson_junction"
    pattern = re.compile(r"(^\.subckt\s+dickson\b.*?)(^\.ends\b)", re.M | re.S | re.I)
    joined, count = pattern.subn(lambda match: match.group(1) + instance + "\n" + match.group(2),
                                 text, count=1)
    if count != 1:
        raise ValueError(f"no .ends of dickson in {netlist}")
    out = pathlib.Path(folder) / f"{netlist.stem}_junction.spice"
    out.write_text(joined + "\n" + junction.read_text())
    return out


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: junction.py SCHEMATIC OUT")
    text = junction_subckt(sys.argv[1])
    pathlib.Path(sys.argv[2]).write_text(text)
    print(f"junction: {text.count(DIODE)} islands written to {sys.argv[2]}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        raise SystemExit(f"junction: {error}")
