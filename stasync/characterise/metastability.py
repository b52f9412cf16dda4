# =============================================================================
# metastability.py
# Balance-point search and sampling decks for one data edge
# =============================================================================

import math
from dataclasses import dataclass, field

from stasync.characterise import decks
from stasync.characterise.ngspice import SimulationError, simulate
from stasync.characterise.probe import DECISION, reference

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

FIRST_DELTA     = 1e-12          # first sample, s from the balance point
RATIO           = math.sqrt(10)  # two main samples a decade
BISECTION_STEPS = 48
BISECTION_FLOOR = 1e-20          # bracket at which bisection stops (s)
FLOOR_FACTOR    = 100            # deepest sample, in final brackets
INSERTIONS      = 12
SLOPE_CHANGE    = 0.10
MAX_POINTS      = 40
RUN_TAUS        = 25             # run length past the nominal clock-to-Q
PHASE_SPAN      = 1.5            # clock phases before the edge under test, in clock-to-Q plus ramp
PHASE_FLOOR     = 0.5e-9         # ... and at least this long (s)
EXTENSIONS      = 3              # longer reruns of a run that ends mid-rail
DECIDED         = 0.9            # Q beyond 10% or 90% of the supply is decided
RERUN_BRACKET   = 1e-12          # convergence rerun: bracket half-width about the baseline balance


@dataclass(frozen=True)
class Numerics:
    """Solver settings of one run; tmax is tau_kick / steps."""
    name:   str
    reltol: float
    steps:  int                  # time steps a tau
    trtol:  float

    def tmax(self, tau):
        return tau / self.steps

    def settings(self, tau):
        return {"reltol": self.reltol, "trtol": self.trtol, "tmax": self.tmax(tau),
                "steps_per_tau": self.steps}


# The rerun divides reltol by ten and halves the step cap. trtol grows tenfold
# with it, so that the truncation-error bound, which does not bind at the
# baseline, does not start to bind in the rerun either. The baseline step is
# tau/320 because at tau/160 the rerun moved the fitted lines of both sample
# cells past 0.5 ps, with reltol 1e-5 or 1e-6 alike.
BASELINE    = Numerics("baseline",    1e-5, 320, 7)
CONVERGENCE = Numerics("convergence", 1e-6, 640, 70)


def six_digits(value):
    """A time as ngspice's six-digit substitution writes it."""
    return float(f"{value:.5e}")


# -----------------------------------------------------------------------------
# Samples
# -----------------------------------------------------------------------------

@dataclass
class Sample:
    side:      int       # 0 on the capturing side, 1 on the other
    distance:  float     # distance from the balance point that the script aimed at (s)
    delta:     float     # distance from the balance point as applied (s)
    target:    float     # data time the script aimed at (s)
    actual:    float     # data time after six-digit substitution, as the script sums it (s)
    data_time: float     # data time read back from the deck through @iprobe[dc] (s)
    captured:  bool
    delay:     float     # last Q crossing after the clock edge (s), None if Q never crossed
    decision:  float     # master decision after the clock edge (s), None if decided before it
    excursion: float     # largest move of Q toward the other rail, share of the supply
    inserted:  bool
    extended:  int


@dataclass
class EdgeRun:
    edge:       str                  # data edge, rise or fall
    numerics:   str
    nominal:    float                # clock-to-Q with the data well ahead (s)
    balance:    float                # data time at the balance point (s)
    bracket:    float                # final bisection bracket (s)
    steps:      int
    samples:    list = field(default_factory=list)
    cached:     bool = False
    key:        str = ""
    settings:   dict = field(default_factory=dict)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def timing(probe, ramp):
    """Clock times of the deck, from the probe's clock-to-Q and kick tau."""
    nominal = max(probe.rise, probe.fall)

    # keep the phases before the edge under test short: they were more than
    # half of every run, and every run integrates them at the fine step
    width = max(PHASE_FLOOR, PHASE_SPAN * (nominal + ramp))
    rise1 = 0.1e-9
    clock = rise1 + 2 * width + ramp / 2
    return {
        "rise1": rise1,
        "fall1": rise1 + width,
        "clock": clock,
        "early": six_digits(clock - 0.75 * width),
        "low_end": six_digits(clock - 0.75 * width),
        "high_end": six_digits(clock + 0.5 * width),
        "stop": clock + nominal + RUN_TAUS * probe.tau_kick,
        "extension": RUN_TAUS * probe.tau_kick,
    }


