# =============================================================================
# nldm.py
# Clock-to-Q and latch data-to-Q delay and transition tables
# =============================================================================

from liberty.parser import parse_liberty

from stasync import kit
from stasync.characterise import decks
from stasync.characterise.ngspice import SimulationError, simulate

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

DATA_RAMP      = 50e-12     # data edges, far from any clock edge
WIDTH_DELAYS   = 4          # flat clock phase, in probe clock-to-Q delays
WIDTH_RAMPS    = 2          # ... plus clock ramps
WIDTH_PER_LOAD = 20e3       # ... plus this many seconds per farad of load
STEPS_PER_RAMP = 200        # time steps across the clock ramp, at least 1 ps apart
CAPTURED       = 0.9

TABLES      = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
MOVED       = {"clock-to-Q": "capture", "data-to-Q": "follow D to"}
SENSES      = ("positive_unate", "negative_unate", "non_unate")
DATA_SENSE  = "positive_unate"      # the data-to-Q deck times Q rising after D rises

# A flip-flop's clock arc is written non_unate: the hdll kit splits it by
# state into positive and negative unate arcs, and the one table here holds
# both Q edges.
FLIP_FLOP_SENSE = "non_unate"


def check_thresholds(header):
    """The deck times both output edges with one set of thresholds, so rise and fall must agree."""
    for name in ("input_threshold_pct", "output_threshold_pct",
                 "slew_lower_threshold_pct", "slew_upper_threshold_pct"):
        if header.thresholds[f"{name}_rise"] != header.thresholds[f"{name}_fall"]:
            raise SimulationError(f"{name}_rise and _fall differ; the deck times both edges with one")


# -----------------------------------------------------------------------------
# Grid
# -----------------------------------------------------------------------------

def grid(header, probe, index):
    """Ramp, load, flat phase and time step of each point of the kit's index."""
    points = []
    for row, slew in enumerate(index["index_1"]):
        for column, load in enumerate(index["index_2"]):
            ramp = header.ramp(slew, "rise")
            farads = load * header.capacitance_scale
            width = (WIDTH_DELAYS * max(probe.rise, probe.fall) + WIDTH_RAMPS * ramp
                     + WIDTH_PER_LOAD * farads)
            points.append({
                "row": row, "column": column, "ramp": ramp, "load": farads, "width": width,
                "tmax": max(1e-12, ramp / STEPS_PER_RAMP),
            })
    return points


def grid_points(cell, header, probe, index):
    """Points of the clock-to-Q deck, with the start of the second and third clock edges."""
    points = grid(header, probe, index)
    for point in points:
        ramp, width = point["ramp"], point["width"]
        point.update({
            "rise2": 0.1e-9 + 2 * ramp + 2 * width,
            "rise3": 0.1e-9 + 4 * ramp + 4 * width,
            "stop": 0.1e-9 + 5 * ramp + 5 * width,
        })
    return points


def data_points(header, probe, index):
    """Points of the data-to-Q deck, with the start of each D edge."""
    points = grid(header, probe, index)
    for point in points:
        ramp, width = point["ramp"], point["width"]
        point.update({
            "rise": 0.1e-9,
            "fall": 0.1e-9 + ramp + width,
            "stop": 0.1e-9 + 2 * ramp + 2 * width,
        })
    return points


# -----------------------------------------------------------------------------
# Kit timing sense
# -----------------------------------------------------------------------------

def _string(value):
    return str(value).strip('"')


def combined_sense(senses, what):
    """One sense where the kit's arcs agree, else non_unate."""
    if not senses:
        raise kit.KitError(f"{what} has no arc in the kit")
    unknown = [sense for sense in senses if sense not in SENSES]
    if unknown:
        raise kit.KitError(f"{what}: the kit's timing_sense {unknown[0]!r} is not a Liberty sense")
    return senses[0] if len(set(senses)) == 1 else "non_unate"


def kit_sense(cell, corner_name, pin, related_pin, timing_type):
    """Timing sense of the kit's arcs of one type from related_pin to pin."""
    what = f"{cell.name} {timing_type} {related_pin}->{pin}"
    text = kit.cell_text(kit.liberty_text(kit.liberty_path(cell.library, corner_name)), cell.name)
    try:
        group = parse_liberty('library ("kit") {\n' + text + "\n}\n").get_groups("cell")[0]
    except Exception as error:  # liberty-parser raises bare exceptions on bad text
        raise kit.KitError(f"cannot parse kit cell {cell.name}: {error}") from error

    senses = []
    for found in group.get_groups("pin"):
        if _string(found.args[0]) != pin:
            continue
        for arc in found.get_groups("timing"):
            kind = _string(arc["timing_type"]) if "timing_type" in arc else "combinational"
            if (_string(arc["related_pin"]), kind) != (related_pin, timing_type):
                continue
            if "timing_sense" not in arc:
                raise kit.KitError(f"{what}: a kit arc has no timing_sense")
            senses.append(_string(arc["timing_sense"]))
    return combined_sense(senses, what)


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def point_values(cell, header, point, label):
    """(row, column) and the four table entries of one point record, in seconds."""
    row, column = int(point["row"]), int(point["column"])
    if point["high"] < CAPTURED or point["low"] > 1 - CAPTURED:
        raise SimulationError(f"{cell.name} point {row},{column}: Q did not {MOVED[label]} 1 then 0")
    return (row, column), {
        "cell_rise":       point["delay_rise"],
        "cell_fall":       point["delay_fall"],
        "rise_transition": point["slew_rise"] / header.slew_derate,
        "fall_transition": point["slew_fall"] / header.slew_derate,
    }


