import math

import pytest

from jorf import bench


def corner_law(top_mhz=72.0, step=0.06):
    return lambda code: top_mhz / (1 + step * code)


def scan(law, target):
    return min(range(16), key=lambda code: abs(law(code) - target))


@pytest.mark.parametrize("target", [38.0, 41.3, 45.0, 48.2, 50.0, 52.7, 60.0, 69.9])
def test_search_agrees_with_a_scan(target):
    law = corner_law()
    code, measured = bench.successive_approximation(law, target=target)
    assert code == scan(law, target)
    assert len(measured) <= 5
    assert measured[code] == pytest.approx(law(code))


def test_search_runs_four_or_five_codes():
    runs = []

    def law(code):
        runs.append(code)
        return corner_law()(code)

    bench.successive_approximation(law, target=50.0)
    assert runs[0] == 8
    assert len(set(runs)) == len(runs)
    assert 4 <= len(runs) <= 5


@pytest.mark.parametrize("offset, expected", [(-0.4, 8), (0.4, 7)])
def test_search_takes_the_nearer_neighbour(offset, expected):
    # corners of codes 7 and 8 straddle the target; the nearer one wins in either order
    law = corner_law()
    middle = (law(7) + law(8)) / 2
    code, _ = bench.successive_approximation(law, target=middle + offset)
    assert code == expected


def test_search_ends_at_both_codes_of_the_range():
    assert bench.successive_approximation(corner_law(), target=100.0)[0] == 0
    assert bench.successive_approximation(corner_law(), target=10.0)[0] == 15


def test_search_falls_with_a_rising_law_to_an_end():
    # a corner that rose with the code would be a swapped bank; the search then ends at code 0 or 15
    code, _ = bench.successive_approximation(lambda code: 40.0 + 2.0 * code, target=50.0)
    assert code in (0, 15)


def test_search_fails_on_a_missing_corner():
    with pytest.raises(ValueError, match="not a number"):
        bench.successive_approximation(lambda code: math.nan, target=50.0)
