"""Netlist reading and trim straps of the benches"""

import pathlib

import pytest

from bench import pump_stages, strap_lines, subckt_ports
from measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"


def test_ports_follow_continuation_lines():
    ports = subckt_ports(CASES / "pump_ports.spice", "dickson")
    assert ports == ["vin", "ph1", "ph2", "vout", "vss", "n1", "n2", "n3", "n4"]


def test_ports_of_the_named_cell_only():
    ports = subckt_ports(CASES / "pump_ports.spice", "ring_osc")
    assert ports[-1] == "clk_int" and len(ports) == 8


def test_pump_stage_count():
    assert pump_stages(CASES / "pump_ports.spice") == 4


def test_pump_with_a_gap_in_its_nodes_fails():
    with pytest.raises(MeasureError):
        pump_stages(CASES / "pump_ports_gap.spice")


def test_missing_cell_fails():
    with pytest.raises(MeasureError):
        subckt_ports(CASES / "pump_ports.spice", "pg_detector")


def test_straps_start_at_code_zero():
    lines = strap_lines("ftrim", 3, "vin")
    assert len(lines) == 6
    assert lines[0].startswith("rftrim2_hi vin ftrim2 1e+12")
    assert lines[1] == "rftrim2_lo ftrim2 0 1"
