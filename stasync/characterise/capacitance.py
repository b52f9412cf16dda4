# =============================================================================
# capacitance.py
# Input pin capacitance from charge over swing
# =============================================================================

from stasync.characterise import decks
from stasync.characterise.ngspice import SimulationError, simulate
from stasync.characterise.probe import reference

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------
# Each pin is measured with the clock low and the data low, static pins at
# their own level, and its edges a long way apart.

RISE   = 1e-9
FALL   = 5e-9
SETTLE = 1e-9
STOP   = 8e-9
TMAX   = 2e-12


def characterise(cell, corner_name, header, reltol):
    """Rise and fall capacitance of every input pin (F)."""
    vdd = decks.corner_values(corner_name)["vdd"]
    inputs = [cell.clock] + list(cell.roles["data"]) + list(cell.roles["static"])
    nodes = {pin: f"n{pin.lower()}" for pin in inputs}
    nodes[cell.output] = "q"
    base = {pin: 0 for pin in inputs}
    base.update(cell.roles["static"])
    runs = [{"pin": pin, "levels": base} for pin in inputs]
    ramp = reference(cell, header).ramp
    text = decks.render(
        "capacitance.sp",
        cell=cell.name, netlist=cell.netlist, reltol=decks.spice(reltol),
        pins=inputs, runs=runs, instance=cell.instance(nodes), load=reference(cell, header).load,
        rise=RISE, fall=FALL, ramp=ramp, settle=SETTLE, stop=STOP, tmax=TMAX,
        **decks.corner_values(corner_name),
    )
    result = simulate(text, f"capacitance_{cell.name}_{corner_name}")
    found = {}
    for pin in inputs:
        charge = result.one(pin)
        rise, fall = charge["rise_charge"] / vdd, charge["fall_charge"] / vdd
        if rise <= 0 or fall <= 0:
            raise SimulationError(f"{cell.name} pin {pin}: capacitance is not positive")
        found[pin] = {"rise_capacitance": rise, "fall_capacitance": fall}
    return found
