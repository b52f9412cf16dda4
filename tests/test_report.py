# =============================================================================
# test_report.py
# Metastability report rows, limits, settings, window model and kit comparison
# =============================================================================

import json

import pytest

from stasync.characterise import fit
from stasync.models import report
from stasync.project import ProjectError, table as table_of_cells

CELL  = "sky130_fd_sc_hd__dfxtp_1"
LATCH = "sky130_fd_sc_hd__dlxtp_1"
RESET = "sky130_fd_sc_hd__dfrtp_1"


# -----------------------------------------------------------------------------
# Result
# -----------------------------------------------------------------------------
# A held-out miss of 3.65 ps where 5% of a 1.28 ns delay allows 64 ps, a
# clock-to-Q miss of 43.5 ps against 64 ps, and a failed line convergence.
# The window has tau 72.03 ps, T0 3.87 ps, and fall_other's offset at its
# bound. The direct check runs from t_min at 4.20 tau, with the table's last
# window of 6.12e-14 s against 3.87e-12 exp(-302.5 / 72.03) = 5.8054e-14 s,
# and on at 6, 8 and 10 tau, with errors of +3.801, +3.1, -12.4 and -26.3 ps,
# the last past its bound. Only falling data flips, at 1.62 ns, and settles
# at 1.85 ns, so the model does not hold from 1.62 ns - 2 x 72.03 ps =
# 1.476 ns to 1.85 ns + 93.4 ps = 1.943 ns. kick_-1 at 67.9 ps sets the band.

def window():
    return {
        "t_min": 302.5e-12, "t_min_curve": "fall_capture",
        "t_reach": 1.0512e-9, "t_reach_curve": "rise_capture", "t_deep": 720.3e-12,
        "floor": {"rise": 9.95e-19, "fall": 2.03e-18},
        "check_times": [432.18e-12, 576.24e-12, 720.3e-12], "hold": 10e-9,
        "table": [[18.0075e-12, 3.014e-12], [36.015e-12, 2.347e-12], [72.03e-12, 1.4237e-12],
                  [144.06e-12, 5.237e-13], [216.09e-12, 1.927e-13], [302.5e-12, 6.12e-14]],
        "repeat": {"t": 72.03e-12, "first": 1.4237e-12, "second": 1.4358e-12},
        "points": [
            {"t": 302.5e-12, "measured": 6.12e-14, "model": 5.805383e-14, "error": 3.801487e-12, "bound": 15.125e-12},
            {"t": 432.18e-12, "measured": 1.00146e-14, "model": 9.59277e-15, "error": 3.1e-12, "bound": 21.61e-12},
            {"t": 576.24e-12, "measured": 1.09293e-15, "model": 1.29824e-15, "error": -12.4e-12, "bound": 23.52e-12},
            {"t": 720.3e-12, "measured": 1.21953e-16, "model": 1.75698e-16, "error": -26.3e-12, "bound": 24.97e-12},
        ],
        "flips": {"rise": {"flip": None, "settle": None, "q_held": 0.0031, "return": None},
                  "fall": {"flip": 1.62e-9, "settle": 1.85e-9, "q_held": 0.0466, "return": 93.4e-12}},
        "edges": {"rise": {"intercept": -1.893e-9, "flip": None, "after": None},
                  "fall": {"intercept": -1.921e-9, "flip": 1.62e-9, "after": -1.882e-9}},
        "segments": [[0.0, 3.87e-12], [1.62e-9, 4.41e-12]],
        "flip_span": [1.47594e-9, 1.9434e-9],
        "slopes": {"rise_capture": 70.53e-12, "fall_capture": 73.56e-12,
                   "kick_+1": 72.88e-12, "kick_-1": 67.9e-12},
        "bands": {"5e-09": [0.02694564, 37.11176], "1e-08": [3.952014e-4, 2530.355]},
        "searches": {"rise": [{"side": 0, "goal": 18.0075e-12, "delta": 3.94e-11, "stepped": False,
                               "tries": 3, "widened": 4}],
                     "fall": [{"side": 0, "goal": 36.015e-12, "delta": 1.25e-11, "stepped": True,
                               "tries": 2, "widened": 1}]},
    }


