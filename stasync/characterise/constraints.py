# =============================================================================
# constraints.py
# Setup and hold tables of flip-flops and latches
# =============================================================================

from stasync.characterise import decks
from stasync.characterise.ngspice import SimulationError, simulate
from stasync.characterise.probe import reference

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

PUSH_OUT    = 1.10       # clock-to-Q allowed, D-to-Q in a latch's setup, as a multiple of its reference
RESOLUTION  = 2e-12      # bisection stops at this bracket (s)
STORE_AT    = 0.1e-9     # first clock pulse, which stores the opposite level
STORE_RAMP  = 20e-12
STORE_HIGH  = 3          # ... high (low for a latch) for this many probe delays
MARGIN      = 0.2e-9
REFERENCE   = 2          # setup reference data edge, in bracket ends ahead of the clock
RETURN      = 1e-9       # data return edge, after the run and the latest data edge
RUN_STEPS   = 800        # largest time step, as a share of the run; at least 1 ps

# Fail a latch's hold when Q moves from the captured level by more than this
# share of the supply after the gate falls. A closed latch's Q should not
# move. One that starts to follow D is disturbed, even where Q settles back
# to the captured level.
DISTURBANCE = 0.1

EDGE_LEVELS = {"rise": 1, "fall": 0}
CLOCK_EDGES = {"rising": "rise", "falling": "fall"}     # capture edge, as a ramp's edge


def case(kind, edge, clock_ramp, data_ramp, probe, sense=1):
    """Times of one bisection; the bracket ends are checked by the deck itself.

    edge is the data pin's own edge. sense is 1 where Q captures the pin's
    level and -1 where it captures the opposite.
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
        "tmax": max(1e-12, stop / RUN_STEPS),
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


def cases_for(cell, header, probe, pin, sense=1):
    index = kit_index(cell, pin)
    items = []
    for row, clock_slew in enumerate(index["index_1"]):
        for column, data_slew in enumerate(index["index_2"]):
            for kind in ("setup", "hold"):
                for edge in ("rise", "fall"):
                    item = case(kind, edge, header.ramp(clock_slew, CLOCK_EDGES[cell.edge]),
                                header.ramp(data_slew, edge), probe, sense)
                    item.update(row=row, column=column)
                    items.append(item)
    return items, index


def render(cell, corner_name, header, probe, pin, reltol, items, resolution, held=None):
    return decks.render(
        "constraint.sp",
        cell=cell.name, pin=pin, netlist=cell.netlist, reltol=decks.spice(reltol),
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


def deck(cell, corner_name, header, probe, pin, reltol, held=None):
    """Deck of pin under one table of held levels, by default its only one."""
    held = cell.held(pin) if held is None else held
    items, index = cases_for(cell, header, probe, pin, cell.sense(pin, held))
    return render(cell, corner_name, header, probe, pin, reltol, items, RESOLUTION, held), items, index


def run_label(cell, corner_name, pin, held, what):
    """Run name of a deck, with the held levels where pin has several tables."""
    levels = "".join(f"_{other}{level}" for other, level in held.items())
    return f"{what}_{cell.name}_{pin}{levels if len(cell.held_sets(pin)) > 1 else ''}_{corner_name}"


def subject(cell, pin, held):
    """Cell and pin in a message, with the held levels where pin has several tables."""
    levels = ", ".join(f"{other} = {level}" for other, level in held.items())
    return f"{cell.name} {pin}" + (f" with {levels}" if len(cell.held_sets(pin)) > 1 else "")


def characterise(cell, corner_name, header, probe, pin, reltol):
    """Setup and hold arcs of one data pin on the capture edge, in seconds."""
    found = {}
    for held in cell.held_sets(pin):
        text, items, index = deck(cell, corner_name, header, probe, pin, reltol, held)
        result = simulate(text, run_label(cell, corner_name, pin, held, "constraint"))
        records = result.all("constraint")
        if len(records) != len(items):
            raise SimulationError(f"{subject(cell, pin, held)}: constraint deck gave {len(records)} "
                                  f"of {len(items)} cases")
        check_cases(records, items, f"{subject(cell, pin, held)}: constraint")
        for values in records:
            item = items[int(values["case"])]
            found.setdefault((item["kind"], item["edge"], item["row"], item["column"]), []).append(values["hi"])

    rows, columns = len(index["index_1"]), len(index["index_2"])
    arcs = {}
    for kind in ("setup", "hold"):
        arcs[kind] = {
            "pin": pin, "related_pin": cell.clock, "timing_type": f"{kind}_{cell.edge}",
            "index_1": index["index_1"], "index_2": index["index_2"],
            "tables": {f"{edge}_constraint": [[None] * columns for _ in range(rows)]
                       for edge in ("rise", "fall")},
        }

    # For setup and hold alike the larger value is the tighter requirement,
    # so each grid point takes the largest over the held sets.
    for (kind, edge, row, column), values in found.items():
        arcs[kind]["tables"][f"{edge}_constraint"][row][column] = max(values)
    return [arcs["setup"], arcs["hold"]]


# -----------------------------------------------------------------------------
# Second simulation at one grid point
# -----------------------------------------------------------------------------
# A written setup or hold value must pass, and the same value SHORTFALL
# tighter must fail. The deck's own bracket checks judge both, with no
# bisection step between them.

SHORTFALL = 2 * RESOLUTION


def verify_point(cell, corner_name, header, probe, pin, values, reltol, shortfall=SHORTFALL, held=None):
    """values: [(kind, edge, row, column, seconds)] read back from a written library.

    held is the table of held levels, by default the pin's only one. A pin
    with several needs it named, since the value tighter fails only under
    the table that set it.
    """
    held = cell.held(pin) if held is None else held
    sense = cell.sense(pin, held)
    index = kit_index(cell, pin)
    items = []
    for kind, edge, row, column, value in values:
        item = case(kind, edge, header.ramp(index["index_1"][row], CLOCK_EDGES[cell.edge]),
                    header.ramp(index["index_2"][column], edge), probe, sense)
        item.update(row=row, column=column, low=value - shortfall, high=value)
        items.append(item)
    text = render(cell, corner_name, header, probe, pin, reltol, items, 1.0, held)
    result = simulate(text, run_label(cell, corner_name, pin, held, "verify"))
    found = result.all("constraint")
    if len(found) != len(items):
        raise SimulationError(f"the check deck judged {len(found)} of {len(items)} values")
    check_cases(found, items, f"{subject(cell, pin, held)}: check")
    return len(items)
