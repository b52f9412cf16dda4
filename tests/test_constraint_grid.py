# =============================================================================
# test_constraint_grid.py
# Constraint grid, judged points and the rounds between them
# =============================================================================

import math
import re

import pytest

from stasync import kit
from stasync.characterise import constraints
from stasync.characterise.ngspice import Run, SimulationError
from stasync.characterise.probe import Probe
from test_select_pins import FIRST_LINE, SCAN, scan_cell
from test_readers import bisected, bracket_ends
from test_readers import synthetic_cell as readers_cell

CORNER = "tt_025C_1v80"
RELTOL = 1e-5
PROBE  = Probe(rise=300e-12, fall=250e-12, balance=(0.9, 0.9), balance_q=0.5, kicks=())
PS     = 1e-12

# non-square kit index of the synthetic cell, so a swapped axis shows
INDEX_1 = [0.01, 0.5, 1.5]
INDEX_2 = [0.02, 0.1, 0.3]


def near(value):
    # drop pytest.approx's 1e-12 absolute floor, a whole picosecond here
    return pytest.approx(value, rel=1e-9, abs=0)


@pytest.fixture
def hd():
    return kit.header("sky130_fd_sc_hd", CORNER)


# -----------------------------------------------------------------------------
# Bound
# -----------------------------------------------------------------------------
# 5% of the direct value equals the 2 ps floor at 40 ps.

@pytest.mark.parametrize("value, bound", [
    (39.9 * PS,   2.0 * PS),
    (40.1 * PS,   2.005 * PS),
    (-39.9 * PS,  2.0 * PS),
    (-40.1 * PS,  2.005 * PS),
    (-200 * PS,   10.0 * PS),
    (0.0,         2.0 * PS),
], ids=["inside", "past", "negative_inside", "negative_past", "negative_large", "zero"])
def test_bound_is_five_percent_or_two_picoseconds(value, bound):
    assert constraints.bound(value) == near(bound)


# -----------------------------------------------------------------------------
# Lookup
# -----------------------------------------------------------------------------
# A 3 x 4 table whose corners all differ, in ps. Each expected value is the
# hand calculation of the weights (1 - u)(1 - v), (1 - u)v, u(1 - v) and uv
# on the interval's four corners.

ROWS    = [0.01, 0.1, 0.5]
COLUMNS = [0.01, 0.05, 0.2, 1.0]
TABLE   = [[10, 12, 17, 30],
           [14, 19, 25, 41],
           [22, 28, 37, 60]]


@pytest.mark.parametrize("index, value, number", [
    (ROWS,     0.05,   0),
    (ROWS,     0.1,    1),
    (ROWS,     0.5,    1),
    (ROWS,     -0.08,  0),
    (ROWS,     0.9,    1),
    (COLUMNS,  0.03,   0),
    (COLUMNS,  0.1,    1),
    (COLUMNS,  0.6,    2),
    (COLUMNS,  1.4,    2),
], ids=["first", "on_a_point", "last_point", "below", "beyond", "first_column", "middle_column",
        "last_column", "beyond_column"])
def test_interval_holding_a_value(index, value, number):
    assert constraints.interval(index, value) == number


@pytest.mark.parametrize("x, y, value", [
    (0.1,    0.05,  19.0),      # grid point
    (0.5,    1.0,   60.0),      # last grid point
    (0.2,    0.1,   23.5),      # u 1/4, v 1/3: 19/2 + 25/4 + 28/6 + 37/12
    (0.3,    0.6,   40.75),     # u 1/2, v 1/2 in the last intervals: (25 + 41 + 37 + 60) / 4
    (0.9,    1.4,   94.0),      # u 2, v 3/2: 25/2 - 41 x 3/2 - 37 + 60 x 3
    (-0.08,  -0.03, 7.0),       # u -1, v -1: 10 x 4 - 12 x 2 - 14 x 2 + 19
], ids=["grid_point", "last_grid_point", "off_grid", "last_intervals", "beyond_the_end", "below_the_start"])
def test_bilinear_lookup_by_hand(x, y, value):
    assert constraints.bilinear(ROWS, COLUMNS, TABLE, x, y) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("index, message", [
    ([0.1],             "an index of 1 points has no interval"),
    ([],                "an index of 0 points has no interval"),
    ([0.01, 0.1, 0.1],  "does not ascend"),
    ([0.5, 0.1, 0.01],  "does not ascend"),
], ids=["one_point", "empty", "repeated", "descending"])
def test_index_without_ascending_intervals_fails(index, message):
    with pytest.raises(ValueError, match=message):
        constraints.interval(index, 0.05)
    with pytest.raises(ValueError, match=message):
        constraints.bilinear(index, COLUMNS, [[1, 2, 3, 4]] * len(index), 0.05, 0.1)


# -----------------------------------------------------------------------------
# Centres and refined axes
# -----------------------------------------------------------------------------

def test_centres_of_every_interval_row_by_row():
    assert constraints.centres(ROWS, COLUMNS) == [
        (0, 0, pytest.approx(0.055), pytest.approx(0.03)),
        (0, 1, pytest.approx(0.055), pytest.approx(0.125)),
        (0, 2, pytest.approx(0.055), pytest.approx(0.6)),
        (1, 0, pytest.approx(0.3),   pytest.approx(0.03)),
        (1, 1, pytest.approx(0.3),   pytest.approx(0.125)),
        (1, 2, pytest.approx(0.3),   pytest.approx(0.6)),
    ]
    assert constraints.centres([0.01, 0.05], [0.02]) == []


def test_refined_axes_gain_each_missed_midpoint_once():
    missed = [{"row": 1, "column": 0}, {"row": 1, "column": 2}, {"row": 0, "column": 2}]
    rows, columns = constraints.refined(ROWS, COLUMNS, missed)

    assert rows == pytest.approx([0.01, 0.055, 0.1, 0.3, 0.5])
    assert columns == pytest.approx([0.01, 0.03, 0.05, 0.2, 0.6, 1.0])

    # none missed, and the axes given left as they were
    assert constraints.refined(ROWS, COLUMNS, []) == (ROWS, COLUMNS)
    assert (ROWS, COLUMNS) == ([0.01, 0.1, 0.5], [0.01, 0.05, 0.2, 1.0])


# -----------------------------------------------------------------------------
# Edge points and the axis they refine
# -----------------------------------------------------------------------------
# The interval of row 1, column 2 spans clock slews 0.1 to 0.5 and data
# slews 0.2 to 1.0. Its edges along index_1 have their midpoints at a clock
# slew of 0.3, those along index_2 at a data slew of 0.6.

LAST    = {"row": 1, "column": 2}
ALONG_1 = [(0.3, 0.2), (0.3, 1.0)]
ALONG_2 = [(0.1, 0.6), (0.5, 0.6)]


def pairs(points):
    return [(round(x, 9), round(y, 9)) for x, y in points]


