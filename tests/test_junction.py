"""Deep n-well junction of the chain in the decks that the benches run"""

import pathlib
import shutil

import pytest

import circuit
import junction
from bench import Corner
from measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
WELLS = ["vin"] + [f"n{k}" for k in range(1, 25)]
FULL_AREA = 86.372
PERIMETER = 41.84
CHAIN = "xpump vin ph1 ph2 vout 0 " + " ".join(WELLS[1:]) + " dickson"


def read(path, replace):
    """Logical lines of a deck with its includes inlined."""
    lines = []
    for line in junction.logical_lines(pathlib.Path(path).read_text()):
        fields = line.split()
        if fields[0].lower() == ".include":
            name = fields[1].strip("'\"")
            target = replace.get(name, name)
            target = pathlib.Path(target) if pathlib.Path(target).is_absolute() else ROOT / target
            if not target.exists():
                raise FileNotFoundError(f"{path} includes {target}, which is missing")
            lines += read(target, replace)
        else:
            lines.append(line)
    return lines


def reach(deck, replace=None):
    """Deep n-well diodes (net, area, perimeter) and capacitors to ground that a deck reaches,
    nets named from the top level."""
    subckts, top, body = {}, [], None
    for line in read(deck, replace or {}):
        fields = line.lower().split()
        if fields[0] == ".subckt":
            body = []
            subckts[fields[1]] = ([f for f in fields[2:] if "=" not in f], body)
        elif fields[0] == ".ends":
            body = None
        elif body is not None:
            body.append(fields)
        else:
            top.append(fields)

    diodes, grounded = [], []

    def walk(lines, net, path):
        for fields in lines:
            if fields[0].startswith("c") and len(fields) >= 4:
                ends = [net(fields[1]), net(fields[2])]
                if "0" in ends:
                    grounded.append(ends[1 - ends.index("0")])
            if not fields[0].startswith("x"):
                continue
            names = [f for f in fields[1:] if "=" not in f]
            values = dict(f.split("=", 1) for f in fields[1:] if "=" in f)
            model, nodes = names[-1], names[:-1]
            if model == junction.DIODE:
                assert net(nodes[0]) == "0", f"{fields[0]} has its anode on {net(nodes[0])}"
                diodes.append((net(nodes[1]), float(values["area"]), float(values["perim"])))
            elif model in subckts:
                ports, inner = subckts[model]
                mapping = dict(zip(ports, [net(node) for node in nodes]))
                prefix = f"{path}{fields[0]}."
                walk(inner, lambda node, m=mapping, p=prefix: m.get(node, p + node), prefix)

    walk(top, lambda node: node, "")
    return diodes, grounded


def junction_faults(deck, wells, extracted, replace=None):
    """What is wrong with the junction of each island in a deck; empty when each is there once."""
    diodes, grounded = reach(deck, replace)
    faults = []
    for well in wells:
        found = [d for d in diodes if d[0] == well]
        if len(found) != 1:
            faults.append(f"{well}: {len(found)} diodes")
            continue
        _, area, perimeter = found[0]
        if perimeter != pytest.approx(PERIMETER):
            faults.append(f"{well}: perimeter {perimeter}")
        if area != pytest.approx(FULL_AREA):
            faults.append(f"{well}: diode of area {area}")
        if extracted and well not in grounded:
            faults.append(f"{well}: no extracted capacitance to ground")
        # vin carries the top level's wire load, so only the stage nodes tell
        if not extracted and well in grounded and well != "vin":
            faults.append(f"{well}: extracted capacitance beside the schematic diode")
    strays = sorted({d[0] for d in diodes} - set(wells))
    if strays:
        faults.append(f"diodes on {', '.join(strays)}")
    return faults


@pytest.fixture
def sidewall(tmp_path, monkeypatch):
    """The junction file of the test chain, in place of the build's."""
    path = tmp_path / "dickson_junction.spice"
    path.write_text(junction.junction_subckt(CASES / "chain_schematic.spice"))
    monkeypatch.setattr(junction, "JUNCTION", path)
    return path


def corner_on(tmp_path, netlist):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    copy = folder / "cells.spice"
    shutil.copyfile(CASES / netlist, copy)
    return Corner.at(folder, CASES / "empty_header.spice", copy, "tt", 0.70, 27)


