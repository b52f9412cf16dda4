# =============================================================================
# constraints.py
# Setup and hold tables of flip-flops and latches
# =============================================================================

import math
from dataclasses import dataclass

from stasync.characterise import decks
from stasync.characterise.ngspice import SimulationError, simulate
from stasync.characterise.probe import reference

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

PUSH_OUT    = 1.10       # clock-to-Q allowed, D-to-Q in a latch's setup, as a multiple of its reference
RESOLUTION  = 0.1e-12    # bisection stops at this bracket (s)
STORE_AT    = 0.1e-9     # first clock pulse, which stores the opposite level
STORE_RAMP  = 20e-12
STORE_HIGH  = 3          # ... high (low for a latch) for this many probe delays
MARGIN      = 0.2e-9
REFERENCE   = 2          # setup reference data edge, in bracket ends ahead of the clock
RETURN      = 1e-9       # data return edge, after the run and the latest data edge
BOUND_PCT   = 5.0        # between grid points: 5% of the direct value or 2 ps
BOUND_PS    = 2.0
EDGE_WIDEN  = 4.0        # edge bracket about the lookup, in bounds; its values become grid points
ROUNDS      = 4          # rounds of index points added between grid points

KINDS = ("setup", "hold")
EDGES = ("rise", "fall")

# Fail a latch's hold when Q moves from the captured level by more than this
# share of the supply after the gate falls. A closed latch's Q should not
# move. One that starts to follow D is disturbed, even where Q settles back
# to the captured level.
DISTURBANCE = 0.1

EDGE_LEVELS = {"rise": 1, "fall": 0}
CLOCK_EDGES = {"rising": "rise", "falling": "fall"}     # capture edge, as a ramp's edge


# -----------------------------------------------------------------------------
# Time step
# -----------------------------------------------------------------------------
# ngspice holds the truncation error of every capacitor's charge to trtol
# times reltol times the larger of the charge and chgtol. Its default chgtol
# of 1e-14 C exceeds the charge on any node of these cells, so that bound is
# loose and the cap sets most steps, which moves a boundary by up to 4 ps at
# slow slews. At 1e-17 C the bound follows each node's own charge. The
# trapezoidal rule then takes fewer steps than gear at the same trtol, and
# the cap only spans the quiet stretches of the run.

@dataclass(frozen=True)
class Step:
    """Time-step control of a constraint run: integration method, ngspice tolerances and cap."""
    method: str
    trtol: float
    chgtol: float
    share: int           # largest step, as a share of the run; at least 1 ps

    def __post_init__(self):
        if self.method not in ("trap", "gear"):
            raise ValueError(f"integration method {self.method!r} is neither trap nor gear")
        if not (self.trtol > 0 and self.chgtol > 0 and self.share > 0):
            raise ValueError(f"step {self} needs a positive trtol, chgtol and share")

    def tmax(self, stop):
        return max(1e-12, stop / self.share)


STEP = Step("trap", 7, 1e-17, 200)


def case(kind, edge, clock_ramp, data_ramp, probe, sense=1, step=STEP):
    """Times of one bisection; the bracket ends are checked by the deck itself.

    edge is the data pin's own edge. sense is 1 where Q captures the pin's
    level and -1 where it captures the opposite. step is the time-step
    control, which the deck takes from its cases.
    """
    delay = max(probe.rise, probe.fall)
    high = clock_ramp / 2 + data_ramp + 2 * delay
    low = -(clock_ramp / 2 + data_ramp / 2 + delay)

    # setup reference far ahead, still after the storing pulse
    ahead = REFERENCE * high if kind == "setup" else high
    width = ahead + 1.5 * data_ramp + MARGIN
    fall_end = STORE_AT + 2 * STORE_RAMP + STORE_HIGH * delay
    clock = fall_end + width + clock_ramp / 2
    settled = clock + clock_ramp / 2 + 3 * delay
    stop = settled + (high + data_ramp / 2 if kind == "hold" else data_ramp / 2)

    # return the data after the run and after a late setup edge, which can outlast the run
    back = stop + data_ramp + RETURN
    item = {
        "kind": kind, "edge": edge, "clock_ramp": clock_ramp, "data_ramp": data_ramp,
        "width": width, "clock": clock, "stop": stop, "low": low, "high": high,
        "tmax": step.tmax(stop), "step": step, "bounded": False,
    }
    new = EDGE_LEVELS[edge]
    if kind == "setup":
        # the data edge under test is the capture edge itself
        item.update(v0=1 - new, v1=new, td1=clock - ahead, td2=back)
    else:
        # the data edge under test follows the clock and leaves the level the clock saw
        item.update(v0=new, v1=1 - new, td1=fall_end + data_ramp / 2 + 20e-12, td2=back)

    # Q takes v1, or its opposite for a negative sense
    item["captured"] = item["v1"] if sense > 0 else 1 - item["v1"]
    return item