def test_interval_points_by_hand():
    along_1, along_2 = constraints.interval_points(ROWS, COLUMNS, LAST)
    assert (pairs(along_1), pairs(along_2)) == (ALONG_1, ALONG_2)

    along_1, along_2 = constraints.interval_points(ROWS, COLUMNS, {"row": 0, "column": 0})
    assert (pairs(along_1), pairs(along_2)) == ([(0.055, 0.01), (0.055, 0.05)], [(0.01, 0.03), (0.1, 0.03)])


def test_edge_points_list_a_shared_edge_once():
    # row 1's intervals in columns 1 and 2 share the edge at a data slew of 0.2
    missed = [{"row": 1, "column": 1}, LAST, LAST]
    assert pairs(constraints.edge_points(ROWS, COLUMNS, missed)) == [
        (0.1, 0.125), (0.1, 0.6), (0.3, 0.05), (0.3, 0.2), (0.3, 1.0), (0.5, 0.125), (0.5, 0.6)]
    assert constraints.edge_points(ROWS, COLUMNS, []) == []


# The lookup at one hold edge point is 100 ps with rising data, a bound of
# 5% of the direct value, and 10 ps with falling data, on the 2 ps floor.
# Each case sets the direct values by their miss in ps, puts a data edge
# outside its bracket, or leaves it judged alone, and gives the worst share
# of the two. A point judged to pass and not bisected counts as 0, one
# judged to miss as more than its whole bound.

EDGE_POINT = (0.5, 0.1)
LOOKED_UP  = {("hold", "rise", *EDGE_POINT): 100 * PS, ("hold", "fall", *EDGE_POINT): 10 * PS}


@pytest.mark.parametrize("rise, fall, share", [
    (2.0,       0.5,       2.0 / 5.1),
    (5.3,       0.0,       5.3 / 5.265),
    (0.0,       -2.01,     2.01 / 2.0),
    (4.0,       1.0,       4.0 / 5.2),
    (1.0,       1.5,       1.5 / 2.0),
    (None,      0.5,       math.inf),
    (2.0,       None,      math.inf),
    ("passed",  1.5,       1.5 / 2.0),
    (2.0,       "passed",  2.0 / 5.1),
    ("missed",  0.5,       math.inf),
    (2.0,       "missed",  math.inf),
], ids=["inside", "rise_past", "fall_past", "rise_worse", "fall_worse", "rise_outside", "fall_outside",
        "rise_judged_passed", "fall_judged_passed", "rise_judged_missed", "fall_judged_missed"])
def test_edge_share_is_the_worst_of_both_data_edges(rise, fall, share):
    found, outside, verdicts = {}, {}, {}
    for edge, miss in (("rise", rise), ("fall", fall)):
        key = ("hold", edge, *EDGE_POINT)
        if miss is None:
            outside[key] = -1
        elif isinstance(miss, str):
            verdicts[key] = (LOOKED_UP[key], miss == "passed")
        else:
            found[key] = LOOKED_UP[key] + miss * PS

    shares = constraints.edge_shares(found, outside, verdicts, LOOKED_UP, "hold", [EDGE_POINT])
    assert shares == {EDGE_POINT: pytest.approx(share, rel=1e-9)}


# The interval of row 1, column 2 with each of its edge midpoints judged to
# pass but one, on one data edge, which names the side it lies on.

@pytest.mark.parametrize("missed, sides", [
    (None,          (False, False)),
    ((0.3, 0.2),    (True, False)),
    ((0.3, 1.0),    (True, False)),
    ((0.1, 0.6),    (False, True)),
    ((0.5, 0.6),    (False, True)),
], ids=["none", "along_1_first", "along_1_second", "along_2_first", "along_2_second"])
def test_edge_misses_name_the_side_of_a_missed_edge_midpoint(missed, sides):
    along_1, along_2 = constraints.interval_points(ROWS, COLUMNS, LAST)
    around = {("setup", edge, x, y): 30 * PS for edge in constraints.EDGES for x, y in along_1 + along_2}
    verdicts = {key: (30 * PS, not (key[1] == "fall" and (round(key[2], 9), round(key[3], 9)) == missed))
                for key in around}
    assert constraints.edge_misses({}, verdicts, around, "setup", ROWS, COLUMNS, LAST) == sides


# Shares of the interval's edge points along index_1, then along index_2.
# A share over 1 misses; at 1 the lookup lies on the bound and passes.

@pytest.mark.parametrize("first, second, rows, columns", [
    ((1.2, 0.1),   (0.5, 0.9),       [0.3],  []),
    ((0.3, 0.2),   (0.1, math.inf),  [],     [0.6]),
    ((1.01, 0.0),  (0.0, 3.0),       [0.3],  [0.6]),
    ((1.0, 0.2),   (0.1, 1.001),     [],     [0.6]),
    ((0.8, 0.1),   (0.5, 0.2),       [0.3],  []),
    ((0.4, 0.1),   (0.2, 0.9),       [],     [0.6]),
    ((0.0, 0.7),   (0.7, 0.3),       [0.3],  [0.6]),
], ids=["index_1_misses", "index_2_outside", "both_miss", "on_the_bound", "none_index_1_larger",
        "none_index_2_larger", "none_equal"])
def test_refined_axes_follow_their_edge_points(first, second, rows, columns):
    along_1, along_2 = constraints.interval_points(ROWS, COLUMNS, LAST)
    shares = dict(zip(along_1 + along_2, first + second))
    index_1, index_2 = constraints.refined(ROWS, COLUMNS, [LAST], shares)

    assert index_1 == pytest.approx(sorted(ROWS + rows))
    assert index_2 == pytest.approx(sorted(COLUMNS + columns))


def test_refined_axes_by_interval_and_both_without_shares():
    # row 1, column 1 misses along index_1 alone, row 1, column 2 along index_2 alone
    shares = {}
    for check, first, second in (({"row": 1, "column": 1}, (1.5, 0.0), (0.4, 0.2)),
                                 (LAST,                    (0.0, 0.1), (0.2, 2.0))):
        along_1, along_2 = constraints.interval_points(ROWS, COLUMNS, check)
        shares.update(zip(along_1 + along_2, first + second))
    rows, columns = constraints.refined(ROWS, COLUMNS, [{"row": 1, "column": 1}, LAST], shares)
    assert (rows, columns) == (pytest.approx([0.01, 0.1, 0.3, 0.5]), pytest.approx([0.01, 0.05, 0.2, 0.6, 1.0]))

    # edges not judged
    rows, columns = constraints.refined(ROWS, COLUMNS, [LAST])
    assert (rows, columns) == (pytest.approx([0.01, 0.1, 0.3, 0.5]), pytest.approx([0.01, 0.05, 0.2, 0.6, 1.0]))


# -----------------------------------------------------------------------------
# Accepted bracket
# -----------------------------------------------------------------------------
# The direct values whose bound holds a lookup: the lookup give or take the
# 2 ps floor, widened where 5% of the direct value reaches further. At 40 ps
# the floor sets the low end and the share the high end.

@pytest.mark.parametrize("looked_up, low, high", [
    (10,    8.0,            12.0),
    (40,    38.0,           40 / 0.95),
    (100,   100 / 1.05,     100 / 0.95),
    (-10,   -12.0,          -8.0),
    (-100,  -100 / 0.95,    -100 / 1.05),
    (0,     -2.0,           2.0),
], ids=["floor", "floor_low_share_high", "share", "negative_floor", "negative_share", "zero"])
def test_accepted_bracket_by_hand(looked_up, low, high):
    assert constraints.accepted(looked_up * PS) == (near(low * PS), near(high * PS))


