# =============================================================================
# nldm.py
# Clock-to-Q delay and transition tables
# =============================================================================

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


def check_thresholds(header):
    """The deck times both output edges with one set of thresholds, so rise and fall must agree."""
    for name in ("input_threshold_pct", "output_threshold_pct",
                 "slew_lower_threshold_pct", "slew_upper_threshold_pct"):
        if header.thresholds[f"{name}_rise"] != header.thresholds[f"{name}_fall"]:
            raise SimulationError(f"{name}_rise and _fall differ; the deck times both edges with one")


def grid_points(cell, header, probe, index):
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
                "rise2": 0.1e-9 + 2 * ramp + 2 * width,
                "rise3": 0.1e-9 + 4 * ramp + 4 * width,
                "stop": 0.1e-9 + 5 * ramp + 5 * width,
            })
    return points


def deck(cell, corner_name, header, probe, reltol):
    index = cell.kit.indices(cell.output, cell.clock, "rising_edge")
    thresholds = header.thresholds
    return decks.render(
        "clock_to_q.sp",
        cell=cell.name, netlist=cell.netlist, reltol=decks.spice(reltol),
        instance=cell.driven(cell.metastability_pin),
        data_ramp=DATA_RAMP,
        input_fraction=thresholds["input_threshold_pct_rise"] / 100,
        output_fraction=thresholds["output_threshold_pct_rise"] / 100,
        lower_fraction=thresholds["slew_lower_threshold_pct_rise"] / 100,
        upper_fraction=thresholds["slew_upper_threshold_pct_rise"] / 100,
        points=grid_points(cell, header, probe, index),
        **decks.corner_values(corner_name),
    ), index


def characterise(cell, corner_name, header, probe, reltol):
    """The rising_edge arc of Q from the clock, in seconds, on the kit's own index."""
    check_thresholds(header)
    text, index = deck(cell, corner_name, header, probe, reltol)
    result = simulate(text, f"nldm_{cell.name}_{corner_name}")
    rows, columns = len(index["index_1"]), len(index["index_2"])
    tables = {name: [[None] * columns for _ in range(rows)]
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    points = result.all("point")
    if len(points) != rows * columns:
        raise SimulationError(f"clock-to-Q deck gave {len(points)} of {rows * columns} points")
    for point in points:
        row, column = int(point["row"]), int(point["column"])
        if point["high"] < CAPTURED or point["low"] > 1 - CAPTURED:
            raise SimulationError(f"{cell.name} point {row},{column}: Q did not capture 1 then 0")
        tables["cell_rise"][row][column] = point["delay_rise"]
        tables["cell_fall"][row][column] = point["delay_fall"]
        tables["rise_transition"][row][column] = point["slew_rise"] / header.slew_derate
        tables["fall_transition"][row][column] = point["slew_fall"] / header.slew_derate
    for name, table in tables.items():
        if any(value is None or value <= 0 for line in table for value in line):
            raise SimulationError(f"{cell.name}: {name} has missing or negative entries")
    return {
        "pin": cell.output, "related_pin": cell.clock, "timing_type": "rising_edge",
        "timing_sense": "non_unate",
        "index_1": index["index_1"], "index_2": index["index_2"], "tables": tables,
    }
