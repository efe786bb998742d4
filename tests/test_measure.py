"""Measurement helpers"""

import numpy as np
import pytest

from measure import (MeasureError, average, bits, crossings, first_full_cycle, frequency,
                     nearest_code, rises_above, settled_frequency, stall_start, value_at)


def square(frequency_hz, duration, rise=1e-9, high=0.8, steps_per_period=400):
    t = np.linspace(0.0, duration, int(duration * frequency_hz * steps_per_period) + 1)
    phase = (t * frequency_hz) % 1.0
    v = np.where(phase < 0.5, high, 0.0)
    return t, v


def test_crossings_rising_and_falling_of_a_ramp():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(t, v, 0.25, 1) == pytest.approx([0.25, 2.25])
    assert crossings(t, v, 0.25, -1) == pytest.approx([1.75])


def test_crossings_against_a_moving_level():
    t = np.array([0.0, 1.0])
    v = np.array([0.0, 2.0])
    level = np.array([1.0, 0.0])
    assert crossings(t, v, level, 1) == pytest.approx([1.0 / 3.0])


def test_frequency_of_a_known_square_wave():
    t, v = square(10e6, 2e-6)
    assert frequency(t, v, 0.4, 10) == pytest.approx(10e6, rel=1e-3)


def test_frequency_tells_five_from_ten_megahertz():
    t, v = square(5e6, 4e-6)
    assert frequency(t, v, 0.4, 10) == pytest.approx(5e6, rel=1e-3)


def test_frequency_needs_enough_edges():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasureError):
        frequency(t, np.zeros_like(t), 0.4, 3)


def test_first_full_cycle_ignores_runt_pulses():
    t = np.array([0, 1, 2, 3, 4, 5, 6, 7], dtype=float)
    v = np.array([0, 0.5, 0, 0, 1.0, 1.0, 0, 0])
    # the runt at t = 1 never reaches 0.9, so the cycle ends on the second fall
    assert first_full_cycle(t, v, 0.9, 0.1) == pytest.approx(5.9)


def test_first_full_cycle_respects_the_start_time():
    t = np.array([0, 1, 2, 3, 4, 5], dtype=float)
    v = np.array([0, 1, 0, 1, 0, 0])
    assert first_full_cycle(t, v, 0.5, 0.5, after=2.0) == pytest.approx(3.5)


def test_first_full_cycle_fails_without_a_cycle():
    t = np.array([0, 1, 2], dtype=float)
    with pytest.raises(MeasureError):
        first_full_cycle(t, np.array([0, 0.5, 1.0]), 0.9, 0.1)


def test_value_at_interpolates_and_refuses_outside():
    t = np.array([0.0, 2.0])
    v = np.array([1.0, 3.0])
    assert value_at(t, v, 1.0) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        value_at(t, v, 3.0)


def test_average_of_a_square_wave_over_whole_cycles():
    t, v = square(1e6, 5e-6, high=1.0)
    assert average(t, v, 1e-6, 4e-6) == pytest.approx(0.5, rel=1e-2)


def test_average_on_uneven_steps():
    t = np.array([0.0, 0.1, 1.0, 3.0])
    v = np.array([0.0, 0.2, 2.0, 6.0])
    # v = 2 t, so the mean over 0 to 3 is 3
    assert average(t, v, 0.0, 3.0) == pytest.approx(3.0)
    assert average(t, v, 1.0, 3.0) == pytest.approx(4.0)


def test_average_refuses_an_empty_interval():
    t = np.array([0.0, 1.0])
    with pytest.raises(MeasureError):
        average(t, t, 0.5, 0.5)


def test_nearest_code_in_both_orders():
    rising = {0: 1.60, 1: 1.66, 2: 1.71, 3: 1.76}
    falling = {0: 1.76, 1: 1.71, 2: 1.66, 3: 1.60}
    assert nearest_code(rising, 1.70) == 2
    assert nearest_code(falling, 1.70) == 1


def test_nearest_code_tie_goes_low():
    assert nearest_code({3: 9.0, 4: 11.0}, 10.0) == 3
    assert nearest_code({4: 11.0, 3: 9.0}, 10.0) == 3


def test_nearest_code_refuses_missing_values():
    with pytest.raises(MeasureError):
        nearest_code({}, 1.7)
    with pytest.raises(MeasureError):
        nearest_code({0: 1.6, 1: float("nan")}, 1.7)


def test_garbled_signals_fail():
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0], 0.5, 1)
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0, float("nan")], 0.5, 1)
    with pytest.raises(MeasureError):
        crossings([1.0, 0.0], [0.0, 1.0], 0.5, 1)
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, 0)


def test_bits_most_significant_first():
    assert bits(6, 3) == [1, 1, 0]
    assert bits(1, 4) == [0, 0, 0, 1]
    with pytest.raises(MeasureError):
        bits(8, 3)


# Power-good edges that count

def _pg_record():
    t = np.linspace(0, 10e-6, 10001)
    vout = np.minimum(t / 10e-6 * 2.0, 2.0)
    pg = np.zeros_like(t)
    pg[(t > 2e-6) & (t < 3e-6)] = vout[(t > 2e-6) & (t < 3e-6)]
    pg[t > 8e-6] = vout[t > 8e-6]
    return t, pg, vout