@pytest.mark.parametrize("looked_up", [10, 40, 100, -10, -100, 0])
def test_accepted_ends_hold_the_bound_just_inside_and_not_past(looked_up):
    low, high = constraints.accepted(looked_up * PS)
    for end, outward in ((low, -1), (high, 1)):
        for step, holds in ((-1e-9 * PS, True), (1e-6 * PS, False)):
            direct = end + outward * step
            assert (abs(looked_up * PS - direct) <= constraints.bound(direct)) is holds


# -----------------------------------------------------------------------------
# Points judged between grid points
# -----------------------------------------------------------------------------
# Each interval names its centre, then the midpoints of its edges along
# index_1, then those along index_2.

def test_judged_points_of_each_interval_by_hand():
    points = constraints.judged_points([0.01, 0.5], [0.1, 0.3, 0.5])
    assert [(row, column, round(x, 9), round(y, 9)) for row, column, x, y in points] == [
        (0, 0, 0.255, 0.2), (0, 0, 0.255, 0.1), (0, 0, 0.255, 0.3), (0, 0, 0.01, 0.2), (0, 0, 0.5, 0.2),
        (0, 1, 0.255, 0.4), (0, 1, 0.255, 0.3), (0, 1, 0.255, 0.5), (0, 1, 0.01, 0.4), (0, 1, 0.5, 0.4)]
    assert constraints.judged_points([0.01, 0.5], [0.1]) == []


# A direct value judges any lookup. A verdict of a judging case stands for
# the lookup it judged, and for one moved by LOOKUP_MATCH, not further.

VERDICT_KEY = ("hold", "rise", 0.255, 0.2)


@pytest.mark.parametrize("found, verdicts, looked_up, expected", [
    ({VERDICT_KEY: 10 * PS},  {},                               11.99 * PS,                         True),
    ({VERDICT_KEY: 10 * PS},  {},                               12.01 * PS,                         False),
    ({VERDICT_KEY: 10 * PS},  {VERDICT_KEY: (50 * PS, True)},  50 * PS,                            False),
    ({},                      {VERDICT_KEY: (20 * PS, False)},  20 * PS,                            False),
    ({},                      {VERDICT_KEY: (20 * PS, True)},   20 * PS + constraints.LOOKUP_MATCH / 2, True),
    ({},                      {VERDICT_KEY: (20 * PS, True)},   20 * PS + 2 * constraints.LOOKUP_MATCH, None),
    ({},                      {VERDICT_KEY: (20 * PS, True)},   20 * PS - 2 * constraints.LOOKUP_MATCH, None),
    ({},                      {},                               20 * PS,                            None),
], ids=["direct_inside", "direct_past", "direct_over_verdict", "judged_missed", "judged_within_match",
        "judged_moved_up", "judged_moved_down", "not_judged"])
def test_verdict_of_a_lookup(found, verdicts, looked_up, expected):
    assert constraints.verdict(found, verdicts, VERDICT_KEY, looked_up) is expected


# Every grid point of a 2 x 2 index is 10 ps, or 100 ps, so the lookup at
# every point between is that value. The centre has a direct value, which
# sets the error and the bound, and the edge midpoints are judged. Below
# 40 ps the bound is the 2 ps floor, above it 5% of the direct value.

HOLD_INDEX_1 = [0.01, 0.5]
HOLD_INDEX_2 = [0.1, 0.3]
EDGE_MIDPOINTS = [(0.255, 0.1), (0.255, 0.3), (0.01, 0.2), (0.5, 0.2)]


def judged_grid(grid):
    found = {("hold", edge, x, y): grid * PS for edge in constraints.EDGES
             for x in HOLD_INDEX_1 for y in HOLD_INDEX_2}
    verdicts = {("hold", edge, x, y): (grid * PS, True) for edge in constraints.EDGES for x, y in EDGE_MIDPOINTS}
    return found, verdicts


@pytest.mark.parametrize("grid, direct, passed", [
    (10,   11.99,  True),
    (10,   12.01,  False),
    (10,   8.01,   True),
    (10,   7.99,   False),
    (100,  105.2,  True),       # error -5.2, bound 5.26
    (100,  105.3,  False),      # error -5.3, bound 5.265
    (100,  95.3,   True),       # error 4.7, bound 4.765
    (100,  95.2,   False),      # error 4.8, bound 4.76
], ids=["floor_low_inside", "floor_low_past", "floor_high_inside", "floor_high_past",
        "share_low_inside", "share_low_past", "share_high_inside", "share_high_past"])
def test_between_checks_a_direct_value_against_its_bound(grid, direct, passed):
    found, verdicts = judged_grid(grid)
    found[("hold", "rise", 0.255, 0.2)] = direct * PS
    found[("hold", "fall", 0.255, 0.2)] = grid * PS

    checks = constraints.between(found, verdicts, "hold", HOLD_INDEX_1, HOLD_INDEX_2)
    assert [(check["edge"], round(check["index_1"], 9), round(check["index_2"], 9)) for check in checks] == [
        (edge, x, y) for edge in constraints.EDGES for x, y in [(0.255, 0.2)] + EDGE_MIDPOINTS]
    rise, fall = checks[0], checks[5]

    assert rise["looked_up"] == near(grid * PS)
    assert rise["direct"] == near(direct * PS)
    assert rise["error"] == near((grid - direct) * PS)
    assert rise["bound"] == near(constraints.bound(direct * PS))
    assert rise["passed"] is passed
    assert fall["passed"] is True and abs(fall["error"]) < 1e-6 * PS

    # edge midpoints judged by their brackets
    for check in checks[1:5] + checks[6:]:
        assert "direct" not in check and check["passed"] is True
        assert (check["low"], check["high"]) == constraints.accepted(check["looked_up"])


def test_between_fails_on_a_point_missed_without_a_direct_value():
    found, verdicts = judged_grid(10)
    found.update({("hold", edge, 0.255, 0.2): 10 * PS for edge in constraints.EDGES})
    verdicts[("hold", "fall", 0.5, 0.2)] = (10 * PS, False)
    with pytest.raises(ValueError, match="hold fall at 0.5, 0.2 missed without a direct value"):
        constraints.between(found, verdicts, "hold", HOLD_INDEX_1, HOLD_INDEX_2)


# -----------------------------------------------------------------------------
# Points of each round
# -----------------------------------------------------------------------------
# A grid point or a centre is run until found on both data edges. A centre
# found on one edge alone, the other outside its bracket, is run again.

AXES    = {"setup": (INDEX_1, INDEX_2), "hold": (INDEX_1, INDEX_2)}
CENTRES = [(x, y) for _, _, x, y in constraints.centres(INDEX_1, INDEX_2)]


