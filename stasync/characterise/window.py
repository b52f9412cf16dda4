# =============================================================================
# window.py
# Fixed-time window searches and master hold runs
# =============================================================================

import math
from dataclasses import dataclass

from stasync.characterise import decks, metastability
from stasync.characterise.fit import FitError
from stasync.characterise.ngspice import SimulationError, simulate
from stasync.characterise.probe import DECISION, KICK_CURRENT, reference

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

SEARCH_TOLERANCE = 0.05e-12      # miss of Q's crossing against the goal (s)
SEARCH_TRIES     = 12            # false-position trials a search
LEAVE_TRIES      = 12            # further halvings a latch search may take towards d_leave
WIDENINGS        = 8             # widenings of the far end a search
WIDEN_RATIO      = math.sqrt(10)
FAR_REACH        = 1.5           # far end past the first sample, in its slope's own reach
SEARCH_PAST      = 10            # run length past the goal, in kick taus
HOLD_GAIN        = 1e-2          # conductance of the master hold (S)
HOLD_EDGE        = 10e-12        # hold switched in and out over this time (s)
HOLD_PAST        = 25            # run length past the release, in kick taus


@dataclass(frozen=True)
class Search:
    edge:  str
    side:  int
    goal:  float     # resolution time past the nominal clock-to-Q (s)
    near:  float     # distance at which Q comes later than the goal (s)
    far:   float     # distance at which the search starts its far end (s)
    ends:  tuple = None   # baseline trials at near and far, see baseline_ends


@dataclass(frozen=True)
class Found:
    search:   Search
    delta:    float  # applied distance at which Q comes exactly goal late (s)
    ends:     tuple  # final ends (applied distance, miss), misses of opposite sign
    stepped:  bool   # stopped at the data-time step, not at the tolerance
    tries:    int
    widened:  int
    leave:    bool = False   # delta is d_leave, where a latch's Q stops leaving its band


def goal_distance(near, far):
    """(distance, leave): the distance at the goal, from two final ends (ln distance, miss).

    Between two ends of opposite miss the distance is interpolated in
    ln(distance). A miss of None marks an end at which a latch's Q stayed
    inside its band, which is early. Beside it, a late end that misses by no
    more than the search tolerance is the goal itself. Otherwise the goal lies
    at d_leave, between the two ends, and the distance is their geometric
    mean; leave is then True.
    """
    (x_near, miss_near), (x_far, miss_far) = near, far
    if miss_near is None or miss_far is None:
        late = miss_far if miss_near is None else miss_near
        if late is None or not late > 0:
            raise FitError("a search end inside the band needs a late end beside it")
        if late <= SEARCH_TOLERANCE:
            return math.exp(x_far if miss_near is None else x_near), False
        return math.exp((x_near + x_far) / 2), True
    if not miss_near * miss_far <= 0 or miss_near == miss_far:
        raise FitError(f"the search ends miss by {miss_near:.3e} s and {miss_far:.3e} s, "
                       f"not on both sides of the goal")
    x = x_far - miss_far * (x_far - x_near) / (miss_far - miss_near)
    return math.exp(x), False


# -----------------------------------------------------------------------------
# Brackets
# -----------------------------------------------------------------------------

def bracket(samples, side, nominal, goal):
    """Near and far distances about a goal, from the baseline samples of one side.

    Samples run from the largest distance down. near is the first sample whose
    Q comes later than the goal and far the one before it. Where the first
    sample already comes later, far lies FAR_REACH times as far out along
    the slope of the first two samples, and the deck widens it if that falls
    short. On the other side Q does not move at shallow samples, which count
    as early; on the capturing side Q must cross at every sample.
    """
    points = sorted((s for s in samples if s.side == side), key=lambda s: -s.delta)
    for rank, sample in enumerate(points):
        if sample.delay is None:
            if side == 0:
                raise FitError(f"side {side}: Q does not cross at distance {sample.distance:.3e} s")
            continue
        if sample.delay - nominal > goal:
            if rank > 0:
                return sample.distance, points[rank - 1].distance
            return sample.distance, reach_out(points, nominal, goal)
    raise FitError(f"side {side}: no sample resolves later than {goal * 1e12:.1f} ps")