def result():
    checks = [
        fit.worst_check("held_out", [("fall_capture", 3.2e-18, 1.28365e-9, 1.28e-9)]),
        fit.worst_check("clock_to_q", [("fall_capture", 3.2e-18, 1.3235e-9, 1.28e-9)]),
        fit.check_kick(72.03e-12, 72.04e-12),
        fit.check_tau_bound(72.03e-12, "tt", 1.8),
        fit.Check("convergence_tau", 0.004, 1.0, True, "%"),
        fit.Check("convergence_line", 1.74e-12, 0.5e-12, False, "s"),
        fit.Check("convergence_t0", 0.2e-12, 0.5e-12, True, "s"),
    ]
    settings = {"baseline": {"reltol": 1e-5, "trtol": 7, "tmax": 0.45e-12, "steps_per_tau": 160},
                "convergence": {"reltol": 1e-6, "trtol": 70, "tmax": 0.225e-12, "steps_per_tau": 320}}
    return {
        "cell": CELL, "library": "sky130_fd_sc_hd", "area": 20.0192, "pins": {}, "arcs": [],
        "corner": {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25},
        "metastability": {
            "tau": 72.03e-12, "t0": 3.87e-12, "tau_kick": 72.04e-12, "deepest_delta": 1.0e-18,
            "excursion": {"rise": 0.0015, "fall": 0.0148},
            "curves": {"rise_capture": {"counted": True, "offset": -3.1e-21, "bracket": 9.95e-21},
                       "rise_other": {"counted": False, "offset": 1.4e-21, "bracket": 9.95e-21},
                       "fall_capture": {"counted": True, "offset": 8.9e-21, "bracket": 2.03e-20},
                       "fall_other": {"counted": False, "offset": -1.015e-20, "bracket": 2.03e-20}},
            "convergence": {"tau_change_pct": 0.004, "line_change": 1.74e-12, "window_change": 0.2e-12},
            "checks": [check.as_dict() for check in checks],
            "settings": settings,
            "passed": False,
            "keys": {"baseline_rise": "9dc78eb4430e", "baseline_fall": "443599efa605",
                     "convergence_rise": "5b1e0c7a92d4", "convergence_fall": "e07d13c4a5f8",
                     "searches_rise": "85554e8c27bb", "searches_fall": "04c4e1438c92",
                     "repeats_rise": "c7d4f5360326", "repeats_fall": "fd0ac742b7af",
                     "hold_rise": "ae23d8f52157", "hold_fall": "33884b5ebf25"},
            "window": window(),
        },
    }


def unsettled():
    """Falling data flips at 1.62 ns but Q has not settled at the release."""
    changed = result()
    window = changed["metastability"]["window"]
    window["flips"]["fall"]["settle"] = None
    window["edges"]["fall"].update(flip=None, after=None)
    window["segments"] = [[0.0, 3.87e-12]]
    window["flip_span"] = [1.47594e-9, 10e-9]
    return changed


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

def test_check_rows_print_the_real_limit():
    rows = {line[1]: line for line in report.check_rows(result())}
    assert rows["held_out"][2:5] == ["3.650 ps", "64.000 ps", "pass"]
    assert rows["clock_to_q"][2:5] == ["43.500 ps", "64.000 ps", "pass"]
    assert rows["kick"][2:4] == ["0.014 %", "15.000 %"]
    assert rows["tau_bound"][2:4] == ["72.030 ps", "200.000 ps"]
    assert rows["convergence_line"][2:5] == ["1.740 ps", "0.500 ps", "FAIL"]


def test_result_row_gives_the_share_of_the_allowance():
    line = report.row(result())
    assert line[4] == "3.65 (0.06)"
    assert line[5] == "43.50 (0.68)"
    assert line[8] == "0.004 / 1.740 / 0.200"
    assert line[10] == "rise_capture, fall_capture"
    assert line[-1] == "FAIL"


def test_settings_rows_give_every_changed_setting():
    rows = report.settings_rows(result())
    assert rows[0][1:] == ["baseline", "1e-05", "7", "0.450", "160"]
    assert rows[1][1:] == ["convergence", "1e-06", "70", "0.225", "320"]


def test_unknown_unit_fails():
    broken = result()
    broken["metastability"]["checks"][0]["unit"] = "furlong"
    with pytest.raises(ProjectError, match="furlong"):
        report.check_rows(broken)