def test_grid_points_skip_those_found_on_both_edges():
    every = [(kind, x, y) for kind in constraints.KINDS for x in INDEX_1 for y in INDEX_2]
    assert constraints.grid_points(AXES) == every

    # found on both edges, then on falling data alone
    found = {("setup", "rise", 0.01, 0.02): 1 * PS, ("setup", "fall", 0.01, 0.02): 2 * PS,
             ("hold", "fall", 1.5, 0.3): 3 * PS}
    assert constraints.grid_points(AXES, found) == every[1:]


def grid_values(axes):
    return {(kind, edge, x, y): smooth(kind, edge, x, y) for kind, (index_1, index_2) in axes.items()
            for edge in constraints.EDGES for x, y in constraints.grid(index_1, index_2)}


def test_points_to_judge_skip_those_judged_on_both_edges():
    every = sorted({(kind, x, y) for kind in constraints.KINDS
                    for _, _, x, y in constraints.judged_points(INDEX_1, INDEX_2)})
    assert len(every) == 2 * 16
    found = grid_values(AXES)
    points, around = constraints.to_judge(found, {}, AXES)
    assert points == every
    assert around[("setup", "fall", *CENTRES[3])] == near(smooth("setup", "fall", *CENTRES[3]))

    # judged on both edges, on rising data alone, and on both with the falling lookup since moved
    verdicts = {("setup", "rise", *CENTRES[1]): (around[("setup", "rise", *CENTRES[1])], True),
                ("setup", "fall", *CENTRES[1]): (around[("setup", "fall", *CENTRES[1])], False),
                ("hold", "rise", *CENTRES[2]): (around[("hold", "rise", *CENTRES[2])], True),
                ("hold", "rise", *CENTRES[0]): (around[("hold", "rise", *CENTRES[0])], True),
                ("hold", "fall", *CENTRES[0]): (around[("hold", "fall", *CENTRES[0])] + 1e-15, True)}
    points, _ = constraints.to_judge(found, verdicts, AXES)
    assert points == [point for point in every if point != ("setup", *CENTRES[1])]

    # a direct value judges a point on its edge
    found.update({("hold", edge, *CENTRES[3]): 0.0 for edge in constraints.EDGES})
    points, _ = constraints.to_judge(found, verdicts, AXES)
    assert ("hold", *CENTRES[3]) not in points and ("hold", *CENTRES[2]) in points


# -----------------------------------------------------------------------------
# Synthetic cell and boundary
# -----------------------------------------------------------------------------
# The stub gives each case the value of a boundary at its kind, data edge and
# point, read from the cases the deck was rendered from, and each bounded
# case its side of the bracket the deck sets. A bilinear boundary is looked
# up exactly at every centre.

def synthetic_cell():
    return readers_cell(INDEX_1, INDEX_2)


def label(suffix=""):
    return f"constraint_setup_hold{suffix}_stasync_test_step_D_{CORNER}"


def key(item):
    return item["kind"], item["edge"], item["index_1"], item["index_2"]


class Boundary:
    """ngspice stand-in: each case passes from value at its kind, data edge and point.

    Keeps the cases of each deck and the side each was answered on.
    """

    def __init__(self, monkeypatch, value):
        self.value = value
        self.labels = []
        self.decks = []
        self.sides = []
        self.items = []
        self.texts = []
        build = constraints.cases_for

        def cases_for(*arguments):
            self.items = build(*arguments)
            return self.items

        monkeypatch.setattr(constraints, "cases_for", cases_for)
        monkeypatch.setattr(constraints, "simulate", self)

    def __call__(self, deck, label):
        items = self.items
        assert len(bracket_ends(deck)) == len(items)
        records = bisected(deck, lambda case: self.value(*key(items[case])))
        self.labels.append(label)
        self.texts.append(deck)
        self.decks.append(items)
        self.sides.append([values["outside"] for _, values in records])
        return Run(records, False, "stub")

    def points(self, number):
        """(kind, x, y) of each point of a deck, in case order."""
        return [(item["kind"], item["index_1"], item["index_2"]) for item in self.decks[number][::2]]


def smooth(kind, edge, x, y):
    """Bilinear in both slews, in seconds; falling data 3 ps later."""
    late = 3 * PS if edge == "fall" else 0.0
    if kind == "setup":
        return 40 * PS + 20 * PS * x + 50 * PS * y + 10 * PS * x * y + late
    return -10 * PS - 5 * PS * x + 8 * PS * y + late


def midpoint(item):
    """The lookup a bounded case brackets."""
    return (item["low"] + item["high"]) / 2


def rounded(points):
    return sorted((kind, round(x, 9), round(y, 9)) for kind, x, y in points)


# -----------------------------------------------------------------------------
# Lookups and missed centres
# -----------------------------------------------------------------------------
# Setup on the kit index and hold on a 2 x 2 index of its own, in ps, with
# falling data 3 ps later. At the centre of an interval STA's lookup is the
# mean of its four corners: (19 + 25 + 28 + 37) / 4 = 27.25 ps at setup's
# last, (-10 - 6 - 4 + 2) / 4 = -4.5 ps at hold's one.

SETUP_RISE = [[10, 12, 17],
              [14, 19, 25],
              [22, 28, 37]]
HOLD_AXES  = ([0.01, 0.5], [0.1, 0.3])
HOLD_RISE  = [[-10, -6],
              [-4,   2]]


def test_lookups_at_one_centre_of_each_kind_by_hand():
    found = {}
    for kind, (index_1, index_2), table in (("setup", (INDEX_1, INDEX_2), SETUP_RISE),
                                            ("hold", HOLD_AXES, HOLD_RISE)):
        for row, x in enumerate(index_1):
            for column, y in enumerate(index_2):
                found[(kind, "rise", x, y)] = table[row][column] * PS
                found[(kind, "fall", x, y)] = (table[row][column] + 3) * PS

    looked_up = constraints.lookups(found, {"setup": (INDEX_1, INDEX_2), "hold": HOLD_AXES},
                                    [("setup", 1.0, 0.2), ("hold", 0.255, 0.2)])
    assert looked_up == {("setup", "rise", 1.0, 0.2):   near(27.25 * PS),
                         ("setup", "fall", 1.0, 0.2):   near(30.25 * PS),
                         ("hold", "rise", 0.255, 0.2):  near(-4.5 * PS),
                         ("hold", "fall", 0.255, 0.2):  near(-1.5 * PS)}


# Every setup lookup passes but two: the centre of row 0, column 1 on one
# data edge or both, and the falling edge midpoint at a clock slew of 1.5
# between data slews of 0.02 and 0.1, which only row 1, column 0 names. The
# rising edge midpoint shared by rows 0 and 1 of column 1 misses in the
# second case, and both its intervals miss.

