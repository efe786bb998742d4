"""Code choice of the trim procedure"""

from tester import target_count
from trim_procedure import FINE_WINDOW, straddling


def test_ten_megahertz_counts():
    assert target_count(10e6) == 50
    assert target_count(10e6, FINE_WINDOW) == 400
    assert target_count(5e6) == 25


def test_the_codes_either_side_of_the_target_are_read_again():
    counts = {0: 41, 1: 44, 2: 49, 3: 51, 4: 55, 5: 59, 6: 62, 7: 65}
    assert straddling(counts, 50) == (2, 3)


def test_a_count_on_the_target_counts_as_above():
    counts = {3: 45, 4: 47, 5: 50, 6: 52}
    assert straddling(counts, 50) == (4, 5)


def test_no_pair_when_every_code_is_on_one_side():
    assert straddling({0: 52, 1: 55, 2: 58}, 50) is None
    assert straddling({0: 41, 1: 44}, 50) is None