def test_junction_file_has_every_island_once():
    print("junction: islands of the test chain", flush=True)
    ports, wells = junction.islands(CASES / "chain_schematic.spice")
    assert ports[:5] == ["vin", "ph1", "ph2", "vout", "vss"]
    assert [well for _, _, well, _, _ in wells] == WELLS
    assert all(substrate == "vss" and area == pytest.approx(FULL_AREA) and perimeter == PERIMETER
               for _, substrate, _, area, perimeter in wells)
    text = junction.junction_subckt(CASES / "chain_schematic.spice")
    assert text.count(f"area={FULL_AREA:g} ") == len(WELLS)


@pytest.mark.parametrize("netlist, extracted", [("chain_extracted.spice", True),
                                                ("chain_schematic.spice", False)])
def test_whole_circuit_deck(tmp_path, sidewall, netlist, extracted):
    print(f"junction: whole-circuit deck on {netlist}", flush=True)
    corner = corner_on(tmp_path, netlist)
    deck = circuit.deck(corner, "startup", "dc 0.7")
    wells = ["vin"] + [f"xcs.{well}" for well in WELLS[1:]]
    assert junction_faults(deck, wells, extracted) == []


@pytest.mark.parametrize("netlist, extracted", [("chain_extracted.spice", True),
                                                ("chain_schematic.spice", False)])
def test_block_deck(tmp_path, sidewall, netlist, extracted):
    print(f"junction: chain block deck on {netlist}", flush=True)
    corner = corner_on(tmp_path, netlist)
    deck = corner.deck("chain_ac", [CHAIN])
    assert junction_faults(deck, WELLS, extracted) == []

    # A second deck in the same folder must not add the sidewall twice
    again = corner.deck("chain_run", [CHAIN])
    assert junction_faults(again, WELLS, extracted) == []


def pump_deck(tmp_path, netlist, sidewall):
    """benches/pump.sp as the sign-off runs it: the chain's netlist ahead of the deck."""
    deck = tmp_path / "pump.sp"
    text = (ROOT / "benches" / "pump.sp").read_text().split("\n", 1)
    deck.write_text(f"{text[0]}\n.include {CASES / netlist}\n{text[1]}")
    replace = {"build/spice/dickson_junction.spice": str(sidewall),
               "build/spice/clock_driver.spice": str(CASES / "empty_header.spice")}
    return deck, replace


def test_pump_deck_on_the_extraction(tmp_path, sidewall):
    print("junction: pump deck on the extracted chain", flush=True)
    deck, replace = pump_deck(tmp_path, "chain_extracted.spice", sidewall)
    assert junction_faults(deck, WELLS, True, replace) == []


def test_double_count_is_seen(tmp_path, sidewall):
    print("junction: pump deck on a chain that has its own diodes", flush=True)
    deck, replace = pump_deck(tmp_path, "chain_schematic.spice", sidewall)
    faults = junction_faults(deck, WELLS, False, replace)
    assert len(faults) == len(WELLS)
    assert faults[0] == "vin: 2 diodes"


def test_missing_extraction_capacitance_is_seen(tmp_path, sidewall):
    print("junction: extracted chain checked as a schematic one", flush=True)
    corner = corner_on(tmp_path, "chain_extracted.spice")
    deck = corner.deck("chain_ac", [CHAIN])
    faults = junction_faults(deck, WELLS, False)
    assert faults[0] == f"{WELLS[1]}: extracted capacitance beside the schematic diode"


def test_chain_without_junction_fails(tmp_path, sidewall):
    print("junction: LVS netlist, with neither diodes nor extraction", flush=True)
    corner = corner_on(tmp_path, "chain_lvs.spice")
    with pytest.raises(MeasureError, match="neither"):
        corner.deck("chain_ac", [CHAIN])


def test_missing_junction_file_fails(tmp_path, monkeypatch):
    print("junction: extracted chain with no junction file", flush=True)
    monkeypatch.setattr(junction, "JUNCTION", tmp_path / "nowhere.spice")
    corner = corner_on(tmp_path, "chain_extracted.spice")
    with pytest.raises(MeasureError, match="missing"):
        corner.deck("chain_ac", [CHAIN])


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        junction.islands(tmp_path / "nowhere.spice")


def test_schematic_without_islands_fails():
    with pytest.raises(ValueError, match="no deep n-well diode"):
        junction.islands(CASES / "chain_lvs.spice")


def test_no_chain_is_left_alone(tmp_path, sidewall):
    corner = corner_on(tmp_path, "pg_ideal.spice")
    deck = corner.deck("pg", ["vdd vdd 0 1"])
    assert f".include {corner.netlist}" in deck.read_text()