@pytest.mark.parametrize("edges", [("rise",), ("fall",), ("rise", "fall")], ids=["rise", "fall", "both"])
def test_missed_intervals_count_a_point_missed_on_either_edge(edges):
    found = grid_values({"setup": (INDEX_1, INDEX_2)})
    verdicts = {("setup", edge, x, y): (smooth("setup", edge, x, y), True)
                for edge in constraints.EDGES for _, _, x, y in constraints.judged_points(INDEX_1, INDEX_2)}
    for edge in edges:
        verdicts[("setup", edge, *CENTRES[1])] = (smooth("setup", edge, *CENTRES[1]), False)
    verdicts[("setup", "fall", 1.5, CENTRES[2][1])] = (smooth("setup", "fall", 1.5, CENTRES[2][1]), False)

    missed = constraints.missed_intervals(found, verdicts, "setup", INDEX_1, INDEX_2)
    assert missed == [{"row": 0, "column": 1}, {"row": 1, "column": 0}]

    verdicts[("setup", "rise", 0.5, 0.2)] = (smooth("setup", "rise", 0.5, 0.2), False)
    missed = constraints.missed_intervals(found, verdicts, "setup", INDEX_1, INDEX_2)
    assert missed == [{"row": 0, "column": 1}, {"row": 1, "column": 0}, {"row": 1, "column": 1}]


def test_missed_intervals_fail_on_a_point_not_judged():
    found = grid_values({"setup": (INDEX_1, INDEX_2)})
    with pytest.raises(ValueError, match="setup rise at 0.255, 0.06 is not judged"):
        constraints.missed_intervals(found, {}, "setup", INDEX_1, INDEX_2)


# -----------------------------------------------------------------------------
# Rounds on a synthetic boundary
# -----------------------------------------------------------------------------

def test_smooth_boundary_runs_one_grid_deck_and_one_judging_deck(monkeypatch, hd):
    boundary = Boundary(monkeypatch, smooth)
    setup, hold = constraints.characterise(synthetic_cell(), CORNER, hd, PROBE, "D", RELTOL)

    assert boundary.labels == [label(), label("_judged")]
    assert boundary.points(0) == [(kind, x, y) for kind in constraints.KINDS for x in INDEX_1 for y in INDEX_2]
    judged = sorted({(kind, x, y) for kind in constraints.KINDS
                     for _, _, x, y in constraints.judged_points(INDEX_1, INDEX_2)})
    assert boundary.points(1) == judged

    # each point bracketed by the direct values that its lookup accepts, and judged by the ends alone
    for item in boundary.decks[1]:
        low, high = constraints.accepted(smooth(*key(item)))
        assert (item["bounded"], item["low"], item["high"]) == (True, near(low), near(high))
    assert not any(item["bounded"] for item in boundary.decks[0])
    assert boundary.sides == [[0] * 36, [0] * 64]
    assert "\nif outside = 0\n  while hi - lo > 1\n" in boundary.texts[1]
    assert "\nif outside = 0\n  while hi - lo > 1e-13\n" in boundary.texts[0]

    for kind, arc in (("setup", setup), ("hold", hold)):
        assert (arc["index_1"], arc["index_2"]) == (INDEX_1, INDEX_2)
        assert len(arc["between"]) == 2 * 16
        assert all(check["passed"] and "direct" not in check for check in arc["between"])
        assert arc["tables"]["fall_constraint"][2][1] == near(smooth(kind, "fall", 1.5, 0.1))


# One setup centre lies 3 ps off the bilinear boundary with rising data,
# above the bracket its lookup of 55.61 ps accepts, 52.96 ps to 58.54 ps.
# Of its interval's edge midpoints, the one at 0.255, 0.1 lies 0.5 ps off
# the boundary and the others on it, so every edge point passes and index_1,
# whose edge point misses by the larger share, gains 0.255 alone. The edge
# values along it are grid points then, and the new interval points pass.
# The centre, now an edge midpoint whose lookup has moved, is judged again.

SPIKE = (0.255, 0.2)
NUDGE = (0.255, 0.1)


def spiked(kind, edge, x, y):
    value = smooth(kind, edge, x, y)
    if (kind, edge) == ("setup", "rise"):
        value += 3 * PS if (x, y) == SPIKE else 0.5 * PS if (x, y) == NUDGE else 0.0
    return value


def test_missed_centre_adds_its_midpoint_to_one_axis_of_one_arc(monkeypatch, hd):
    boundary = Boundary(monkeypatch, spiked)
    setup, hold = constraints.characterise(synthetic_cell(), CORNER, hd, PROBE, "D", RELTOL)

    assert boundary.labels == [label(), label("_judged"), label("_edges"), label("_round1"),
                               label("_judged_round1")]
    spike = boundary.points(1).index(("setup", *SPIKE))
    assert boundary.sides[1] == [1 if case == 2 * spike else 0 for case in range(64)]

    # the four edge midpoints of the missed interval, each found inside its bracket
    edges = [(0.01, 0.2), (0.255, 0.1), (0.255, 0.3), (0.5, 0.2)]
    assert rounded(boundary.points(2)) == rounded(("setup", x, y) for x, y in edges)
    assert all(item["bounded"] for item in boundary.decks[2])
    assert boundary.sides[2] == [0] * 8

    # index_1 of setup alone
    assert (setup["index_1"], setup["index_2"]) == ([0.01, 0.255, 0.5, 1.5], INDEX_2)
    assert (hold["index_1"], hold["index_2"]) == (INDEX_1, INDEX_2)

    # the one new grid point that no edge value covers, then the points of the new intervals
    new = ([(x, y) for x in (0.1325, 0.3775) for y in (0.06, 0.2)]
           + [(x, y) for x in (0.1325, 0.3775) for y in INDEX_2] + [(0.255, 0.06), SPIKE])
    assert rounded(boundary.points(3)) == rounded([("setup", 0.255, 0.02)])
    assert rounded(boundary.points(4)) == rounded(("setup", x, y) for x, y in new)
    assert boundary.sides[4] == [0] * 24

    # the edge values as grid points, with their first-round values
    assert setup["tables"]["rise_constraint"][1][1] == near(smooth("setup", "rise", *NUDGE) + 0.5 * PS)
    assert setup["tables"]["fall_constraint"][1][2] == near(smooth("setup", "fall", 0.255, 0.3))
    assert (len(setup["between"]), len(hold["between"])) == (2 * 23, 2 * 16)
    assert all(check["passed"] for check in setup["between"] + hold["between"])
    measured = [(check["edge"], round(check["index_1"], 9), check["index_2"])
                for check in setup["between"] if "direct" in check]
    assert sorted(measured) == sorted((edge, x, 0.2) for edge in constraints.EDGES for x in (0.01, 0.5))


# Setup bends along the data slew alone, 210 ps times its square, and stays
# under 40 ps, on the 2 ps floor. Midway between data slews of 0.1 and 0.3
# the lookup lies 2.1 ps above it, 0.336 ps midway between 0.02 and 0.1.
# The centres and edge points along index_2 at 0.2 lie below the brackets
# of their lookups, 2 ps either side, while the edge points along index_1
# lie on the boundary. The judged edge points choose index_2 with no edges
# deck, and its new grid points at 0.2 are bracketed EDGE_WIDEN bounds about
# the lookup of the grid before. The new interval points lie 0.525 ps
# above the boundary.

def bent(kind, edge, x, y):
    if kind == "setup":
        return 2 * PS + 10 * PS * x + 210 * PS * y * y + (3 * PS if edge == "fall" else 0.0)
    return smooth(kind, edge, x, y)