def test_missing_check_fails():
    broken = result()
    broken["metastability"]["checks"] = broken["metastability"]["checks"][1:]
    with pytest.raises(ProjectError, match="no held_out check"):
        report.row(broken)


# -----------------------------------------------------------------------------
# Window model
# -----------------------------------------------------------------------------

def test_range_row_gives_every_range_and_offset():
    assert report.range_row(result()) == [
        CELL, "72.03", "3.870", "302.5", "fall_capture", "720.3", "1051.2", "rise_capture",
        "9.95e-19", "2.03e-18",
        "rise_capture -0.312, rise_other +0.141, fall_capture +0.438, fall_other -0.500 (at bound)"]


@pytest.mark.parametrize("offset, shown", [
    (4.999e-21, "+0.500 (at bound)"), (-4.999e-21, "-0.500 (at bound)"),
    (4.998e-21, "+0.500"), (-4.998e-21, "-0.500"),
    (5e-21, "+0.500 (at bound)"), (-1.2e-21, "-0.120"),
])
def test_offset_is_marked_from_its_bound(offset, shown):
    assert report.offset_share("rise_other", {"offset": offset, "bracket": 1e-20}) == f"rise_other {shown}"


def test_point_rows_start_at_t_min_and_give_signed_errors_against_their_bound():
    rows = report.point_rows(result())
    assert len(rows) == 4
    assert rows[0] == [CELL, "302.5", "t_min (4.20)", "6.1200e-14", "5.8054e-14", "+3.801", "15.125", "pass"]
    assert rows[1] == [CELL, "432.2", "6.00", "1.0015e-14", "9.5928e-15", "+3.100", "21.610", "pass"]
    assert rows[2][1:] == ["576.2", "8.00", "1.0929e-15", "1.2982e-15", "-12.400", "23.520", "pass"]
    assert rows[3][1:] == ["720.3", "10.00", "1.2195e-16", "1.7570e-16", "-26.300", "24.970", "FAIL"]


@pytest.mark.parametrize("error, shown", [(24.97e-12 * (1 - 1e-9), "pass"), (24.97e-12 * (1 + 1e-9), "FAIL"),
                                          (-24.97e-12 * (1 - 1e-9), "pass"), (-24.97e-12 * (1 + 1e-9), "FAIL")])
def test_point_row_judges_its_bound_just_inside_and_just_past(error, shown):
    changed = result()
    changed["metastability"]["window"]["points"][3]["error"] = error
    assert report.point_rows(changed)[3][-1] == shown


@pytest.mark.parametrize("change", [
    lambda window: window["points"][2].update(t=576.25e-12),
    lambda window: window["points"].pop(0),
    lambda window: window["points"][0].update(t=302.6e-12),
    lambda window: window["points"][0].update(measured=6.13e-14),
    lambda window: window["table"][-1].__setitem__(0, 302.6e-12),
])
def test_points_off_t_min_and_the_check_times_fail(change):
    broken = result()
    change(broken["metastability"]["window"])
    with pytest.raises(ProjectError, match=f"{CELL}: the window check points"):
        report.point_rows(broken)


def test_flip_rows_give_the_flip_its_settling_segment_and_span():
    rising, falling = report.flip_rows(result())
    assert rising == [CELL, "rise", "none within 10 ns", "none", "0.0031", "none", "none", "1.476 to 1.943"]
    assert falling == [CELL, "fall", "1.620", "1.850", "0.0466", "93.40", "4.410", "1.476 to 1.943"]


def test_flip_rows_without_settling_write_no_t0_from_the_flip():
    rising, falling = report.flip_rows(unsettled())
    assert rising[-1] == "1.476 to 10.000"
    assert falling == [CELL, "fall", "1.620", "not by the release", "0.0466", "93.40",
                       "not written, Q not settled", "1.476 to 10.000"]


def test_flip_rows_without_a_flip_give_no_span():
    changed = unsettled()
    window = changed["metastability"]["window"]
    window["flips"]["fall"].update(flip=None, **{"return": None})
    window["flip_span"] = None
    rows = report.flip_rows(changed)
    assert [line[2:] for line in rows] == [["none within 10 ns", "none", "0.0031", "none", "none", "none"],
                                           ["none within 10 ns", "none", "0.0466", "none", "none", "none"]]