def tables(cell, header, index, points, label):
    """The four tables on the kit's index from one record a grid point."""
    rows, columns = len(index["index_1"]), len(index["index_2"])
    found = {name: [[None] * columns for _ in range(rows)] for name in TABLES}
    if len(points) != rows * columns:
        raise SimulationError(f"{label} deck gave {len(points)} of {rows * columns} points")
    for point in points:
        (row, column), values = point_values(cell, header, point, label)
        if not (0 <= row < rows and 0 <= column < columns):
            raise SimulationError(f"{cell.name} point {row},{column} lies outside the {rows}x{columns} grid")
        for name, value in values.items():
            found[name][row][column] = value
    for name, table in found.items():
        if any(value is None or value <= 0 for line in table for value in line):
            raise SimulationError(f"{cell.name}: {name} has missing or negative entries")
    return found


def fractions(header):
    """Thresholds of the decks as shares of the supply."""
    values = header.thresholds
    return {
        "input_fraction":  values["input_threshold_pct_rise"] / 100,
        "output_fraction": values["output_threshold_pct_rise"] / 100,
        "lower_fraction":  values["slew_lower_threshold_pct_rise"] / 100,
        "upper_fraction":  values["slew_upper_threshold_pct_rise"] / 100,
    }


# -----------------------------------------------------------------------------
# Clock to Q
# -----------------------------------------------------------------------------
# A latch opens on the clock's rising edge, so the same deck times GATE to
# Q: D moves while the gate is low and Q follows at the next rising edge.

def deck(cell, corner_name, header, probe, reltol):
    index = cell.kit.indices(cell.output, cell.clock, "rising_edge")
    return decks.render(
        "clock_to_q.sp",
        cell=cell.name, netlist=cell.netlist, reltol=decks.spice(reltol),
        instance=cell.driven(cell.metastability_pin),
        data_ramp=DATA_RAMP,
        **fractions(header),
        points=grid_points(cell, header, probe, index),
        **decks.corner_values(corner_name),
    ), index


def characterise(cell, corner_name, header, probe, reltol):
    """The rising_edge arc of Q from the clock, in seconds, on the kit's own index."""
    check_thresholds(header)
    text, index = deck(cell, corner_name, header, probe, reltol)
    result = simulate(text, f"nldm_{cell.name}_{corner_name}")
    found = tables(cell, header, index, result.all("point"), "clock-to-Q")
    if cell.kind == "flip-flop":
        sense = FLIP_FLOP_SENSE
    else:
        sense = kit_sense(cell, corner_name, cell.output, cell.clock, "rising_edge")
    return {
        "pin": cell.output, "related_pin": cell.clock, "timing_type": "rising_edge",
        "timing_sense": sense,
        "index_1": index["index_1"], "index_2": index["index_2"], "tables": found,
    }


# -----------------------------------------------------------------------------
# Data to Q
# -----------------------------------------------------------------------------

def data_index(cell, pin):
    return cell.kit.indices(cell.output, pin, "combinational")


def data_deck(cell, corner_name, header, pin, reltol, points):
    """Deck of the open latch over points, from data_points."""
    return decks.render(
        "data_to_q.sp",
        cell=cell.name, netlist=cell.netlist, reltol=decks.spice(reltol),
        instance=cell.instance({cell.clock: "vpwr", pin: "d", cell.output: "q"}, pin),
        **fractions(header),
        points=points,
        **decks.corner_values(corner_name),
    )


def characterise_data(cell, corner_name, header, probe, pin, reltol):
    """The combinational arc of Q from data pin pin, gate high, in seconds, on the kit's own index."""
    check_thresholds(header)
    index = data_index(cell, pin)
    text = data_deck(cell, corner_name, header, pin, reltol, data_points(header, probe, index))
    result = simulate(text, f"nldm_{cell.name}_{pin}_{corner_name}")
    return {
        "pin": cell.output, "related_pin": pin, "timing_type": "combinational",
        "timing_sense": DATA_SENSE,
        "index_1": index["index_1"], "index_2": index["index_2"],
        "tables": tables(cell, header, index, result.all("point"), "data-to-Q"),
    }