def test_boundary_bent_along_index_2_refines_index_2_alone(monkeypatch, hd):
    boundary = Boundary(monkeypatch, bent)
    setup, hold = constraints.characterise(synthetic_cell(), CORNER, hd, PROBE, "D", RELTOL)

    assert boundary.labels == [label(), label("_judged"), label("_round1"), label("_judged_round1")]

    # every point judged, the lookup of setup above it by the bend
    for item, side in zip(boundary.decks[1], boundary.sides[1]):
        bend = 0.0
        if item["kind"] == "setup":
            bend = {0.2: 2.1 * PS, 0.06: 0.336 * PS}.get(round(item["index_2"], 9), 0.0)
        assert midpoint(item) - bent(*key(item)) == pytest.approx(bend, rel=0, abs=1e-6 * PS)
        assert side == (-1 if bend > 2 * PS else 0)

    # the new grid points, each bracketed EDGE_WIDEN bounds about the lookup of the grid before
    assert rounded(boundary.points(2)) == rounded(("setup", x, 0.2) for x in INDEX_1)
    for item in boundary.decks[2]:
        assert item["bounded"] and item["high"] - item["low"] == near(2 * constraints.EDGE_WIDEN * 2 * PS)
        assert midpoint(item) - bent(*key(item)) == pytest.approx(2.1 * PS, rel=0, abs=1e-6 * PS)
    assert boundary.sides[2] == [0] * 6

    # index_1 as the kit has it
    assert (setup["index_1"], setup["index_2"]) == (INDEX_1, [0.02, 0.1, 0.2, 0.3])
    assert (hold["index_1"], hold["index_2"]) == (INDEX_1, INDEX_2)
    new = ([(x, y) for x in (0.255, 1.0) for y in (0.15, 0.2, 0.25)]
           + [(x, y) for x in INDEX_1 for y in (0.15, 0.25)])
    assert rounded(boundary.points(3)) == rounded(("setup", x, y) for x, y in new)
    for item in boundary.decks[3]:
        bend = 0.525 * PS if round(item["index_2"], 9) in (0.15, 0.25) else 0.0
        assert midpoint(item) - bent(*key(item)) == pytest.approx(bend, rel=0, abs=1e-6 * PS)
    assert boundary.sides[3] == [0] * 24

    # new grid values as written, each grid point bisected once
    for row, x in enumerate(INDEX_1):
        assert setup["tables"]["rise_constraint"][row][2] == near(bent("setup", "rise", x, 0.2))
    bisected_points = [point for number in (0, 2) for point in rounded(boundary.points(number))]
    assert len(bisected_points) == len(set(bisected_points))

    # judged again only where the lookup moved, at the old centres now on the new grid line
    again = set(rounded(boundary.points(1))) & set(rounded(boundary.points(3)))
    assert again == set(rounded(("setup", x, 0.2) for x in (0.255, 1.0)))
    assert all(check["passed"] for check in setup["between"] + hold["between"])


# Setup steps from 50 ps to 100 ps at a clock slew of 0.3 and is flat along
# the data slew, so only points along index_1 miss and only index_1 is
# refined, with no edges deck. The step lies between grid points in every
# round, so each round's new grid points lie outside the brackets about the
# lookup of the grid before and are bisected in full, and the points beside
# the step miss in every round. After the last round the points of that
# round still missing, the centres and edge midpoints at a clock slew of
# 0.3009375, are bisected in full, and their lookups miss by 25 ps.

def stepped(kind, edge, x, y):
    if kind == "setup":
        return 50 * PS if x < 0.3 else 100 * PS
    return smooth(kind, edge, x, y)


def test_points_missing_after_the_last_round_are_bisected_in_full(monkeypatch, hd):
    boundary = Boundary(monkeypatch, stepped)
    setup, hold = constraints.characterise(synthetic_cell(), CORNER, hd, PROBE, "D", RELTOL)

    rounds = [f"_round{number}" for number in range(1, constraints.ROUNDS + 1)]
    decks = [label(), label("_judged")]
    decks += [label(suffix) for number in rounds for suffix in (number, f"_full{number}", f"_judged{number}")]
    assert boundary.labels == decks + [label("_missed")]

    # each round's new grid points outside their brackets, then bisected in full
    for number in range(1, constraints.ROUNDS + 1):
        bracketed, full = 3 * number - 1, 3 * number
        assert all(boundary.sides[bracketed]) and not any(boundary.sides[full])
        assert boundary.points(bracketed) == boundary.points(full)
        assert all(item["bounded"] for item in boundary.decks[bracketed])
        assert not any(item["bounded"] for item in boundary.decks[full])
    assert rounded(boundary.points(2)) == rounded(("setup", 0.255, y) for y in INDEX_2)
    assert rounded(boundary.points(5)) == rounded(("setup", 0.3775, y) for y in INDEX_2)

    # points missed in every round
    judging = [number for number, name in enumerate(boundary.labels) if "_judged" in name]
    assert len(judging) == constraints.ROUNDS + 1
    assert all(any(boundary.sides[number]) for number in judging)

    # the points missed in the last round, each unbounded
    last = [point for point, rise, fall in zip(boundary.points(-2), boundary.sides[-2][::2], boundary.sides[-2][1::2])
            if rise or fall]
    assert rounded(last) == rounded(("setup", 0.3009375, y) for y in (0.02, 0.06, 0.1, 0.2, 0.3))
    assert boundary.points(-1) == last
    assert not any(item["bounded"] for item in boundary.decks[-1])

    # their failed checks carry the measured miss
    assert setup["index_1"] == pytest.approx([0.01, 0.255, 0.285625, 0.31625, 0.3775, 0.5, 1.5])
    assert setup["index_2"] == INDEX_2
    missed = [check for check in setup["between"] if not check["passed"]]
    assert rounded(("setup", check["index_1"], check["index_2"]) for check in missed) == \
           rounded(("setup", x, y) for _, x, y in last for _ in constraints.EDGES)
    assert all((check["direct"], check["error"]) == (near(100 * PS), near(-25 * PS)) for check in missed)
    assert all(check["passed"] for check in hold["between"])
    assert (hold["index_1"], hold["index_2"]) == (INDEX_1, INDEX_2)


# -----------------------------------------------------------------------------
# Largest over the held sets
# -----------------------------------------------------------------------------
# SCE of the scan cell runs under two tables of held levels, told apart by
# the instance line. Falling data is 10 ps later under either table.

@pytest.mark.parametrize("first, second, larger", [
    (3 * PS,   -1 * PS,  3 * PS),
    (-1 * PS,  3 * PS,   3 * PS),
    (-4 * PS,  -1 * PS,  -1 * PS),
    (-1 * PS,  -4 * PS,  -1 * PS),
], ids=["first_larger", "second_larger", "first_negative_larger", "second_negative_larger"])
def test_measure_takes_the_largest_over_the_held_sets(monkeypatch, hd, first, second, larger):
    labels = []

    def simulate(deck, label):
        labels.append(label)
        value = first if FIRST_LINE + "\n" in deck else second
        return Run([("constraint", {"case": 0.0, "hi": value}),
                    ("constraint", {"case": 1.0, "hi": value + 10 * PS})], False, "stub")

    monkeypatch.setattr(constraints, "simulate", simulate)
    found = constraints.measure(scan_cell(), CORNER, hd, PROBE, "SCE", RELTOL, [("setup", 0.5, 0.5)], "centre")

    assert labels == [f"centre_{SCAN}_SCE_D0_SCD1_{CORNER}", f"centre_{SCAN}_SCE_D1_SCD0_{CORNER}"]
    assert found == {("setup", "rise", 0.5, 0.5): near(larger), ("setup", "fall", 0.5, 0.5): near(larger + 10 * PS)}