def test_flip_rows_name_the_hold_time_of_the_result():
    changed = result()
    changed["metastability"]["window"]["hold"] = 20e-9
    assert report.flip_rows(changed)[0][2] == "none within 20 ns"


# The settling must lie from the flip to the hold. Where it and the return
# of 93.4 ps end before the hold of 10 ns there is a segment from the flip,
# and elsewhere none.
@pytest.mark.parametrize("settle, segment, t0", [
    (1.62e-9, True, "4.410"),
    ((10e-9 - 93.4e-12) * (1 - 1e-9), True, "4.410"),
    ((10e-9 - 93.4e-12) * (1 + 1e-9), False, "not written, Q not settled"),
    (10e-9, False, "not written, Q not settled"),
])
def test_settling_just_inside_its_limits(settle, segment, t0):
    changed = unsettled()
    window = changed["metastability"]["window"]
    window["flips"]["fall"]["settle"] = settle
    if segment:
        window["segments"].append([1.62e-9, 4.41e-12])
    assert report.flip_rows(changed)[1][6] == t0


@pytest.mark.parametrize("settle, segment", [
    (1.62e-9 * (1 - 1e-9), True),
    (10e-9 * (1 + 1e-9), False),
    ((10e-9 - 93.4e-12) * (1 - 1e-9), False),
    ((10e-9 - 93.4e-12) * (1 + 1e-9), True),
    (None, True),
])
def test_settling_just_past_its_limits_fails(settle, segment):
    broken = unsettled()
    window = broken["metastability"]["window"]
    window["flips"]["fall"]["settle"] = settle
    if segment:
        window["segments"].append([1.62e-9, 4.41e-12])
    with pytest.raises(ProjectError, match=f"{CELL}: the window flips in the result is missing or garbled"):
        report.flip_rows(broken)


@pytest.mark.parametrize("end, shown", [(10e-9, "1.476 to 10.000"), (1.47594e-9 * (1 + 1e-9), "1.476 to 1.476")])
def test_flip_span_just_inside_its_limits(end, shown):
    changed = result()
    changed["metastability"]["window"]["flip_span"][1] = end
    assert report.flip_rows(changed)[1][-1] == shown


def test_flip_without_its_segment_fails():
    broken = result()
    broken["metastability"]["window"]["segments"] = [[0.0, 3.87e-12], [1.63e-9, 4.41e-12]]
    with pytest.raises(ProjectError, match=f"{CELL}: the window flips .* no window segment starts at its flip"):
        report.flip_rows(broken)


def test_flip_without_a_return_fails():
    broken = result()
    broken["metastability"]["window"]["flips"]["fall"]["return"] = None
    with pytest.raises(ProjectError, match="flip without a return"):
        report.flip_rows(broken)


def test_band_row_gives_both_factors_and_the_slope_that_sets_them():
    assert report.band_row(result()) == [
        CELL, "0.0269", "37.1", "0.000395", "2.53e+03",
        "rise_capture 70.53, fall_capture 73.56, kick_+1 72.88, kick_-1 67.90", "kick_-1"]


# 70.53 ps lies 1.50 ps below tau and 73.56 ps 1.53 ps above it, yet the
# first departs more in rate, 2.95e-4 against 2.89e-4 a ps.
@pytest.mark.parametrize("slopes, expected", [
    ({"first": 70.53e-12, "second": 73.56e-12}, "first"),
    ({"second": 73.56e-12, "first": 70.53e-12}, "first"),
    ({"first": 73.56e-12, "second": 70.53e-12}, "second"),
    ({"second": 70.53e-12, "first": 73.56e-12}, "second"),
    ({"first": 71.0e-12, "second": 75.0e-12}, "second"),
    ({"second": 75.0e-12, "first": 71.0e-12}, "second"),
])
def test_band_is_set_by_the_largest_rate(slopes, expected):
    assert report.band_slope(72.03e-12, slopes) == expected


def test_missing_band_time_fails():
    broken = result()
    del broken["metastability"]["window"]["bands"]["1e-08"]
    with pytest.raises(ProjectError, match=f"{CELL}: the window bands"):
        report.band_row(broken)