def check_cases(found, items, what):
    """Fail unless every record names a case of items and no case comes back twice."""
    seen = set()
    for values in found:
        if "case" not in values or "hi" not in values:
            raise SimulationError(f"{what} record without its case or hi: {values}")
        number = values["case"]
        if number != int(number) or not 0 <= number < len(items):
            raise SimulationError(f"{what} case {number:g} is not in the deck")
        if number in seen:
            raise SimulationError(f"{what} case {number:g} came back twice")
        seen.add(number)


def kit_index(cell, pin):
    """The kit's setup index of pin, on the cell's capture edge."""
    return cell.kit.indices(pin, cell.clock, f"setup_{cell.edge}")


# -----------------------------------------------------------------------------
# Grid and the points between it
# -----------------------------------------------------------------------------
# Each table is bisected at its grid points. Between them STA's bilinear
# lookup is judged at the centre of every interval and at the midpoint of
# each of its edges, where a boundary curved evenly along either axis or
# twisted between both strays furthest from it. A bend that is not even
# about the midpoint can stray further elsewhere (signoff/pending). A
# judging case runs only the two ends of the bracket of direct values whose
# bound holds the lookup: the low end must fail and the high end pass. The
# bound is 5% of the direct value or 2 ps.
#
# Where a point of an interval misses, an axis gains the interval's midpoint
# where a judged edge midpoint on it misses. Where only the centre misses,
# the midpoints of the four edges are bracketed about the lookup along their
# edge, EDGE_WIDEN bounds either side, and bisected, and the axis whose edge
# points miss by the larger share gains it. The next round brackets each
# new grid point about the lookup of the grid before, EDGE_WIDEN bounds
# either side, bisects one outside in full, and judges the points of the
# new intervals, reusing the direct values found and the verdicts given so
# far. A point still missing after the last round is bisected in full, so
# that its miss is measured.

LOOKUP_MATCH = 1e-18     # a verdict stands for a lookup that moved by at most this (s)


def bound(value):
    """5% of a direct value or 2 ps, whichever is larger."""
    return max(BOUND_PCT / 100 * abs(value), BOUND_PS * 1e-12)


def accepted(looked_up):
    """(low, high) of the direct values whose bound holds a lookup.

    The union of the lookup give or take 2 ps and the direct values within
    5% of themselves of it.
    """
    share = BOUND_PCT / 100
    floor = BOUND_PS * 1e-12
    if looked_up >= 0:
        return min(looked_up - floor, looked_up / (1 + share)), max(looked_up + floor, looked_up / (1 - share))
    return min(looked_up - floor, looked_up / (1 - share)), max(looked_up + floor, looked_up / (1 + share))


def midpoint(low, high):
    return (low + high) / 2


def grid(index_1, index_2):
    return [(x, y) for x in index_1 for y in index_2]


def centres(index_1, index_2):
    """(row, column, x, y) of the centre of every interval of an index."""
    return [(row, column, midpoint(index_1[row], index_1[row + 1]), midpoint(index_2[column], index_2[column + 1]))
            for row in range(len(index_1) - 1) for column in range(len(index_2) - 1)]


def interval_points(index_1, index_2, check):
    """Midpoints of an interval's edges: (along index_1, along index_2), two points each."""
    row, column = check["row"], check["column"]
    x0, x1, y0, y1 = index_1[row], index_1[row + 1], index_2[column], index_2[column + 1]
    return ([(midpoint(x0, x1), y0), (midpoint(x0, x1), y1)],
            [(x0, midpoint(y0, y1)), (x1, midpoint(y0, y1))])


def judged_points(index_1, index_2):
    """(row, column, x, y) of every interval's centre, then its four edge midpoints.

    An edge midpoint shared by two intervals is named by both.
    """
    points = []
    for row, column, x, y in centres(index_1, index_2):
        along_1, along_2 = interval_points(index_1, index_2, {"row": row, "column": column})
        points += [(row, column, x, y)] + [(row, column, *point) for point in along_1 + along_2]
    return points