@pytest.mark.parametrize("outside", [-1.0, 1.0], ids=["below", "above"])
def test_measure_fails_on_a_record_outside_its_bracket(monkeypatch, hd, outside):
    records = [("constraint", {"case": 0.0, "hi": 5 * PS, "outside": 0.0}),
               ("constraint", {"case": 1.0, "hi": 5 * PS, "outside": outside})]
    monkeypatch.setattr(constraints, "simulate", lambda deck, label: Run(list(records), False, "stub"))
    with pytest.raises(SimulationError, match="stasync_test_step D: constraint case 1 came back outside"):
        constraints.measure(synthetic_cell(), CORNER, hd, PROBE, "D", RELTOL, [("hold", 0.5, 0.1)], "centre")


# -----------------------------------------------------------------------------
# Bounded and judged cases
# -----------------------------------------------------------------------------
# An edge case brackets its lookup give or take EDGE_WIDEN bounds: 100 ps
# with rising data, 20 ps either side, and -10 ps with falling data, 8 ps
# either side on the 2 ps floor. A judging case brackets the direct values
# that its lookup accepts: 95.238 ps to 105.263 ps, and -12 ps to -8 ps.
# Each boundary lies 0.01 ps inside or past one end.

AROUND = {("hold", "rise", 0.5, 0.1): 100 * PS, ("hold", "fall", 0.5, 0.1): -10 * PS}


@pytest.mark.parametrize("rise, fall, side", [
    (119.99,  -2.01,   0),
    (120.01,  -1.99,   1),
    (80.01,   -17.99,  0),
    (79.99,   -18.01,  -1),
], ids=["inside_high", "past_high", "inside_low", "past_low"])
def test_measure_brackets_an_edge_point_edge_widen_bounds_about_its_lookup(monkeypatch, hd, rise, fall, side):
    boundary = Boundary(monkeypatch, lambda kind, edge, x, y: (rise if edge == "rise" else fall) * PS)
    values, outside = constraints.measure(synthetic_cell(), CORNER, hd, PROBE, "D", RELTOL, [("hold", 0.5, 0.1)],
                                          "edges", AROUND)

    assert [(item["bounded"], item["low"], item["high"]) for item in boundary.decks[0]] == [
        (True, near(80 * PS), near(120 * PS)), (True, near(-18 * PS), near(-2 * PS))]
    assert "\n  while hi - lo > 1e-13\n" in boundary.texts[0]
    if side:
        assert (values, outside) == ({}, {point: side for point in AROUND})
    else:
        assert values == {("hold", "rise", 0.5, 0.1): near(rise * PS), ("hold", "fall", 0.5, 0.1): near(fall * PS)}
        assert outside == {}


@pytest.mark.parametrize("rise, fall, passed", [
    (105.253,  -8.01,   True),
    (105.273,  -7.99,   False),
    (95.248,   -11.99,  True),
    (95.228,   -12.01,  False),
], ids=["inside_high", "past_high", "inside_low", "past_low"])
def test_judge_gives_the_verdict_of_the_bracket_ends(monkeypatch, hd, rise, fall, passed):
    boundary = Boundary(monkeypatch, lambda kind, edge, x, y: (rise if edge == "rise" else fall) * PS)
    verdicts = constraints.judge(synthetic_cell(), CORNER, hd, PROBE, "D", RELTOL, [("hold", 0.5, 0.1)],
                                 "judged", AROUND)

    assert [(item["bounded"], item["low"], item["high"]) for item in boundary.decks[0]] == [
        (True, near(100 / 1.05 * PS), near(100 / 0.95 * PS)), (True, near(-12 * PS), near(-8 * PS))]
    assert "\n  while hi - lo > 1\n" in boundary.texts[0]
    assert verdicts == {key: (value, passed) for key, value in AROUND.items()}


# SCE's two tables bracket the same lookup, 20 ps give or take 8 ps. The
# largest value lies above the bracket where either table's does and below
# it where both do; where one lies below, it is the other's value inside.

INSIDE = 21 * PS
ABOVE  = 30 * PS
BELOW  = 10 * PS


@pytest.mark.parametrize("first, second, value, side", [
    (ABOVE,   INSIDE,  None,    1),
    (INSIDE,  ABOVE,   None,    1),
    (BELOW,   BELOW,   None,    -1),
    (BELOW,   INSIDE,  INSIDE,  0),
    (INSIDE,  BELOW,   INSIDE,  0),
], ids=["first_above", "second_above", "both_below", "first_below", "second_below"])
def test_bounded_centre_takes_its_side_over_the_held_sets(monkeypatch, hd, first, second, value, side):
    labels = []

    def simulate(deck, label):
        labels.append(label)
        boundary = first if FIRST_LINE + "\n" in deck else second
        return Run(bisected(deck, lambda case: boundary), False, "stub")

    monkeypatch.setattr(constraints, "simulate", simulate)
    around = {("setup", edge, 0.5, 0.5): 20 * PS for edge in constraints.EDGES}
    values, outside = constraints.measure(scan_cell(), CORNER, hd, PROBE, "SCE", RELTOL, [("setup", 0.5, 0.5)],
                                          "centres", around)

    assert labels == [f"centres_{SCAN}_SCE_D0_SCD1_{CORNER}", f"centres_{SCAN}_SCE_D1_SCD0_{CORNER}"]
    if side:
        assert (values, outside) == ({}, {point: side for point in around})
    else:
        assert (values, outside) == ({point: near(value) for point in around}, {})


def test_bounded_centre_fails_on_a_side_the_deck_cannot_give(monkeypatch, hd):
    records = [("constraint", {"case": 0.0, "hi": 5 * PS, "outside": 2.0}),
               ("constraint", {"case": 1.0, "hi": 5 * PS, "outside": 0.0})]
    monkeypatch.setattr(constraints, "simulate", lambda deck, label: Run(list(records), False, "stub"))
    with pytest.raises(SimulationError, match=r"constraint case 0 came back outside its bracket \(2\)"):
        constraints.measure(synthetic_cell(), CORNER, hd, PROBE, "D", RELTOL, [("hold", 0.5, 0.1)], "centres", AROUND)


# -----------------------------------------------------------------------------
# Bounded cases in the deck
# -----------------------------------------------------------------------------
# The rising case is bounded, the falling one plain. Only a plain case stops
# the deck at a bracket end on the wrong side; the reference run stops it in
# either.