def test_table_rows_and_repeat():
    rows = report.table_rows(result())
    assert len(rows) == 6
    assert rows[0] == [CELL, "18.0", "3.0140e-12"]
    assert rows[-1] == [CELL, "302.5", "6.1200e-14"]
    assert report.repeat_row(result()) == [CELL, "72.0", "1.4237e-12", "1.4358e-12", "+0.610"]


@pytest.mark.parametrize("part, change", [
    ("ranges", lambda window: window["floor"].update(fall=float("nan"))),
    ("ranges", lambda window: window.update(t_min_curve="nokit_curve")),
    ("check points", lambda window: window["points"][1].update(measured=None)),
    ("flips", lambda window: window["flips"]["fall"].pop("settle")),
    ("flips", lambda window: window["flips"]["fall"].update(settle="1.85e-9")),
    ("flips", lambda window: window["flips"]["fall"].update(settle=float("nan"))),
    ("flips", lambda window: window["flips"]["rise"].update(settle=1.85e-9)),
    ("flips", lambda window: window.pop("flip_span")),
    ("flips", lambda window: window.update(flip_span=None)),
    ("flips", lambda window: window["flips"]["fall"].update(flip=None, settle=None, **{"return": None})),
    ("flips", lambda window: window.update(flip_span=[1.47594e-9])),
    ("flips", lambda window: window.update(flip_span="1.476 to 1.943")),
    ("flips", lambda window: window.update(flip_span=[1.9434e-9, 1.47594e-9])),
    ("flips", lambda window: window.update(flip_span=[1.47594e-9, 1.47594e-9])),
    ("flips", lambda window: window.update(flip_span=[1.47594e-9, 10e-9 * (1 + 1e-9)])),
    ("flips", lambda window: window.update(flip_span=[float("inf"), 1.9434e-9])),
    ("check points", lambda window: window["points"][2].update(bound=0.0)),
    ("table", lambda window: window["table"][3].pop()),
    ("repeat", lambda window: window["repeat"].update(second=-1.4358e-12)),
    ("bands", lambda window: window["slopes"].update({"kick_+1": "72.88"})),
])
def test_garbled_window_fails_naming_the_cell(part, change):
    broken = result()
    change(broken["metastability"]["window"])
    rows = {"ranges": report.range_row, "check points": report.point_rows, "table": report.table_rows,
            "repeat": report.repeat_row, "bands": report.band_row, "flips": report.flip_rows}
    with pytest.raises(ProjectError, match=f"{CELL}: the window {part} in the result is missing or garbled"):
        rows[part](broken)


def test_deck_keys_name_every_deck():
    assert report.deck_keys(result()) == [
        CELL, "tt_025C_1v80", "9dc78eb4430e 443599efa605", "5b1e0c7a92d4 e07d13c4a5f8", "85554e8c27bb 04c4e1438c92",
        "c7d4f5360326 fd0ac742b7af", "ae23d8f52157 33884b5ebf25"]


def latch_without_flips():
    latch = result()
    latch["roles"] = dict(latch.get("roles", {}), kind="latch")
    window = latch["metastability"]["window"]
    for edge in ("rise", "fall"):
        window["flips"][edge] = {"flip": None, "settle": None, "q_held": None, "return": None}
    window["flip_span"] = None
    window["segments"] = window["segments"][:1]
    return latch


def test_latch_flip_rows_say_it_has_no_hold_run():
    rows = report.flip_rows(latch_without_flips())
    assert [row[1:4] for row in rows] == [["rise", "no hold run, no slave", "none"],
                                          ["fall", "no hold run, no slave", "none"]]


def test_latch_recording_a_flip_fails():
    latch = latch_without_flips()
    latch["metastability"]["window"]["flips"]["fall"]["q_held"] = 0.5
    with pytest.raises(ProjectError, match="flips in the result is missing or garbled"):
        report.flip_rows(latch)


def test_latch_has_no_hold_deck_but_every_other():
    latch = result()
    latch["roles"] = dict(latch.get("roles", {}), kind="latch")
    for edge in ("rise", "fall"):
        del latch["metastability"]["keys"][f"hold_{edge}"]
    assert report.deck_keys(latch)[-1] == "none, no slave"
    del latch["metastability"]["keys"]["repeats_rise"]
    with pytest.raises(ProjectError, match=f"{CELL}: no repeats_rise deck key"):
        report.deck_keys(latch)