def baseline_ends(samples, side, near, far, band=False):
    """The baseline's own trials at near and far, which the search need not run again.

    Returns (near end, far end): each (-ln of the applied distance, Q's time
    after the clock edge, inside), with inside True where a latch's Q stayed
    in its band and the time is then None. The far end is None where no
    sample was run there (a far end reached out along the slope) or where a
    flip-flop's Q did not cross, which the deck must meet itself. Both
    figures are positive, because ngspice's compose reads a minus sign
    between values as a subtraction.
    """
    points = {sample.distance: sample for sample in samples if sample.side == side}
    if near not in points or points[near].delay is None:
        raise FitError(f"side {side}: no baseline sample with a time at the near end {near:.3e} s")

    def end(sample):
        if sample.delay is None:
            return (-math.log(sample.delta), None, True) if band else None
        return -math.log(sample.delta), sample.delay, False

    return end(points[near]), (end(points[far]) if far in points else None)


def reach_out(points, nominal, goal):
    """Far end for a goal before the first sample, along the first two samples' slope."""
    first, second = points[0], points[1] if len(points) > 1 else None
    if second is None or second.delay is None or not second.delay > first.delay:
        return first.distance
    slope = (second.delay - first.delay) / math.log(first.distance / second.distance)
    return first.distance * math.exp(FAR_REACH * (first.delay - nominal - goal) / slope)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def _common(cell, corner_name, header, probe, edge, numerics):
    if edge not in ("rise", "fall"):
        raise ValueError(f"data edge {edge!r}")
    conditions = reference(cell, header)
    tmax = numerics.tmax(probe.tau_kick)
    values = dict(
        cell=cell.name, netlist=cell.netlist, edge=edge, reltol=decks.spice(numerics.reltol),
        trtol=decks.spice(numerics.trtol), ramp=conditions.ramp, load=conditions.load,
        instance=cell.driven(cell.metastability_pin),
        output_fraction=cell_threshold(header, edge),
        new_level=decks.corner_values(corner_name)["vdd"] if edge == "rise" else 0,
        decided=metastability.DECIDED, decision=DECISION,
        master=cell.master[0], master_inverted=cell.master[1],
        step=decks.spice(tmax), tmax=decks.spice(tmax), extensions=metastability.EXTENSIONS,
        **metastability.clock_values(cell),
        **metastability.timing(probe, conditions.ramp),
        **decks.corner_values(corner_name),
    )
    return values


def cell_threshold(header, edge):
    return header.thresholds[f"output_threshold_pct_{edge}"] / 100.0


def window_deck(cell, corner_name, header, probe, edge, numerics, balance, nominal, searches):
    """Searches of one data edge about the baseline balance point."""
    if not searches or any(search.edge != edge for search in searches):
        raise ValueError(f"searches of data {edge} are needed")
    values = _common(cell, corner_name, header, probe, edge, numerics)
    known = [search.ends for search in searches]
    for ends in known:
        figures = [] if ends is None else [value for end in ends if end is not None for value in end[:2]]
        if any(value is not None and not value > 0 for value in figures):
            raise ValueError(f"a known search end {ends!r} holds a figure that is not positive")
    return decks.render(
        "window.sp", balance=balance,
        knowns=[0 if ends is None else 1 if ends[1] is None else 2 for ends in known],
        near_depths=[0 if ends is None else ends[0][0] for ends in known],
        near_delays=[0 if ends is None else ends[0][1] for ends in known],
        far_depths=[0 if ends is None or ends[1] is None else ends[1][0] for ends in known],
        far_delays=[0 if ends is None or ends[1] is None or ends[1][2] else ends[1][1] for ends in known],
        far_inside=[0 if ends is None or ends[1] is None else int(ends[1][2]) for ends in known],
        sides=[search.side for search in searches],
        goals=[search.goal for search in searches],
        nears=[search.near for search in searches],
        fars=[search.far for search in searches],
        stops=[values["clock"] + nominal + search.goal + SEARCH_PAST * probe.tau_kick
               for search in searches],
        widenings=WIDENINGS, ratio=WIDEN_RATIO, tolerance=SEARCH_TOLERANCE,
        tries=SEARCH_TRIES + (LEAVE_TRIES if cell.kind == "latch" else 0),
        leave_tolerance=SEARCH_TOLERANCE / probe.tau_kick, **values)