def interval(index, value):
    """The interval of an ascending index that holds value; the end one beyond its ends."""
    if len(index) < 2:
        raise ValueError(f"an index of {len(index)} points has no interval")
    if any(low >= high for low, high in zip(index, index[1:])):
        raise ValueError(f"index {index} does not ascend")
    for number in range(len(index) - 2):
        if value < index[number + 1]:
            return number
    return len(index) - 2


def bilinear(index_1, index_2, table, x, y):
    """Value of table at (x, y) as STA looks it up: bilinear in its interval."""
    row, column = interval(index_1, x), interval(index_2, y)
    x0, x1 = index_1[row], index_1[row + 1]
    y0, y1 = index_2[column], index_2[column + 1]
    u, v = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * table[row][column] + (1 - u) * v * table[row][column + 1]
            + u * (1 - v) * table[row + 1][column] + u * v * table[row + 1][column + 1])


def table_of(found, kind, edge, index_1, index_2):
    return [[found[(kind, edge, x, y)] for y in index_2] for x in index_1]


def lookups(found, axes, points):
    """STA's lookup at (kind, x, y) points, keyed (kind, edge, x, y), on each kind's grid."""
    return {(kind, edge, x, y): bilinear(*axes[kind], table_of(found, kind, edge, *axes[kind]), x, y)
            for kind, x, y in points for edge in EDGES}


def verdict(found, verdicts, key, looked_up):
    """True or False where a lookup is judged already, else None.

    A direct value judges any lookup. A verdict of a judging case stands
    while the lookup it judged stays within LOOKUP_MATCH.
    """
    if key in found:
        return abs(looked_up - found[key]) <= bound(found[key])
    if key in verdicts and abs(verdicts[key][0] - looked_up) <= LOOKUP_MATCH:
        return verdicts[key][1]
    return None


def to_judge(found, verdicts, axes):
    """(kind, x, y) of every point between grid points not judged yet, each once, with their lookups."""
    points = sorted({(kind, x, y) for kind, (index_1, index_2) in axes.items()
                     for _, _, x, y in judged_points(index_1, index_2)})
    around = lookups(found, axes, points)
    points = [point for point in points
              if any(verdict(found, verdicts, (point[0], edge, *point[1:]), around[(point[0], edge, *point[1:])])
                     is None for edge in EDGES)]
    return points, around


def missed_intervals(found, verdicts, kind, index_1, index_2):
    """{"row", "column"} of each interval with a point whose lookup misses, each once."""
    table = {edge: table_of(found, kind, edge, index_1, index_2) for edge in EDGES}
    missed = []
    for row, column, x, y in judged_points(index_1, index_2):
        check = {"row": row, "column": column}
        if check in missed:
            continue
        for edge in EDGES:
            key = (kind, edge, x, y)
            passed = verdict(found, verdicts, key, bilinear(index_1, index_2, table[edge], x, y))
            if passed is None:
                raise ValueError(f"{kind} {edge} at {x:g}, {y:g} is not judged")
            if not passed:
                missed.append(check)
                break
    return missed


def between(found, verdicts, kind, index_1, index_2):
    """The lookup against its bound at every point between grid points of both tables of an arc.

    A point with a direct value gives its error and bound. One judged by
    the ends of its bracket gives the bracket, low and high, which passed.
    """
    checks, seen = [], set()
    for edge in EDGES:
        table = table_of(found, kind, edge, index_1, index_2)
        for _, _, x, y in judged_points(index_1, index_2):
            if (edge, x, y) in seen:
                continue
            seen.add((edge, x, y))
            key = (kind, edge, x, y)
            looked_up = bilinear(index_1, index_2, table, x, y)
            check = {"edge": edge, "index_1": x, "index_2": y, "looked_up": looked_up}
            if key in found:
                direct = found[key]
                error = looked_up - direct
                check.update(direct=direct, error=error, bound=bound(direct), passed=abs(error) <= bound(direct))
            elif verdict(found, verdicts, key, looked_up):
                low, high = accepted(looked_up)
                check.update(low=low, high=high, passed=True)
            else:
                raise ValueError(f"{kind} {edge} at {x:g}, {y:g} missed without a direct value")
            checks.append(check)
    return checks


def edge_points(index_1, index_2, missed):
    """(x, y) of the edge midpoints of every missed interval, each once."""
    return sorted({point for check in missed for side in interval_points(index_1, index_2, check)
                   for point in side})