def test_missing_deck_key_fails():
    broken = result()
    del broken["metastability"]["keys"]["hold_fall"]
    with pytest.raises(ProjectError, match=f"{CELL}: no hold_fall deck key"):
        report.deck_keys(broken)


# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "stasync").mkdir()
    (tmp_path / "pyproject.toml").write_text("")
    monkeypatch.chdir(tmp_path)
    folder = tmp_path / "build" / "results" / "sky130_fd_sc_hd" / "tt_025C_1v80" / "baseline"
    folder.mkdir(parents=True)
    (folder / f"{CELL}.json").write_text(json.dumps(result()))
    return tmp_path


def test_document_holds_every_section(project):
    report.write([CELL], ["tt_025C_1v80"], "report.md")
    text = (project / "report.md").read_text()
    titles = ["## 1. Run", "## 2. Results", "## 3. Window model", "### 3.1 Ranges", "### 3.2 Direct check",
              "### 3.3 Flips", "### 3.4 Band past t_deep", "### 3.5 Table below t_min", "## 4. Checks",
              "## 5. Solver settings", "## 6. Kit comparison"]
    assert [text.index(title) for title in titles] == sorted(text.index(title) for title in titles)
    assert "| sky130_fd_sc_hd__dfxtp_1 | convergence_line | 1.740 ps | 0.500 ps | FAIL |" in text
    assert "| sky130_fd_sc_hd__dfxtp_1 | 720.3 | 10.00 | 1.2195e-16 | 1.7570e-16 | -26.300 | 24.970 | FAIL |" in text
    assert "| sky130_fd_sc_hd__dfxtp_1 | 302.5 | t_min (4.20) | 6.1200e-14 |" in text
    assert ("| sky130_fd_sc_hd__dfxtp_1 | fall | 1.620 | 1.850 | 0.0466 | 93.40 | 4.410 | 1.476 to 1.943 |"
            in text)
    assert "fall_other -0.500 (at bound) |" in text
    assert "| Settled (ns) |" in text and "| Model does not hold (ns) |" in text
    assert "holds to\n0.5 ps, the limit of the convergence rerun's lines." in text
    assert "| Low at 5 ns | High at 5 ns | Low at 10 ns | High at 10 ns |" in text


def test_document_without_a_window_fails_naming_the_cell(project):
    path = project / "build" / "results" / "sky130_fd_sc_hd" / "tt_025C_1v80" / "baseline" / f"{CELL}.json"
    stale = result()
    del stale["metastability"]["window"]
    path.write_text(json.dumps(stale))
    with pytest.raises(ProjectError, match=f"{CELL}.json lacks metastability window"):
        report.write([CELL], ["tt_025C_1v80"], "report.md")
    assert not (project / "report.md").exists()


def test_document_without_results_fails(project):
    with pytest.raises(ProjectError, match="no result files"):
        report.write(["sky130_fd_sc_hd__dfrtp_1"], ["tt_025C_1v80"], "report.md")


def missed(cell, message):
    """A result whose metastability part failed: its tables and the failed record alone."""
    made = {key: value for key, value in result().items() if key != "metastability"}
    made.update(cell=cell, metastability={"passed": False, "failed": message})
    return made


def place(project, made):
    path = project / "build" / "results" / "sky130_fd_sc_hd" / "tt_025C_1v80" / "baseline" / f"{made['cell']}.json"
    path.write_text(json.dumps(made))


def test_document_leaves_out_failed_metastability_parts_with_their_messages(project):
    place(project, missed(LATCH, "baseline fit: rise side 0: the fit range\ncannot start at rank 3 of 12"))
    place(project, missed(RESET, "searches fall: ngspice reported at line 40: timestep too small"))
    report.write([CELL, LATCH, RESET], ["tt_025C_1v80"], "report.md")
    text = (project / "report.md").read_text()
    run, rest = text.split("## 2. Results")
    assert (f"The report leaves out {LATCH} at tt_025C_1v80 (baseline fit: rise side 0: the fit range cannot "
            f"start at rank 3 of 12) and {RESET} at tt_025C_1v80 (searches fall: ngspice reported at line "
            "40: timestep too small), whose metastability characterisation failed and whose timing tables "
            "alone are kept.\n") in run
    for cell in (LATCH, RESET):
        assert f"| {cell} |" not in text
    assert f"| {CELL} | tt_025C_1v80 | 72.03 |" in rest


