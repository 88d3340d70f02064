import pytest

from benches.logic import build, search_spread, unit_search


def test_the_spread_summary_counts_codes_about_the_best():
    curve = unit_search.ModelCurve("typ_long", 0)
    best = curve.best
    line = search_spread.summary("typ_long", [[best, 5000], [best + 2, 4000], [best - 1, 6000], [best, 4500]])
    assert f"best code {best}" in line
    assert "codes from the best {-1: 1, 0: 2, 2: 1}" in line
    assert "within one code 0.75" in line
    assert "words 4000 to 6000" in line
    loss = curve.q_min[best] - curve.q_min[best + 2]
    assert f"worst Q loss {loss:.3f}" in line


def test_the_spread_summary_takes_the_larger_loss_in_either_order():
    curve = unit_search.ModelCurve("slow_long", 0)
    best = curve.best
    low, high = [[best - 3, 1000]], [[best + 3, 1000]]
    losses = [curve.q_min[best] - curve.q_min[best + step] for step in (-3, 3)]
    for runs in (low + high, high + low):
        assert f"worst Q loss {max(losses):.3f}" in search_spread.summary("slow_long", runs)


def test_an_unfinished_or_missing_search_fails():
    with pytest.raises(build.SimulationError):
        search_spread.summary("typ_long", [[31, 5000], None])
    with pytest.raises(build.SimulationError):
        search_spread.summary("typ_long", None)
