"""Tests of the pump sizing arithmetic"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import sizing  # noqa: E402


def test_output_voltage_known_case():
    # 10 stages, C = 4 pF, Cs = 1 pF, so the coupled swing is 0.8 V and the gain 0.4 V
    v = sizing.output_voltage(vin=0.7, n=10, vphi=1.0, c=4e-12, cs=1e-12, vt=0.4, iout=1e-6, f=1e6)
    assert v == pytest.approx(0.7 + 4.0 - 0.4 - 2.0, abs=1e-9)


def test_current_inverts_voltage():
    i = sizing.output_current(vin=0.7, vout=2.3, n=10, vphi=1.0, c=4e-12, cs=1e-12, vt=0.4, f=1e6)
    assert i == pytest.approx(1e-6, rel=1e-9)


def test_stages_needed_known_case():
    # gain 0.4 V and f(C+Cs) = 5 uA/V give 5 uA (0.4 - 1.7/n), so 1 uA needs n >= 8.5
    n = sizing.stages_needed(vin=0.7, vout=2.0, iout=1e-6, vphi=1.0, c=4e-12, cs=1e-12, vt=0.4, f=1e6)
    assert n == 10
    assert sizing.output_current(0.7, 2.0, n - 2, 1.0, 4e-12, 1e-12, 0.4, 1e6) < 1e-6


def test_stages_needed_impossible():
    with pytest.raises(ValueError):
        sizing.stages_needed(vin=0.7, vout=1.85, iout=2e-6, vphi=0.7, c=3.5e-12, cs=0.1e-12, vt=0.7, f=6e6)


def test_parse_figures():
    text = "noise\nvt_v = 0.535053\ncs_ff = 73.1\n"
    assert sizing.parse_figures(text, ["vt_v", "cs_ff"]) == {"vt_v": 0.535053, "cs_ff": 73.1}


def test_parse_figures_missing():
    with pytest.raises(ValueError):
        sizing.parse_figures("vt_v = 0.5\n", ["vt_v", "cs_ff"])


def test_parse_figures_garbled():
    with pytest.raises(ValueError):
        sizing.parse_figures("vt_v = \ncs_ff = 7x3\n", ["cs_ff"])


def test_wire_lines_extracted_keeps_only_the_route():
    lines = sizing.wire_lines(True)
    assert lines == ["Cw_ph1 ph1 0 55f", "Cw_ph2 ph2 0 55f"]


def test_wire_lines_schematic_estimates_every_node():
    lines = sizing.wire_lines(False, stages=3)
    assert lines[:2] == ["Cw_ph1 ph1 0 362f", "Cw_ph2 ph2 0 362f"]
    assert lines[2:] == ["Cw_n1 n1 0 4f", "Cw_n2 n2 0 4f", "Cw_n3 n3 0 4f"]
