# =============================================================================
# probe.py
# Nominal clock-to-Q and kick-growth tau of one cell
# =============================================================================

from dataclasses import dataclass

from stasync.characterise import decks
from stasync.characterise.ngspice import SimulationError, simulate

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

PROBE_WIDTH   = 10e-9     # clock high and low time, long enough at every corner
KICK_CURRENT  = 0.2e-6    # 10 ps pulse, about 1 mV on the master node
KICK_LOW      = 4e-3      # growth measured between these differences (V)
KICK_HIGH     = 40e-3
KICK_LONG     = 400e-9    # first, coarse kick run
KICK_POINTS   = 200       # time steps per tau in the fine kick run
CAPTURED      = 0.9       # Q above this share of the supply holds a 1
DECISION      = 0.5       # master nodes this share of the supply apart have decided


# -----------------------------------------------------------------------------
# Reference conditions
# -----------------------------------------------------------------------------
# The metastability decks drive the clock and data at the third slew of the
# kit's clock-to-Q index and load Q with its third load. t is measured from
# the nominal clock-to-Q of the same deck, which takes up most of a change
# of slew or load but not all of it, so T0 holds at these conditions alone
# and the window table names them (design review M1).

REFERENCE_POSITION = 2


@dataclass(frozen=True)
class Reference:
    slew_index: float     # library time units
    load_index: float     # library capacitance units
    ramp:       float     # full 0-100% ramp (s)
    load:       float     # F


def reference(cell, header):
    index = cell.kit.indices(cell.output, cell.clock, "rising_edge")
    slew = index["index_1"][REFERENCE_POSITION]
    load = index["index_2"][REFERENCE_POSITION]
    return Reference(slew, load, header.ramp(slew, "rise"), load * header.capacitance_scale)


# -----------------------------------------------------------------------------
# Probe
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Kick:
    direction:   int      # +1 pushes the master node up
    tau:         float    # growth time constant (s)
    decided:     float    # time from the kick to the master's decision (s)
    final_q:     float    # Q at the end, share of the supply
    propagation: float    # master decision to Q's last crossing (s), None if Q did not cross


@dataclass(frozen=True)
class Probe:
    rise:      float      # nominal clock-to-Q, Q rising (s)
    fall:      float
    balance:   tuple      # master node voltages at the balance point
    balance_q: float      # Q at the balance point, share of the supply
    kicks:     tuple

    @property
    def tau_kick(self):
        return sum(kick.tau for kick in self.kicks) / len(self.kicks)


def probe_deck(cell, corner_name, header, reltol):
    conditions = reference(cell, header)
    width = PROBE_WIDTH
    rise1 = 0.2e-9
    times = {
        "rise1": rise1, "fall1": rise1 + width,
        "rise2": rise1 + 2 * width, "fall2": rise1 + 3 * width,
        "rise3": rise1 + 4 * width, "stop": rise1 + 5 * width,
        "data1": rise1 + 1.5 * width, "data2": rise1 + 3.5 * width,
    }
    values = decks.corner_values(corner_name)
    return decks.render(
        "probe.sp",
        cell=cell.name, netlist=cell.netlist, reltol=decks.spice(reltol),
        ramp=conditions.ramp, load=decks.spice(conditions.load),
        instance=cell.driven(cell.metastability_pin),
        master=cell.master[0], master_inverted=cell.master[1],
        output_fraction=header.thresholds["output_threshold_pct_rise"] / 100.0,
        latch=cell.kind == "latch", closed=values["vdd"] if cell.kind == "flip-flop" else 0,
        step="10p", tmax="10p",
        kick_current=decks.spice(KICK_CURRENT), kick_charge=decks.spice(KICK_CURRENT * 10e-12),
        decision=DECISION, kick_low=decks.spice(KICK_LOW), kick_high=decks.spice(KICK_HIGH),
        kick_long=decks.spice(KICK_LONG), kick_points=KICK_POINTS,
        **times,
        **values,
    )


def run_probe(cell, corner_name, header, reltol):
    deck = probe_deck(cell, corner_name, header, reltol)
    result = simulate(deck, f"probe_{cell.name}_{corner_name}")
    nominal = result.one("nominal")
    if nominal["high"] < CAPTURED or nominal["low"] > 1 - CAPTURED:
        raise SimulationError(f"{cell.name} at {corner_name} did not capture 1 then 0 in the probe run")
    balance = result.one("balance")
    vdd = decks.corner_values(corner_name)["vdd"]
    kicks = []
    for kick in result.all("kick"):
        if kick["tau"] <= 0 or kick["decided"] <= 0:
            raise SimulationError(f"{cell.name} at {corner_name}: kick growth gave no positive tau")
        kicks.append(Kick(direction=int(kick["direction"]), tau=kick["tau"], decided=kick["decided"],
                          final_q=kick["qend"] / vdd,
                          propagation=kick["propagation"] if kick["propagation"] > 0 else None))
    if sorted(kick.direction for kick in kicks) != [-1, 1]:
        raise SimulationError(f"{cell.name} at {corner_name}: the kick runs are incomplete")
    return Probe(nominal["rise"], nominal["fall"], (balance["vm"], balance["vb"]),
                 balance["vq"] / vdd, tuple(kicks))
