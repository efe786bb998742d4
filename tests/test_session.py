"""Ring frequency read from a running ngspice session"""

import pathlib

import pytest

from bench import Corner, osc_frequency, pg_deck, pg_search
from measure import MeasureError
from ngspice import Session

CASES = pathlib.Path(__file__).parent / "cases"


def test_frequency_of_a_known_clock(tmp_path):
    session = Session(tmp_path / "clock.log")
    session.load(CASES / "clock_10mhz.sp")
    value = osc_frequency(session, 0.8)
    print(f"measured {value / 1e6:.4f} MHz")
    assert value == pytest.approx(10e6, rel=1e-3)


def test_a_still_clock_fails(tmp_path):
    session = Session(tmp_path / "still.log")
    session.load(CASES / "clock_still.sp")
    with pytest.raises(MeasureError):
        osc_frequency(session, 0.8)


def search(tmp_path, case):
    corner = Corner.at(tmp_path, CASES / "empty_header.spice", CASES / case, "tt", 0.8, 27)
    session = Session(tmp_path / "pg.log")
    deck, top_time, end_time = pg_deck(corner)
    session.load(deck)
    code, found = pg_search(session, top_time, end_time)
    print(f"code {code}, slow thresholds {found}")
    return code, found


def test_pg_search_finds_the_nearest_code(tmp_path):
    code, found = search(tmp_path, "pg_ideal.spice")
    assert code == 8
    assert {7, 8} <= set(found)
    assert len(found) <= 3
    assert found[8] == pytest.approx(1.71, abs=3e-3)


def test_pg_search_sees_through_the_fast_ramp_lag(tmp_path):
    # A 2 us lag reads 100 mV late on the fast ramp and 10 mV late on the slow one
    code, found = search(tmp_path, "pg_lagging.spice")
    assert code == 7
    assert found[7] == pytest.approx(1.695, abs=4e-3)
    assert {7, 8} <= set(found)
    assert len(found) <= 4