def edge_misses(found, verdicts, around, kind, index_1, index_2, check):
    """(along index_1, along index_2): whether a judged edge midpoint of an interval misses on either data edge."""
    return tuple(any(verdict(found, verdicts, (kind, edge, x, y), around[(kind, edge, x, y)]) is False
                     for x, y in side for edge in EDGES)
                 for side in interval_points(index_1, index_2, check))


def edge_shares(found, outside, verdicts, around, kind, points):
    """Share of its bound by which the lookup misses at each (x, y) edge point, worst data edge.

    A point outside its bracket, or judged to miss, misses by more than its
    whole bound. A point judged to pass and not bisected counts as 0.
    """
    shares = {}
    for x, y in points:
        for edge in EDGES:
            key = (kind, edge, x, y)
            if key in outside:
                share = math.inf
            elif key in found:
                share = abs(around[key] - found[key]) / bound(found[key])
            elif verdict(found, verdicts, key, around[key]) is False:
                share = math.inf
            else:
                share = 0.0
            shares[(x, y)] = max(shares.get((x, y), 0.0), share)
    return shares


def refined(index_1, index_2, missed, shares=None):
    """Axes with the midpoint of each missed interval added where its edges need it.

    An interval adds its index_1 midpoint where an edge point along index_1
    misses, its index_2 midpoint likewise. Where no edge point misses, the
    axis whose edge points miss by the larger share gains it, both where the
    shares are equal or the edges were not judged.
    """
    rows, columns = set(), set()
    for check in missed:
        along_1, along_2 = interval_points(index_1, index_2, check)
        if shares is None:
            first = second = True
        else:
            share_1 = max(shares[point] for point in along_1)
            share_2 = max(shares[point] for point in along_2)
            first = share_1 > 1 or (share_2 <= 1 and share_1 >= share_2)
            second = share_2 > 1 or (share_1 <= 1 and share_2 >= share_1)
        if first:
            rows.add(along_1[0][0])
        if second:
            columns.add(along_2[0][1])
    return sorted(set(index_1) | rows), sorted(set(index_2) | columns)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def cases_for(cell, header, probe, points, sense=1):
    """Cases of (kind, x, y) points, x the clock slew and y the data slew in library units."""
    items = []
    for kind, x, y in points:
        for edge in EDGES:
            item = case(kind, edge, header.ramp(x, CLOCK_EDGES[cell.edge]), header.ramp(y, edge), probe, sense)
            item.update(index_1=x, index_2=y)
            items.append(item)
    return items


def render(cell, corner_name, header, probe, pin, reltol, items, resolution, held=None):
    """The deck of items, at the one time step that all of them were made with."""
    steps = {item.get("step") for item in items}
    if len(steps) != 1 or None in steps:
        raise ValueError(f"a deck needs cases made at one step, not {len(steps)} steps over {len(items)} cases")
    step = steps.pop()
    return decks.render(
        "constraint.sp",
        cell=cell.name, pin=pin, netlist=cell.netlist, reltol=decks.spice(reltol),
        method=step.method, trtol=decks.spice(step.trtol), chgtol=decks.spice(step.chgtol),
        instance=cell.driven(pin, held),
        load=reference(cell, header).load,
        input_fraction=header.thresholds["input_threshold_pct_rise"] / 100,
        output_fraction=header.thresholds["output_threshold_pct_rise"] / 100,
        push_out=PUSH_OUT, resolution=resolution, cases=items,
        latch=cell.kind == "latch", disturbance=DISTURBANCE,
        store_at=STORE_AT, store_ramp=STORE_RAMP,
        store_width=STORE_HIGH * max(probe.rise, probe.fall),
        **decks.corner_values(corner_name),
    )


def grid_points(axes, found=None):
    """(kind, x, y) of every grid point of each kind's axes not yet found on both edges."""
    found = {} if found is None else found
    return [(kind, x, y) for kind, (index_1, index_2) in axes.items() for x, y in grid(index_1, index_2)
            if any((kind, edge, x, y) not in found for edge in EDGES)]


def kit_axes(cell, pin, kinds=KINDS):
    index = kit_index(cell, pin)
    return {kind: (list(index["index_1"]), list(index["index_2"])) for kind in kinds}