def clock_values(cell):
    """Clock levels and edge sense of the decks, and the name of their reference delay.

    A latch's gate is the clock inverted: it opens high and captures as it
    falls, and the reference is its D-to-Q delay while open.
    """
    if cell.kind == "latch":
        return {"latch": True, "low": "{vdd}", "high": "0", "sense": "fall",
                "reference_title": "Reference D-to-Q, the latch open"}
    return {"latch": False, "low": "0", "high": "{vdd}", "sense": "rise",
            "reference_title": "Nominal clock-to-Q, data well ahead"}


def reference_levels(cell, header):
    """Share of the supply at which Q is timed, by data edge.

    A flip-flop's Q is timed at the library's output threshold. A latch's is
    timed where it last enters the 10% band of its final rail, which rising
    data takes high.
    """
    if cell.kind == "latch":
        return {"rise": DECIDED, "fall": 1 - DECIDED}
    return {edge: header.thresholds[f"output_threshold_pct_{edge}"] / 100.0 for edge in ("rise", "fall")}


def deck(cell, corner_name, header, probe, edge, numerics, rerun=None):
    """The control script; rerun is (baseline balance, baseline distances) for a convergence rerun.

    A rerun searches its own balance point again, but from a bracket of
    RERUN_BRACKET either side of the baseline's, whose ends the deck checks,
    and then samples exactly the given distances.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"data edge {edge!r}")
    conditions = reference(cell, header)
    tmax = numerics.tmax(probe.tau_kick)
    times = timing(probe, conditions.ramp)
    distances = None
    if rerun is not None:
        around, distances = rerun
        if not distances or any(not value > 0 for value in distances):
            raise ValueError("a convergence rerun needs the baseline's positive distances")
        times.update(low_end=around - RERUN_BRACKET, high_end=around + RERUN_BRACKET)
        distances = sorted(distances, reverse=True)
    return decks.render(
        "metastability.sp",
        cell=cell.name, netlist=cell.netlist, edge=edge, reltol=decks.spice(numerics.reltol),
        trtol=decks.spice(numerics.trtol),
        ramp=conditions.ramp, load=conditions.load,
        instance=cell.driven(cell.metastability_pin),
        output_fraction=header.thresholds[f"output_threshold_pct_{edge}"] / 100.0,
        new_level=decks.corner_values(corner_name)["vdd"] if edge == "rise" else 0,
        decided=DECIDED, decision=DECISION,
        master=cell.master[0], master_inverted=cell.master[1],
        step=decks.spice(tmax), tmax=decks.spice(tmax),
        extensions=EXTENSIONS,
        bisection_steps=BISECTION_STEPS, bisection_floor=BISECTION_FLOOR,
        first_delta=FIRST_DELTA, ratio=decks.spice(RATIO), floor_factor=FLOOR_FACTOR,
        insertions=INSERTIONS, slope_change=SLOPE_CHANGE, max_points=MAX_POINTS,
        deltas=distances,
        **clock_values(cell),
        **times,
        **decks.corner_values(corner_name),
    )


def run_edge(cell, corner_name, header, probe, edge, numerics=BASELINE, rerun=None):
    text = deck(cell, corner_name, header, probe, edge, numerics, rerun)
    label = f"meta_{cell.name}_{corner_name}_{edge}_{numerics.name}"
    result = simulate(text, label)
    nominal = result.one("nominal")
    balance = result.one("balance")
    if nominal["delay"] <= 0:
        raise SimulationError(f"{label}: Q did not cross with the data well ahead")
    run = EdgeRun(edge=edge, numerics=numerics.name, nominal=nominal["delay"],
                  balance=balance["b"], bracket=balance["bracket"], steps=int(balance["steps"]),
                  cached=result.cached, key=result.key,
                  settings=numerics.settings(probe.tau_kick))
    for values in result.all("sample"):
        run.samples.append(Sample(
            side=int(values["side"]), distance=values["dtarget"], delta=values["delta"],
            target=values["target"],
            actual=values["actual"],
            data_time=values["tdv"], captured=values["captured"] > 0.5,
            delay=values["delay"] if values["delay"] > 0 else None,
            decision=values["decision"] if values["decision"] > 0 else None,
            excursion=values["excursion"], inserted=values["extra"] > 0.5,
            extended=int(values["ext"])))
    if not run.samples:
        raise SimulationError(f"{label}: no samples were taken")
    return run
