"""Tests of the model's block figures and output parsing"""

import math

import numpy as np
import pytest

from measure import MeasureError
from model_params import (current_table, diode_table, error_pct, parse_model_output,
                          parse_settled_output, phase_gaps, settled_swing, sustained_start,
                          threshold_and_delay, write_parameters)


def test_threshold_and_delay_rising():
    # 1.70 V and 150 ns: crossings at 1.70 + 20e3 * 150n and 1.70 + 200e3 * 150n
    threshold, delay = threshold_and_delay(1.703, 1.73, 20e3, 200e3)
    assert threshold == pytest.approx(1.70, abs=1e-9)
    assert delay == pytest.approx(150e-9, rel=1e-9)


def test_threshold_and_delay_falling():
    threshold, delay = threshold_and_delay(1.640 - 20e3 * 80e-9, 1.640 - 200e3 * 80e-9, -20e3, -200e3)
    assert threshold == pytest.approx(1.640, abs=1e-9)
    assert delay == pytest.approx(80e-9, rel=1e-9)


def test_threshold_leading_edge_fails():
    with pytest.raises(MeasureError):
        threshold_and_delay(1.73, 1.70, 20e3, 200e3)
    with pytest.raises(MeasureError):
        threshold_and_delay("n/a", 1.70, 20e3, 200e3)


def test_error_pct_both_orders():
    assert error_pct(11.0, 10.0) == pytest.approx(10.0)
    assert error_pct(9.0, 10.0) == pytest.approx(10.0)
    assert error_pct(20.0, 10.0) == pytest.approx(100.0)
    with pytest.raises(MeasureError):
        error_pct(10.0, 0.0)
    with pytest.raises(MeasureError):
        error_pct(float("nan"), 10.0)


def test_parse_model_output():
    text = "# model: pg rose with vout at 0.9 V\nmodel_t_pg_us = 11.25\nmodel_vout_at_pg_v = 1.71\n"
    figures = parse_model_output(text)
    assert figures["model_t_pg_us"] == 11.25
    assert figures["model_vout_at_pg_v"] == 1.71
    no_pg = parse_model_output("# model: no pg within 300 us\nmodel_vout_peak_v = 1.21\n")
    assert "model_t_pg_us" not in no_pg and no_pg["model_vout_peak_v"] == 1.21


def test_parse_model_output_garbled():
    with pytest.raises(MeasureError):
        parse_model_output("model_t_pg_us = fast\n")
    with pytest.raises(MeasureError):
        parse_model_output("nothing here\n")
    with pytest.raises(MeasureError):
        parse_model_output("model_t_pg_us = -3\n")


SETTLED_TEXT = ("model_vout_equation_v = 1.70\nmodel_settle_us = 140.0\n"
                "model_vt_settled_v = 0.2100\nmodel_vout_settled_v = 2.2500\n"
                "model_vout_equation_settled_v = 2.2700\n")


def test_parse_settled_output():
    figures = parse_settled_output(SETTLED_TEXT)
    assert figures["model_vt_settled_v"] == 0.21
    assert figures["model_vout_settled_v"] == 2.25
    assert figures["model_vout_equation_settled_v"] == 2.27
    assert "model_vout_equation_v" not in figures
    assert parse_settled_output("# model: vout still moving after 2000 us (1.2 V)\n") == {}


def test_parse_settled_output_garbled():
    with pytest.raises(MeasureError):
        parse_settled_output(SETTLED_TEXT.replace("0.2100", "low"))
    with pytest.raises(MeasureError):
        parse_settled_output(SETTLED_TEXT.replace("model_vout_settled_v = 2.2500\n", ""))
    with pytest.raises(MeasureError):
        parse_settled_output(SETTLED_TEXT.replace("0.2100", "2.5000"))


def test_diode_table_keeps_conducting_rows():
    drop = np.array([0.0, 0.1, 0.2, 0.3])
    current = np.array([0.0, 1e-9, 1e-7, 1e-5])
    assert diode_table(drop, current) == [(0.1, 1e-9), (0.2, 1e-7), (0.3, 1e-5)]


def test_diode_table_bad_sweeps():
    with pytest.raises(MeasureError):
        diode_table([0.1, 0.2, 0.3], [1e-9, 1e-7, 1e-8])
    with pytest.raises(MeasureError):
        diode_table([0.1, 0.2], [0.0, 0.0])
    with pytest.raises(MeasureError):
        diode_table([0.2, 0.1], [1e-9, 1e-7])


def test_current_table_median():
    vout = np.linspace(0, 2, 2001)
    current = 0.2e-6 * vout
    table = current_table(vout, current, [0.5, 1.5], 0.01)
    assert table[0] == (0.5, pytest.approx(0.1e-6, rel=1e-3))
    assert table[1] == (1.5, pytest.approx(0.3e-6, rel=1e-3))
    with pytest.raises(MeasureError):
        current_table(vout, current, [2.5], 0.01)


def test_phase_gaps():
    # ph1 high from 10 to 40 ns, ph2 from 50 to 90 ns, period 100 ns
    time = np.arange(0, 400e-9, 0.5e-9)
    phase = (time % 100e-9)
    ph1 = ((phase > 10e-9) & (phase < 40e-9)).astype(float)
    ph2 = ((phase > 50e-9) & (phase < 90e-9)).astype(float)
    gap = phase_gaps(time, ph1, ph2, 0.5, 0.0)
    assert gap == pytest.approx(20e-9, abs=1e-9)
    assert phase_gaps(time, ph2, ph1, 0.5, 0.0) == pytest.approx(20e-9, abs=1e-9)
    with pytest.raises(MeasureError):
        phase_gaps(time, ph1, np.zeros_like(time), 0.5, 0.0)


def test_write_parameters(tmp_path):
    path = tmp_path / "params.txt"
    write_parameters(path, {"vdd": 0.7, "stages": 22}, {"ring_hz": [(0.6, 5e6), (0.7, 7e6)]})
    assert path.read_text().split("\n") == ["vdd 0.7", "stages 22", "ring_hz 2", "0.6 5000000",
                                            "0.7 7000000", ""]
    with pytest.raises(MeasureError):
        write_parameters(path, {"vdd": math.inf}, {})
    with pytest.raises(MeasureError):
        write_parameters(path, {}, {"ring_hz": [(0.7, 7e6), (0.6, 5e6)]})


def test_settled_swing_ignores_overshoot():
    # 0 to 0.7 V square wave, 50 % duty at 10 MHz, with a 0.1 V spike after each rising edge
    time = np.arange(0, 1e-6, 0.1e-9)
    phase = np.where((time % 100e-9) < 50e-9, 0.7, 0.0)
    phase = phase + np.where((time % 100e-9) < 2e-9, 0.1, 0.0)
    assert settled_swing(time, phase, 0.35) == pytest.approx(0.7, abs=1e-6)
    assert settled_swing(time, -phase, -0.35) == pytest.approx(0.7, abs=1e-6)
    with pytest.raises(MeasureError):
        settled_swing(time, phase, 2.0)


def test_sustained_start_after_a_pause():
    # one edge during the ramp, a 1 us pause, then 100 ns periods
    edges = np.concatenate(([0.7e-6], 1.77e-6 + 100e-9 * np.arange(30)))
    assert sustained_start(edges, 100e-9, 20) == pytest.approx(1.77e-6)
    assert sustained_start(edges[:15], 100e-9, 20) is None
    steady = 1e-6 + 100e-9 * np.arange(30)
    assert sustained_start(steady, 100e-9, 20) == pytest.approx(1e-6)
    with pytest.raises(MeasureError):
        sustained_start(edges[::-1], 100e-9, 20)
