"""Bisection trim search on tables of figures"""

import random

import pytest

from measure import MeasureError, bisect_code, nearest_code


class Table:
    """Stand-in measurement that reads a table and counts its reads."""

    def __init__(self, figures):
        self.figures = figures
        self.reads = []

    def __call__(self, code):
        self.reads.append(code)
        return self.figures.get(code)


def linear(figures, target):
    measured = {code: value for code, value in figures.items() if value is not None}
    return nearest_code(measured, target)


def ring_table():
    # Ring at 27 C and 0.80 V, MHz against ftrim
    return {code: 8.0 + 0.75 * code for code in range(8)}


def threshold_table():
    # Detector at 27 C, V against pgtrim: 1.51 V + 25 mV a code
    return {code: 1.51 + 0.025 * code for code in range(16)}


def test_known_ring_code():
    table = Table(ring_table())
    code, values = bisect_code(table, range(8), 10.0)
    print(f"code {code}, reads {table.reads}")
    assert code == 3
    assert len(table.reads) <= 4
    assert values == {read: ring_table()[read] for read in table.reads}


def test_known_threshold_code():
    table = Table(threshold_table())
    code, _ = bisect_code(table, range(16), 1.70)
    print(f"code {code}, reads {table.reads}")
    assert code == 8
    assert len(table.reads) <= 5


def test_falling_figure():
    figures = {code: 2.0 - 0.025 * code for code in range(16)}
    code, _ = bisect_code(Table(figures), range(16), 1.70, rising=False)
    assert code == 12

    # The rising search on the same table ends at the wrong end
    wrong, _ = bisect_code(Table(figures), range(16), 1.70)
    assert wrong != 12


@pytest.mark.parametrize("rising", [True, False])
def test_target_at_and_beyond_the_ends(rising):
    figures = {code: float(code) if rising else float(7 - code) for code in range(8)}
    low_end, high_end = (0, 7) if rising else (7, 0)
    for target, expected in ((0.0, low_end), (-5.0, low_end), (7.0, high_end), (50.0, high_end)):
        table = Table(figures)
        code, _ = bisect_code(table, range(8), target, rising=rising)
        print(f"rising {rising}, target {target}: code {code}, reads {table.reads}")
        assert code == expected
        assert len(table.reads) <= 4


def test_tie_goes_to_the_lower_code():
    code, _ = bisect_code(Table({0: 8.0, 1: 9.0, 2: 11.0, 3: 12.0}), range(4), 10.0)
    assert code == 1


def test_a_missing_code_is_passed_over():
    figures = ring_table()
    figures[3] = None
    table = Table(figures)
    code, values = bisect_code(table, range(8), 10.2)
    print(f"code {code}, reads {table.reads}")
    assert code == 2
    assert 3 in table.reads and 3 not in values

    # With both neighbours of the target gone, the next measured codes decide
    figures[2] = None
    assert bisect_code(Table(figures), range(8), 10.2)[0] == 4


def test_a_non_finite_figure_counts_as_missing():
    figures = ring_table()
    figures[4] = float("nan")
    code, values = bisect_code(Table(figures), range(8), 11.2)
    assert code == 5
    assert 4 not in values


def test_no_figure_at_all_fails():
    with pytest.raises(MeasureError):
        bisect_code(Table({}), range(8), 10.0)
    with pytest.raises(MeasureError):
        bisect_code(Table(ring_table()), range(8), 10.0, guess=9)


def test_a_guess_near_the_answer_costs_two_reads():
    table = Table(threshold_table())
    code, _ = bisect_code(table, range(16), 1.70, guess=7)
    print(f"code {code}, reads {table.reads}")
    assert code == 8
    assert table.reads == [7, 8]


@pytest.mark.parametrize("guess", [0, 3, 8, 12, 15])
def test_a_far_guess_still_finds_the_code(guess):
    table = Table(threshold_table())
    code, _ = bisect_code(table, range(16), 1.70, guess=guess)
    print(f"guess {guess}: code {code}, reads {table.reads}")
    assert code == 8
    assert len(table.reads) <= 8


def random_table(generator, size, rising):
    steps = [generator.uniform(0.01, 1.0) for _ in range(size)]
    figures = {}
    level = generator.uniform(-2.0, 2.0)
    for code in range(size):
        level += steps[code]
        figures[code] = level
    if not rising:
        figures = {code: -value for code, value in figures.items()}
    for code in generator.sample(range(size), generator.choice([0, 0, 1, 2])):
        figures[code] = None
    return figures


def test_same_code_as_the_linear_search():
    generator = random.Random(20251225)
    reads = []
    for trial in range(3000):
        size = generator.choice([8, 16])
        rising = generator.random() < 0.5
        figures = random_table(generator, size, rising)
        measured = [value for value in figures.values() if value is not None]
        reach = max(abs(value) for value in measured) + 1.0
        target = generator.uniform(-reach, reach)
        guess = generator.choice([None, generator.randrange(size)])
        table = Table(figures)
        code, values = bisect_code(table, range(size), target, rising=rising, guess=guess)
        assert code == linear(figures, target), (trial, figures, target, guess)
        assert set(values) <= set(table.reads)
        assert len(set(table.reads)) == len(table.reads)
        if guess is None and size == 16 and len(measured) == size:
            reads.append(len(table.reads))
    print(f"16 codes, no guess: {max(reads)} reads at most, {sum(reads) / len(reads):.2f} on average")
    assert max(reads) <= 5
