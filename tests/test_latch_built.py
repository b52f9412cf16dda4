# =============================================================================
# test_latch_built.py
# The sample latch's d_leave searched again in ngspice
# =============================================================================

import math

import pytest

from stasync.cli import SAMPLE_CORNERS
from test_built import load

pytestmark = pytest.mark.built

LATCH = "sky130_fd_sc_hd__dlxtp_1"


def leave_records(meta):
    """(edge, record) of every window search that ended at a d_leave."""
    return [(edge, record) for edge, records in meta["window"]["searches"].items()
            for record in records if record["leave"]]


def test_sample_latch_has_a_side_that_leaves_its_band_below_d_leave():
    meta = load(LATCH, SAMPLE_CORNERS[0])["metastability"]
    found = leave_records(meta)
    assert found, "no window search of the sample latch ended at a d_leave"

    # one d_leave a side, reused by every goal below the plateau's end
    sides = {(edge, record["side"]) for edge, record in found}
    for edge, side in sides:
        widths = {record["delta"] for name, record in found if (name, record["side"]) == (edge, side)}
        assert len(widths) == 1, f"{edge} side {side}: d_leave differs between goals: {sorted(widths)}"


# -----------------------------------------------------------------------------
# Second search
# -----------------------------------------------------------------------------
# The first plateau goal is searched again from both of its bracket ends, run
# afresh rather than taken from the baseline, and must land on the recorded
# d_leave within the search's own stop, the bracket narrower than 0.05 ps
# over the kick tau (design review DR28).

@pytest.mark.ngspice
def test_d_leave_searched_again_from_fresh_ends():
    from stasync.characterise import metastability, runner, window

    corner = SAMPLE_CORNERS[0]
    meta = load(LATCH, corner)["metastability"]
    edge, record = min(leave_records(meta), key=lambda entry: entry[1]["goal"])
    run = meta["runs"]["baseline"][edge]
    samples = [metastability.Sample(**sample) for sample in run["samples"]]
    near, far = window.bracket(samples, record["side"], run["nominal"], record["goal"])
    search = window.Search(edge, record["side"], record["goal"], near, far)

    work = runner.Work(LATCH, corner)
    work.run_probe()
    _, found, _ = window.run_window(work.cell, corner, work.header, work.probe, edge, metastability.BASELINE,
                                    run["balance"], run["nominal"], [search], "check")
    assert found[0].leave, f"the second search at {record['goal'] * 1e12:.1f} ps did not end at a d_leave"
    stop = window.SEARCH_TOLERANCE / work.probe.tau_kick
    assert abs(math.log(found[0].delta / record["delta"])) <= stop