def test_document_of_failed_metastability_parts_alone_fails(project):
    place(project, missed(CELL, "analysis: no point past the fit"))
    with pytest.raises(ProjectError, match="no result file holds a metastability result"):
        report.write([CELL], ["tt_025C_1v80"], "report.md")


# -----------------------------------------------------------------------------
# Kit comparison
# -----------------------------------------------------------------------------
# Each configuration's report carries its own figures, so a section that
# reads the wrong configuration prints the wrong row.

HDLL_CELL = "sky130_fd_sc_hdll__dfrtp_1"
LIBRARIES = ["sky130_fd_sc_hd", "sky130_fd_sc_hdll"]
FIGURES   = {"stasync_hd": (5.25, 11.31), "stasync_hdll": (9.46, 12.89),
             "stasync_hd_cells": (6.02, 10.74), "stasync_hdll_cells": (8.83, 13.57)}


def signoff_report(project, name):
    delays, constraints = FIGURES[name]
    path = project / "build" / "signoff" / name / "report.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"figures": {"kit_median_error_tt_025C_1v80_extracted_pct": delays,
                                            "kit_median_error_tt_025C_1v80_constraints_pct": constraints}}))


def every_cell():
    return list(reversed(table_of_cells()["cell"]))


def section(cells, corners=("tt_025C_1v80",)):
    return "\n".join(report.kit_section(LIBRARIES, list(corners), cells))


def test_kit_comparison_of_the_sample_reads_the_sample_configurations(project):
    for name in FIGURES:
        signoff_report(project, name)
    text = section([HDLL_CELL, LATCH, CELL])
    assert "| sky130_fd_sc_hd | tt_025C_1v80 | 5.25 | 11.31 |" in text
    assert "| sky130_fd_sc_hdll | tt_025C_1v80 | 9.46 | 12.89 |" in text
    assert "6.02" not in text and "8.83" not in text and "_cells" not in text


def test_kit_comparison_of_every_cell_reads_the_cells_configurations(project):
    for name in FIGURES:
        signoff_report(project, name)
    text = section(every_cell())
    assert "| sky130_fd_sc_hd | tt_025C_1v80 | 6.02 | 10.74 |" in text
    assert "| sky130_fd_sc_hdll | tt_025C_1v80 | 8.83 | 13.57 |" in text
    assert "5.25" not in text and "9.46" not in text
    assert "signoff runs the configurations stasync_hd_cells and stasync_hdll_cells" in text


def test_kit_comparison_without_a_signoff_report_says_so(project):
    signoff_report(project, "stasync_hd_cells")
    signoff_report(project, "stasync_hdll")
    text = section(every_cell())
    assert "| sky130_fd_sc_hd | tt_025C_1v80 | 6.02 | 10.74 |" in text
    assert "| sky130_fd_sc_hdll |" not in text
    assert "signoff has not run on sky130_fd_sc_hdll with stasync_hdll_cells, so its kit comparison" in text

    text = section([CELL, LATCH, HDLL_CELL])
    assert "| sky130_fd_sc_hdll | tt_025C_1v80 | 9.46 | 12.89 |" in text
    assert "signoff has not run on sky130_fd_sc_hd, so its kit comparison is not reported." in text


@pytest.mark.parametrize("cells, corners", [
    ([CELL], ["tt_025C_1v80"]),
    ([CELL, HDLL_CELL], ["tt_025C_1v80"]),
    ([CELL, HDLL_CELL], ["ss_n40C_1v44"]),
    ([CELL, HDLL_CELL], ["tt_025C_1v80", "ss_n40C_1v44"]),
    (every_cell()[1:], ["tt_025C_1v80"]),
    (every_cell(), ["ff_100C_1v95"]),
])
def test_other_selections_get_no_kit_comparison(project, cells, corners):
    for name in FIGURES:
        signoff_report(project, name)
    text = section(cells, corners)
    assert ("signoff runs only at tt_025C_1v80, on the sample libraries, which hold "
            f"{CELL}, {LATCH} and {HDLL_CELL}, and on the libraries of every cell in the cell table. "
            "No kit comparison is given for this selection.") in text
    assert "| Library |" not in text
