# =============================================================================
# test_report.py
# Metastability report rows, limits and settings
# =============================================================================

import json

import pytest

from stasync.characterise import fit
from stasync.models import report
from stasync.project import ProjectError

CELL = "sky130_fd_sc_hd__dfxtp_1"


# -----------------------------------------------------------------------------
# Result
# -----------------------------------------------------------------------------
# A held-out miss of 3.65 ps where 5% of a 1.28 ns delay allows 64 ps, a
# clock-to-Q miss of 43.5 ps against 64 ps, and a failed line convergence.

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
            "curves": {"rise_capture": {"counted": True}, "rise_other": {"counted": False}},
            "convergence": {"tau_change_pct": 0.004, "line_change": 1.74e-12, "window_change": 0.2e-12},
            "checks": [check.as_dict() for check in checks],
            "settings": settings,
            "passed": False,
            "keys": {"baseline_rise": "9dc78eb4430e", "baseline_fall": "443599efa605"},
        },
    }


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
    assert line[10] == "rise_capture"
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
    for title in ("## 1. Run", "## 2. Results", "## 3. Checks", "## 4. Solver settings",
                  "## 5. Kit comparison"):
        assert title in text
    assert "| sky130_fd_sc_hd__dfxtp_1 | convergence_line | 1.740 ps | 0.500 ps | FAIL |" in text


def test_document_without_results_fails(project):
    with pytest.raises(ProjectError, match="no result files"):
        report.write(["sky130_fd_sc_hd__dfrtp_1"], ["tt_025C_1v80"], "report.md")