def run_window(cell, corner_name, header, probe, edge, numerics, balance, nominal, searches, label):
    text = window_deck(cell, corner_name, header, probe, edge, numerics, balance, nominal, searches)
    result = simulate(text, f"{label}_{cell.name}_{corner_name}_{edge}_{numerics.name}")
    records = result.all("window")
    if len(records) != len(searches):
        raise SimulationError(f"{label} {cell.name} data {edge}: {len(records)} searches of "
                              f"{len(searches)} finished")
    found = []
    for search, values in zip(searches, records):
        if int(values["side"]) != search.side or not math.isclose(values["goal"], search.goal, rel_tol=1e-9):
            raise SimulationError(f"{label} {cell.name} data {edge}: search records out of order")
        inside = (False, False)
        if cell.kind == "latch":
            if "na" not in values or "nb" not in values:
                raise SimulationError(f"{label} {cell.name} data {edge}: a search record has no band marks")
            if values["na"] not in (0, 1) or values["nb"] not in (0, 1):
                raise SimulationError(f"{label} {cell.name} data {edge}: band marks {values['na']!r} and "
                                      f"{values['nb']!r} are not 0 or 1")
            inside = (values["na"] == 1, values["nb"] == 1)
        ends = tuple((values[x], None if band else values[r])
                     for x, r, band in (("xa", "ra", inside[0]), ("xb", "rb", inside[1])))
        delta, leave = goal_distance(*ends)
        found.append(Found(search=search, delta=delta, ends=tuple((math.exp(x), miss) for x, miss in ends),
                           stepped=int(values["found"]) == 2, tries=int(values["tries"]),
                           widened=int(values["widened"]), leave=leave))
    return result.one("nominal")["delay"], found, result.key


@dataclass(frozen=True)
class Held:
    direction: int     # sign of the kick at the release
    flip:      float   # Q's own crossing past the nominal clock-to-Q while held (s), None if none
    settle:    float   # ... and its crossing of the decided level, None if not decided at the release
    q_held:    float   # Q at the release, share of the supply
    decision:  float   # master decision after the clock edge (s), None if none
    delay:     float   # Q's last crossing after the clock edge (s), None if none
    captured:  bool


def hold_deck(cell, corner_name, header, probe, edge, numerics, balance, nominal, hold):
    """Data at the balance point, master held from nominal to nominal plus hold, then released."""
    values = _common(cell, corner_name, header, probe, edge, numerics)
    hold_on = values["clock"] + nominal
    hold_off = hold_on + hold
    return decks.render(
        "hold.sp", balance=balance, gain=HOLD_GAIN, held=probe.balance[0] - probe.balance[1],
        hold_on=hold_on, hold_off=hold_off, ramp_edge=HOLD_EDGE, kick_current=KICK_CURRENT,
        run_stop=hold_off + HOLD_PAST * probe.tau_kick, **values)


def run_hold(cell, corner_name, header, probe, edge, numerics, balance, nominal, hold):
    text = hold_deck(cell, corner_name, header, probe, edge, numerics, balance, nominal, hold)
    result = simulate(text, f"hold_{cell.name}_{corner_name}_{edge}_{numerics.name}")
    held = []
    for values in result.all("held"):
        held.append(Held(direction=int(values["direction"]),
                         flip=values["flip"] if values["flipped"] > 0.5 else None,
                         settle=values["settle"] if values["settled"] > 0.5 else None,
                         q_held=values["qheld"],
                         decision=values["decision"] if values["decision"] > 0 else None,
                         delay=values["delay"] if values["delay"] > 0 else None,
                         captured=values["captured"] > 0.5))
    if sorted(run.direction for run in held) != [-1, 1]:
        raise SimulationError(f"hold {cell.name} data {edge}: the held runs are incomplete")
    return result.one("nominal")["delay"], held, result.key