def test_bounded_case_records_its_side_instead_of_quitting(hd):
    items = constraints.cases_for(synthetic_cell(), hd, PROBE, [("setup", 0.5, 0.1)])
    items[0]["bounded"] = True
    text = constraints.render(synthetic_cell(), CORNER, hd, PROBE, "D", RELTOL, items, constraints.RESOLUTION)
    bounded, plain = [section.split("* bracket ends")[1] for section in re.split(r"^\* case \d+: ", text,
                                                                               flags=re.M)[1:]]

    # bounded: the side, no failure record
    assert "\n  let outside = -1\n" in bounded and "\n    let outside = 1\n" in bounded
    assert "quit" not in bounded and "record failure" not in bounded

    # plain: a failure record and quit at either end
    assert "print case low_end delay reference\n" in plain and "print case high_end delay reference\n" in plain
    assert plain.count("echo STASYNC record failure\n") == plain.count("quit\n") == 2
    assert "let outside = -1" not in plain and "let outside = 1" not in plain

    # both bisect only inside the bracket and print the side
    for section in (bounded, plain):
        assert "\nif outside = 0\n  while hi - lo > 1e-13\n" in section
        assert section.count("print case hi lo reference steps outside\n") == 1

    # every block closed
    lines = [line.strip() for line in text.splitlines()]
    assert sum(line.startswith(("if ", "while ")) for line in lines) == lines.count("end")


# -----------------------------------------------------------------------------
# Saddle between grid points
# -----------------------------------------------------------------------------
# A saddle bends by the same amount along both slews with opposite signs, so
# on an index of equal intervals the bilinear error cancels at every
# interval centre while the midpoints of the interval edges miss: at 0.75,
# 1.5 the lookup lies 2.5 ps above a 12.5 ps boundary against its 2 ps
# bound. The edge midpoints are judged with the centres, so both axes are
# refined until every point between grid points passes.

SADDLE_INDEX = [0.5, 1.0, 1.5]


def saddle(kind, edge, x, y):
    return 80 * PS + 40 * PS * (x * x - y * y)


def test_saddle_between_grid_points_within_the_bound_at_edge_midpoints(monkeypatch, hd):
    boundary = Boundary(monkeypatch, saddle)
    setup, _ = constraints.characterise(readers_cell(SADDLE_INDEX, SADDLE_INDEX), CORNER, hd, PROBE, "D", RELTOL)

    judged = boundary.points(1).index(("setup", 0.75, 1.5))
    assert boundary.sides[1][2 * judged] == -1
    assert len(setup["index_1"]) > 3 and len(setup["index_2"]) > 3

    index_1, index_2 = setup["index_1"], setup["index_2"]
    table = setup["tables"]["rise_constraint"]
    misses = []
    for check in constraints.centres(index_1, index_2):
        interval = {"row": check[0], "column": check[1]}
        for side in constraints.interval_points(index_1, index_2, interval):
            for x, y in side:
                direct = saddle("setup", "rise", x, y)
                error = constraints.bilinear(index_1, index_2, table, x, y) - direct
                if abs(error) > constraints.bound(direct):
                    misses.append(f"{x:g}, {y:g}: {error / PS:+.2f} ps against {constraints.bound(direct) / PS:.2f} ps")
    assert not misses, "\n".join(misses)


# -----------------------------------------------------------------------------
# Bends between the judged points
# -----------------------------------------------------------------------------
# A bend that is not even about the midpoint of an interval strays furthest
# from the lookup away from the centre and the edge midpoints. A hold with
# a kink at a data slew of 0.1 misses at 0.01, 0.1 by +2.94 ps against
# 2 ps while every judged point passes, and a setup with a tanh step of
# 8 ps at a clock slew of 0.255 misses at 0.204, 0.01 by +5.81 ps against
# 2.74 ps where every judged point lies on it. Listed as
# stasync:constraint:off_midpoint_bends.

BEND_INDEX = [0.01, 0.5, 1.5]


def kinked(kind, edge, x, y):
    if kind == "hold":
        return -20 * PS - 8 * PS * x + 12 * PS * y + 40 * PS * max(0.0, y - 0.1)
    return smooth(kind, edge, x, y)


def stepped_smoothly(kind, edge, x, y):
    if kind == "setup":
        return 60 * PS + 10 * PS * x + 30 * PS * y + 8 * PS * math.tanh((x - 0.255) / 0.03)
    return smooth(kind, edge, x, y)


@pytest.mark.xfail(reason="listed miss stasync:constraint:off_midpoint_bends", strict=True, raises=AssertionError)
@pytest.mark.parametrize("shape, arc, point", [
    (kinked,            1, (0.01, 0.1)),
    (stepped_smoothly,  0, (0.204, 0.01)),
], ids=["kink", "tanh_step"])
def test_bend_between_judged_points_within_the_bound(monkeypatch, hd, shape, arc, point):
    Boundary(monkeypatch, shape)
    arcs = constraints.characterise(readers_cell(BEND_INDEX, BEND_INDEX), CORNER, hd, PROBE, "D", RELTOL)

    written = arcs[arc]
    kind = written["timing_type"].split("_")[0]
    looked_up = constraints.bilinear(written["index_1"], written["index_2"],
                                     written["tables"]["rise_constraint"], *point)
    direct = shape(kind, "rise", *point)
    assert abs(looked_up - direct) <= constraints.bound(direct), \
        f"{looked_up / PS:.2f} ps against {direct / PS:.2f} ps, bound {constraints.bound(direct) / PS:.2f} ps"


# -----------------------------------------------------------------------------
# Kinds refined in different rounds
# -----------------------------------------------------------------------------
# Setup steps as above and is refined in every round, hold bends along the
# data slew and is refined once. Each new grid point of either kind is
# bracketed about the lookup that the round before judged there, on the
# grid of its own kind before that round's refinement.

def stepped_and_bent(kind, edge, x, y):
    if kind == "setup":
        return stepped(kind, edge, x, y)
    return bent("setup", edge, x, y)


def test_new_grid_points_bracketed_about_the_lookup_judged_the_round_before(monkeypatch, hd):
    boundary = Boundary(monkeypatch, stepped_and_bent)
    judged = []
    judge = constraints.judge

    def recording(*arguments):
        judged.append(dict(arguments[-1]))
        return judge(*arguments)

    monkeypatch.setattr(constraints, "judge", recording)
    setup, hold = constraints.characterise(synthetic_cell(), CORNER, hd, PROBE, "D", RELTOL)
    assert (hold["index_1"], hold["index_2"]) == (INDEX_1, [0.02, 0.1, 0.2, 0.3])
    assert len(setup["index_1"]) == 3 + constraints.ROUNDS

    # every bracketed grid deck against the judging deck before it
    bracketed = [label(f"_round{number}") for number in range(1, constraints.ROUNDS + 1)]
    assert [name for name in boundary.labels if name in bracketed] == bracketed
    kinds = set()
    for name in bracketed:
        number = boundary.labels.index(name)
        before = judged[sum("_judged" in earlier for earlier in boundary.labels[:number]) - 1]
        for item in boundary.decks[number]:
            kinds.add(item["kind"])
            assert midpoint(item) == near(before[key(item)])
    assert kinds == {"setup", "hold"}