def deck(cell, corner_name, header, probe, pin, reltol, points=None, held=None):
    """Deck of (kind, x, y) points of pin under one table of held levels, by default its only one.

    The points are by default every grid point of the kit's index, setup
    then hold.
    """
    held = cell.held(pin) if held is None else held
    points = grid_points(kit_axes(cell, pin)) if points is None else points
    items = cases_for(cell, header, probe, points, cell.sense(pin, held))
    return render(cell, corner_name, header, probe, pin, reltol, items, RESOLUTION, held), items


def run_label(cell, corner_name, pin, held, what):
    """Run name of a deck, with the held levels where pin has several tables."""
    levels = "".join(f"_{other}{level}" for other, level in held.items())
    return f"{what}_{cell.name}_{pin}{levels if len(cell.held_sets(pin)) > 1 else ''}_{corner_name}"


def subject(cell, pin, held):
    """Cell and pin in a message, with the held levels where pin has several tables."""
    levels = ", ".join(f"{other} = {level}" for other, level in held.items())
    return f"{cell.name} {pin}" + (f" with {levels}" if len(cell.held_sets(pin)) > 1 else "")


def measure(cell, corner_name, header, probe, pin, reltol, points, what, around=None, widen=EDGE_WIDEN):
    """Values of (kind, x, y) points on both data edges, keyed (kind, edge, x, y), in seconds.

    For setup and hold alike the larger value is the tighter requirement, so
    each point takes the largest over the held sets. around maps each key
    to a value that a bounded case brackets, widen bounds either side, or
    with widen None the direct values whose bound holds it, judged by the
    bracket ends alone. A second dictionary then holds the keys whose
    largest value lies outside the bracket, with the side, 1 above it or -1
    below it.
    """
    records = {}
    for held in cell.held_sets(pin) if points else []:
        items = cases_for(cell, header, probe, points, cell.sense(pin, held))
        for item in items if around is not None else []:
            value = around[(item["kind"], item["edge"], item["index_1"], item["index_2"])]
            low, high = accepted(value) if widen is None else (value - widen * bound(value), value + widen * bound(value))
            item.update(low=low, high=high, bounded=True)
        resolution = 1.0 if widen is None else RESOLUTION
        text = render(cell, corner_name, header, probe, pin, reltol, items, resolution, held)
        found = simulate(text, run_label(cell, corner_name, pin, held, what)).all("constraint")
        if len(found) != len(items):
            raise SimulationError(f"{subject(cell, pin, held)}: constraint deck gave {len(found)} "
                                  f"of {len(items)} cases")
        check_cases(found, items, f"{subject(cell, pin, held)}: constraint")
        for values in found:
            item = items[int(values["case"])]
            side = values.get("outside", 0)
            if side not in (-1, 0, 1) or (side and around is None):
                raise SimulationError(f"{subject(cell, pin, held)}: constraint case {values['case']:g} "
                                      f"came back outside its bracket ({side:g})")
            records.setdefault((item["kind"], item["edge"], item["index_1"], item["index_2"]), []).append(
                (side, values["hi"]))

    # the largest over the held sets: above if any is above, below if all are below
    values, outside = {}, {}
    for key, sides in records.items():
        inside = [value for side, value in sides if side == 0]
        if any(side > 0 for side, _ in sides):
            outside[key] = 1
        elif not inside:
            outside[key] = -1
        else:
            values[key] = max(inside)
    return (values, outside) if around is not None else values


def judge(cell, corner_name, header, probe, pin, reltol, points, what, around):
    """Verdicts on the lookups around at (kind, x, y) points, keyed (kind, edge, x, y): (lookup, passed)."""
    inside, outside = measure(cell, corner_name, header, probe, pin, reltol, points, what, around, None)
    return {key: (around[key], key in inside) for key in list(inside) + list(outside)}


# -----------------------------------------------------------------------------
# Arcs
# -----------------------------------------------------------------------------