def test_rises_above_skips_an_early_edge():
    t, pg, vout = _pg_record()
    edges = rises_above(t, pg, vout / 2, vout, 0.0, 1.5)
    print(f"edges at {edges}")
    assert len(edges) == 1
    assert edges[0] == pytest.approx(8e-6, abs=2e-9)


def test_rises_above_keeps_both_edges_with_a_low_minimum():
    t, pg, vout = _pg_record()
    edges = rises_above(t, pg, vout / 2, vout, 0.0, 0.3)
    assert [round(edge * 1e6, 2) for edge in edges] == [2.0, 8.0]


def test_rises_above_honours_the_start_time():
    t, pg, vout = _pg_record()
    assert rises_above(t, pg, vout / 2, vout, 9e-6, 0.0) == []


def test_rises_above_rejects_unequal_records():
    t, pg, vout = _pg_record()
    with pytest.raises(MeasureError):
        rises_above(t, pg, vout / 2, vout[:-1], 0.0, 1.5)


def test_rises_above_a_level_that_a_blip_never_reaches():
    # A 120 mV blip at vout near 0.15 V passes half of vout, not half of a 0.7 V input
    t, pg, vout = _pg_record()
    blip = np.where((t > 0.5e-6) & (t < 1e-6), 0.12, np.where(t < 3e-6, 0.0, pg))
    with_vout = rises_above(t, blip, vout / 2, vout, 0.0, 0.0)
    with_input = rises_above(t, blip, np.maximum(vout, 0.7) / 2, vout, 0.0, 0.0)
    assert [round(edge * 1e6, 1) for edge in with_vout] == [0.5, 8.0]
    assert [round(edge * 1e6, 1) for edge in with_input] == [8.0]


# Frequency of a ring whose bias is still settling

def chirp(start_hz, end_hz, duration, steps=200000):
    t = np.linspace(0.0, duration, steps)
    rate = start_hz + (end_hz - start_hz) * t / duration
    phase = np.cumsum(rate) * (t[1] - t[0])
    return t, np.where(phase % 1.0 < 0.5, 0.8, 0.0)


def test_settled_frequency_of_a_steady_clock():
    t, v = square(10e6, 3e-6)
    assert settled_frequency(t, v, 0.4, 8, 0.005) == pytest.approx(10e6, rel=1e-3)


def test_settled_frequency_waits_for_a_falling_frequency():
    # 15 MHz falling to 11 MHz: the last periods still differ by a few percent
    t, v = chirp(15e6, 11e6, 3e-6)
    assert settled_frequency(t, v, 0.4, 8, 0.005) is None
    assert settled_frequency(t, v, 0.4, 8, 0.2) == pytest.approx(11.3e6, rel=0.03)


def test_settled_frequency_needs_two_windows():
    t, v = square(10e6, 1.2e-6)
    assert settled_frequency(t, v, 0.4, 8, 0.005) is None


def test_settled_frequency_rejects_unequal_records():
    t, v = square(10e6, 3e-6)
    with pytest.raises(MeasureError):
        settled_frequency(t, v[:-1], 0.4, 8, 0.005)


def climb_then_flat(duration=3.0):
    """vout rising at 1 V/s until 1 s, then flat, with clock edges every 10 ms."""
    t = np.linspace(0.0, duration, 3001)
    return t, np.minimum(t, 1.0), np.arange(0.01, duration + 1e-9, 0.01)


def test_stall_start_after_vout_stops():
    t, v, edges = climb_then_flat()
    assert stall_start(t, v, edges, 50, 1e-3) == pytest.approx(2.5)
    assert stall_start(t, v, edges, 100, 1e-3) == pytest.approx(2.0)


def test_stall_start_none_while_vout_rises():
    t, v, edges = climb_then_flat()
    assert stall_start(t, v, edges, 250, 1e-3) is None
    assert stall_start(t, t, edges, 50, 1e-3) is None


def test_stall_start_ignores_ripple_below_an_old_peak():
    t, v, edges = climb_then_flat()
    v = v - 0.5 * (t > 2.2)
    assert stall_start(t, v, edges, 50, 1e-3) == pytest.approx(2.5)
    v = v + 0.7 * (t > 2.8)
    assert stall_start(t, v, edges, 50, 1e-3) is None


def test_stall_start_needs_enough_cycles():
    t, v, edges = climb_then_flat()
    assert stall_start(t, v, edges[:40], 50, 1e-3) is None


def test_stall_start_refuses_garbled_input():
    t, v, edges = climb_then_flat()
    with pytest.raises(MeasureError):
        stall_start(t, v, edges[::-1], 50, 1e-3)
    with pytest.raises(MeasureError):
        stall_start(t, v[:-1], edges, 50, 1e-3)
    with pytest.raises(MeasureError):
        stall_start(t, v, edges + 10.0, 50, 1e-3)
    with pytest.raises(MeasureError):
        stall_start(t, v, edges, 0, 1e-3)
