"""Matched unit orders"""

import pytest

from gusset import pattern

PITCH = 6.7
DATABASE_UNIT = 0.001


def assert_centred(order, groups):
    centre = pattern.row_centre(order, PITCH)
    for group in groups:
        assert abs(pattern.centroid(order, group, PITCH) - centre) < DATABASE_UNIT, (group, order)


def quad(units):
    return {name: units for name in ("Q1", "Q2", "Q3", "Q4")}


def pair(units):
    return {"Q5": units, "Q6": units}


@pytest.mark.parametrize("groups", [quad(2), quad(4), quad(6), pair(2), pair(4), pair(8)],
                         ids=["quad2", "quad4", "quad6", "pair2", "pair4", "pair8"])
@pytest.mark.parametrize("dummies", [0, 1, 2])
def test_centroids_at_row_centre(groups, dummies):
    order = pattern.common_centroid(groups)
    padded = pattern.with_dummies(order, dummies)
    assert_centred(padded, groups)
    assert len(padded) == sum(groups.values()) + 2 * dummies
    for group, count in groups.items():
        assert len(pattern.slots(padded, group)) == count


def test_quad_of_odd_units_fails():
    with pytest.raises(pattern.PatternError):
        pattern.common_centroid(quad(1))


def test_exact_orders():
    assert pattern.common_centroid(quad(2)) == "Q1 Q2 Q3 Q4 Q4 Q3 Q2 Q1".split()
    assert pattern.common_centroid(pair(4)) == "Q5 Q6 Q6 Q5 Q5 Q6 Q6 Q5".split()


def test_dummies_at_both_ends_keep_centroids():
    order = pattern.common_centroid(pair(2))
    padded = pattern.with_dummies(order)
    assert padded == ["X"] + order + ["X"]
    assert pattern.slots(padded, pattern.DUMMY) == [0, len(padded) - 1]
    shift = PITCH
    for group in pair(2):
        moved = pattern.centroid(padded, group, PITCH) - shift
        assert abs(moved - pattern.centroid(order, group, PITCH)) < DATABASE_UNIT


@pytest.mark.parametrize("groups", [{"A": 2, "B": 4}, {"B": 4, "A": 2}])
def test_unequal_groups(groups):
    order = pattern.common_centroid(groups)
    assert sorted(order) == ["A"] * 2 + ["B"] * 4
    assert_centred(order, groups)
    assert_centred(pattern.with_dummies(order), groups)


def test_one_odd_group_takes_middle():
    groups = {"A": 3, "B": 2}
    order = pattern.common_centroid(groups)
    assert order[len(order) // 2] == "A"
    assert_centred(order, groups)


def test_two_odd_groups_fail():
    with pytest.raises(pattern.PatternError):
        pattern.common_centroid({"A": 3, "B": 1})


@pytest.mark.parametrize("groups", [{}, {"A": 0}, {"A": -2}, {"A": 2.5}, {"A": True}],
                         ids=["empty", "zero", "negative", "fraction", "boolean"])
def test_bad_counts(groups):
    with pytest.raises(pattern.PatternError):
        pattern.common_centroid(groups)
    with pytest.raises(pattern.PatternError):
        pattern.interdigitated(groups)


def test_unknown_group():
    order = pattern.common_centroid(pair(2))
    with pytest.raises(pattern.PatternError):
        pattern.centroid(order, "Q9", PITCH)
    with pytest.raises(pattern.PatternError):
        pattern.slots(order, "Q9")


def test_interdigitated():
    assert pattern.interdigitated({"A": 2, "B": 2}) == ["A", "B", "A", "B"]


# Two odd groups as a pair about the centre

IBIAS = {"IN": 1, "OUT1": 4, "OUT2": 4, "OUT3": 1}


def test_odd_pair_order():
    order = pattern.odd_pair(IBIAS)
    print("odd pair:", " ".join(order))
    assert order == "OUT1 OUT2 OUT2 OUT1 IN OUT3 OUT1 OUT2 OUT2 OUT1".split()
    assert_centred(order, ["OUT1", "OUT2"])
    centre = pattern.row_centre(order, PITCH)
    assert pattern.centroid(order, "IN", PITCH) - centre == pytest.approx(-PITCH / 2)
    assert pattern.centroid(order, "OUT3", PITCH) - centre == pytest.approx(PITCH / 2)


@pytest.mark.parametrize("groups", [{"A": 3, "B": 2, "C": 5}, {"C": 5, "B": 2, "A": 3}])
def test_odd_pair_of_three_units(groups):
    order = pattern.odd_pair(groups)
    centre = pattern.row_centre(order, PITCH)
    first, second = [name for name in groups if groups[name] % 2]
    assert_centred(order, ["B"])
    assert pattern.centroid(order, first, PITCH) - centre == pytest.approx(-PITCH / 2 / groups[first])
    assert pattern.centroid(order, second, PITCH) - centre == pytest.approx(PITCH / 2 / groups[second])


@pytest.mark.parametrize("groups", [{"A": 2, "B": 4}, {"A": 1, "B": 4}, {"A": 1, "B": 3, "C": 5}],
                         ids=["none_odd", "one_odd", "three_odd"])
def test_odd_pair_needs_exactly_two(groups):
    with pytest.raises(pattern.PatternError, match="exactly two"):
        pattern.odd_pair(groups)


# Explicit orders

ROW = {"A": 1, "B": 1}


def test_explicit_order_kept():
    for order in (["X", "A", "B", "X"], ("B", "A"), ["X", "X", "A", "B", "X"]):
        assert pattern.check_order(order, ROW) == list(order)


@pytest.mark.parametrize("order, words", [
    (["X", "A", "X"], ("0 units of B", "not 1")),
    (["X", "A", "B", "B", "X"], ("2 units of B", "not 1")),
    (["X", "A", "C", "X"], ("'C'", "no group")),
    (["A", "X", "B"], ("slot 1", "ends")),
    (["X", "A", None, "B"], ("None",)),
    ("X A B X", ("not a list",)),
    ([], ("0 units of A",)),
    (None, ("not a list",)),
], ids=["one_short", "one_over", "unknown", "inner_dummy", "garbled_slot", "string", "empty", "none"])
def test_bad_order(order, words):
    with pytest.raises(pattern.PatternError) as caught:
        pattern.check_order(order, ROW)
    print(caught.value)
    for word in words:
        assert word in str(caught.value)