def characterise(cell, corner_name, header, probe, pin, reltol, kinds=KINDS):
    """Setup and hold arcs of one data pin on the capture edge, in seconds, in the order of kinds.

    Each arc starts on the kit's index and gains index points between grid
    points for at most ROUNDS rounds. An arc whose lookup still misses
    keeps its between checks, failed, for the writer to leave it out.
    """
    axes = kit_axes(cell, pin, kinds)
    found, verdicts = {}, {}
    label = f"constraint_{'_'.join(kinds)}"
    previous = None
    for round_number in range(ROUNDS + 1):
        suffix = f"_round{round_number}" if round_number else ""

        # new grid points bracketed about the lookup of the grid before, those outside bisected in full
        points, full = grid_points(axes, found), label
        if previous is not None and points:
            values, outside = measure(cell, corner_name, header, probe, pin, reltol, points, f"{label}{suffix}",
                                      lookups(found, previous, points))
            found.update(values)
            points, full = sorted({key[0:1] + key[2:] for key in outside}), f"{label}_full{suffix}"
        found.update(measure(cell, corner_name, header, probe, pin, reltol, points, full))

        # the lookup judged between grid points
        points, around = to_judge(found, verdicts, axes)
        verdicts.update(judge(cell, corner_name, header, probe, pin, reltol, points,
                              f"{label}_judged{suffix}", around))

        missed = {kind: missed_intervals(found, verdicts, kind, *axes[kind]) for kind in kinds}
        if round_number == ROUNDS or not any(missed.values()):
            break

        # edge midpoints bisected where only the centre of an interval misses
        edges = [(kind, x, y) for kind in kinds for x, y in edge_points(*axes[kind], missed[kind])]
        around = lookups(found, axes, edges)
        centre_only = {kind: [check for check in missed[kind]
                              if not any(edge_misses(found, verdicts, around, kind, *axes[kind], check))]
                       for kind in kinds}
        points = [(kind, x, y) for kind in kinds for x, y in edge_points(*axes[kind], centre_only[kind])
                  if any((kind, edge, x, y) not in found for edge in EDGES)]
        values, sides = measure(cell, corner_name, header, probe, pin, reltol, points,
                                f"{label}_edges{suffix}", around)
        found.update(values)

        previous = dict(axes)
        for kind in kinds:
            if missed[kind]:
                shares = edge_shares(found, sides, verdicts, around, kind,
                                     [point[1:] for point in edges if point[0] == kind])
                axes[kind] = refined(*axes[kind], missed[kind], shares)

    # points still missing after the last round, bisected in full
    points = []
    for kind in kinds:
        index_1, index_2 = axes[kind]
        table = {edge: table_of(found, kind, edge, index_1, index_2) for edge in EDGES}
        points += sorted({(kind, x, y) for _, _, x, y in judged_points(index_1, index_2) for edge in EDGES
                          if (kind, edge, x, y) not in found
                          and not verdict(found, verdicts, (kind, edge, x, y),
                                          bilinear(index_1, index_2, table[edge], x, y))})
    if points:
        found.update(measure(cell, corner_name, header, probe, pin, reltol, points, f"{label}_missed"))

    arcs = []
    for kind in kinds:
        index_1, index_2 = axes[kind]
        arcs.append({
            "pin": pin, "related_pin": cell.clock, "timing_type": f"{kind}_{cell.edge}",
            "index_1": index_1, "index_2": index_2,
            "tables": {f"{edge}_constraint": table_of(found, kind, edge, index_1, index_2) for edge in EDGES},
            "between": between(found, verdicts, kind, index_1, index_2),
        })
    return arcs


# -----------------------------------------------------------------------------
# Second simulation at one grid point
# -----------------------------------------------------------------------------
# A written setup or hold value must pass, and the same value SHORTFALL
# tighter must fail. The deck's own bracket checks judge both, with no
# bisection step between them.

SHORTFALL = 2 * RESOLUTION


def verify_point(cell, corner_name, header, probe, pin, values, reltol, shortfall=SHORTFALL, held=None):
    """values: [(kind, edge, clock slew, data slew, seconds)] read back from a written library.

    Slews are in library units. held is the table of held levels, by default
    the pin's only one. A pin with several needs it named, since the value
    tighter fails only under the table that set it.
    """
    held = cell.held(pin) if held is None else held
    sense = cell.sense(pin, held)
    items = []
    for kind, edge, x, y, value in values:
        item = case(kind, edge, header.ramp(x, CLOCK_EDGES[cell.edge]), header.ramp(y, edge), probe, sense)
        item.update(index_1=x, index_2=y, low=value - shortfall, high=value)
        items.append(item)
    text = render(cell, corner_name, header, probe, pin, reltol, items, 1.0, held)
    result = simulate(text, run_label(cell, corner_name, pin, held, "verify"))
    found = result.all("constraint")
    if len(found) != len(items):
        raise SimulationError(f"the check deck judged {len(found)} of {len(items)} values")
    check_cases(found, items, f"{subject(cell, pin, held)}: check")
    return len(items)
