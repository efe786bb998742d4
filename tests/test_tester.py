"""Counter readings: gate times, edge counts and the co-simulation"""

import pathlib
import subprocess
import sys

import numpy as np
import pytest

from measure import MeasureError
from tester import edges_between, gate_window, read_code

CASES = pathlib.Path(__file__).parent / "cases"
SCRIPTS = pathlib.Path(__file__).resolve().parents[1] / "scripts"


def square(frequency_hz, duration, delay=0.0, high=1.8, steps_per_period=200):
    t = np.linspace(0.0, duration, int(duration * frequency_hz * steps_per_period) + 1)
    phase = ((t - delay) * frequency_hz) % 1.0
    v = np.where((phase < 0.5) & (t >= delay), high, 0.0)
    return t, v


def test_ten_megahertz_gives_fifty_edges_in_five_microseconds():
    t, v = square(10e6, 8e-6, delay=13e-9)
    assert edges_between(t, v, 0.9, 1e-6, 6e-6) == 50


def test_five_megahertz_gives_half_as_many():
    t, v = square(5e6, 8e-6, delay=13e-9)
    assert edges_between(t, v, 0.9, 1e-6, 6e-6) == 25


def test_only_rising_edges_count():
    t = np.array([0.0, 1.0, 1.01, 2.0, 2.01, 3.0])
    v = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    assert edges_between(t, v, 0.9, 0.5, 1.5) == 1
    assert edges_between(t, v, 0.9, 1.5, 2.5) == 0


def test_gate_opens_on_the_tclk_edge_after_start_and_closes_a_window_later():
    t, tclk = square(2e6, 10e-6, delay=250e-9)
    start = np.where(t >= 1.1e-6, 1.8, 0.0)
    opened, closed = gate_window(t, tclk, start, 0.9, 10)
    print(f"gate {opened * 1e6:.4f} to {closed * 1e6:.4f} us")
    assert opened == pytest.approx(1.25e-6, abs=2e-9)
    assert closed - opened == pytest.approx(5e-6, abs=2e-9)


def test_a_start_that_never_rises_fails():
    t, tclk = square(2e6, 10e-6)
    with pytest.raises(MeasureError):
        gate_window(t, tclk, np.zeros_like(t), 0.9, 10)


def test_too_short_a_record_fails():
    t, tclk = square(2e6, 4e-6)
    start = np.where(t >= 1.1e-6, 1.8, 0.0)
    with pytest.raises(MeasureError):
        gate_window(t, tclk, start, 0.9, 10)


def test_a_garbled_signal_fails():
    t, v = square(10e6, 2e-6)
    v[100] = np.nan
    with pytest.raises(MeasureError):
        edges_between(t, v, 0.9, 0.1e-6, 1.9e-6)
    with pytest.raises(MeasureError):
        edges_between(t, v[:-1], 0.9, 0.1e-6, 1.9e-6)


def test_a_reversed_or_outside_span_fails():
    t, v = square(10e6, 2e-6)
    with pytest.raises(MeasureError):
        edges_between(t, v, 0.9, 1.5e-6, 0.5e-6)
    with pytest.raises(MeasureError):
        edges_between(t, v, 0.9, 0.5e-6, 3e-6)


def test_code_bits_are_read_lsb_first_and_an_unknown_bit_fails():
    t = np.array([0.0, 1.0])
    probes = [np.array([level, level]) for level in (1, 0, 1, 0, 0, 1)]
    assert read_code(t, probes, 0.5) == 37
    probes[3] = np.array([0.5, 0.5])
    with pytest.raises(MeasureError):
        read_code(t, probes, 0.5)


# Icarus runs once in a process, so each co-simulation gets its own
RUN = """
import pathlib, sys
sys.path.insert(0, {scripts!r})
from bench import Corner
from measure import MeasureError
from ngspice import SimulationError
from tester import compile_counter, counter_lines, readings, run_counter, schedule

def run(corner):
    vvp = compile_counter(corner.dir)
    if {trap!r} == "extension":
        vvp = vvp.with_suffix("")
    slots = schedule([("first", 0.0, 0), ("second", 1.7, 0)])
    lines, end = counter_lines(corner, slots, 0.8, vvp, ftrim_code=0)
    if {trap!r} == "ports":
        lines = [line.replace(" dclk_out] [", "] [") for line in lines]
    session = corner.session("cosim")
    run_counter(corner, session, "counter", lines, end)
    for result in readings(session, corner, slots):
        print("reading", result["code"], result["edges"], flush=True)

folder = pathlib.Path({folder!r})
try:
    run(Corner.at(folder, {header!r}, {cells!r}, "tt", 0.8, 27, vddio=1.8))
except (SimulationError, MeasureError) as error:
    print(f"bench failed: {{error}}", file=sys.stderr)
    sys.exit(1)
"""


def cosim(tmp_path, trap):
    script = RUN.format(scripts=str(SCRIPTS), trap=trap, folder=str(tmp_path),
                        header=str(CASES / "empty_header.spice"),
                        cells=str(CASES / "counter_cells.spice"))
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True,
                            timeout=300)
    print(result.stdout[-2000:], result.stderr[-2000:])
    return result


def test_counter_reads_an_ideal_ten_megahertz_clock(tmp_path):
    result = cosim(tmp_path, "none")
    assert result.returncode == 0
    readings = [line.split()[1:] for line in result.stdout.splitlines()
                if line.startswith("reading")]
    assert len(readings) == 2
    for code, edges in readings:
        assert int(edges) == 50
        assert abs(int(code) - int(edges)) <= 1


def test_a_vvp_named_without_its_extension_fails(tmp_path):
    result = cosim(tmp_path, "extension")
    assert result.returncode != 0
    assert "co-simulation: no Icarus image" in result.stderr


def test_a_wrong_port_count_fails(tmp_path):
    result = cosim(tmp_path, "ports")
    assert result.returncode != 0
    assert "mismatched" in result.stderr.lower()
