# =============================================================================
# test_pairs.py
# Cells present in both kits and their metastability
# =============================================================================

import json

import pytest

from stasync import kit
from stasync.models.pairs import CORNER, compare_rows, pairs, write
from stasync.project import ProjectError, result_path

HD = 'library ("hd") {\n    cell ("sky130_fd_sc_hd__madeup_1") {\n    }\n    cell ("sky130_fd_sc_hd__dfxtp_1") {\n    }\n}\n'
HDLL = 'library ("hdll") {\n    cell ("sky130_fd_sc_hdll__dfxtp_1") {\n    }\n}\n'

HD_LIB, HDLL_LIB = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"


def test_made_up_cell_missing_from_one_kit():
    rows = dict(pairs(["madeup_1", "dfxtp_1"], {"sky130_fd_sc_hd": HD, "sky130_fd_sc_hdll": HDLL}))
    assert rows["madeup_1"] == {"sky130_fd_sc_hd": True, "sky130_fd_sc_hdll": False}
    assert rows["dfxtp_1"] == {"sky130_fd_sc_hd": True, "sky130_fd_sc_hdll": True}


def test_kits_name_the_missing_pairs():
    from stasync import kit
    texts = {library: kit.liberty_text(kit.liberty_path(library, "tt_025C_1v80"))
             for library in ("sky130_fd_sc_hd", "sky130_fd_sc_hdll")}
    rows = dict(pairs(["dfxtp_1", "dfrtp_1", "sdfrtp_1", "dlxtp_1", "dfrtp_4"], texts))
    missing = sorted(name for name, found in rows.items() if not all(found.values()))
    assert missing == ["dfxtp_1", "dlxtp_1"]
    assert rows["dfxtp_1"]["sky130_fd_sc_hd"] and not rows["dfxtp_1"]["sky130_fd_sc_hdll"]


def test_empty_or_garbled_input_fails():
    with pytest.raises(ValueError, match="no cells"):
        pairs([], {"sky130_fd_sc_hd": HD})
    with pytest.raises(ValueError, match="names no cell"):
        pairs(["dfxtp_1"], {"sky130_fd_sc_hd": HD, "sky130_fd_sc_hdll": "garbled ((("})


# -----------------------------------------------------------------------------
# Metastability of the pairs
# -----------------------------------------------------------------------------
# dfrtp_1 has tau 72.03 ps and T0 3.87 ps in hd, 91.40 ps and 5.12 ps in
# hdll, so hdll/hd is 91.40 / 72.03 = 1.269 for tau and 5.12 / 3.87 = 1.323
# for T0. Swapped kits would give 0.788 and 0.756.

CHECKS = ("held_out", "kick", "tau_bound")


def liberty(library, names):
    return f'library ("{library}") {{\n' + "".join(f'    cell ("{library}__{name}") {{\n    }}\n'
                                                   for name in names) + "}\n"


KITS = {HD_LIB:   liberty(HD_LIB, ["dfxtp_1", "dfrtp_1", "sdfrtp_1", "dfrtp_4"]),
        HDLL_LIB: liberty(HDLL_LIB, ["dfrtp_1", "sdfrtp_1", "dfrtp_4"])}


def result(library, name, tau, t0, failed=()):
    checks = [{"name": check, "value": 1.0, "limit": 2.0, "passed": check not in failed, "unit": "%"}
              for check in CHECKS]
    return {
        "cell": f"{library}__{name}", "library": library, "area": 20.0, "pins": {}, "arcs": [],
        "corner": {"name": CORNER, "process": "tt", "vdd": 1.8, "temp": 25},
        "metastability": {"tau": tau, "t0": t0, "tau_kick": tau, "deepest_delta": 1e-18,
                          "excursion": {}, "curves": {}, "convergence": {}, "checks": checks,
                          "settings": {}, "passed": not failed, "keys": {}, "window": {}},
    }


def place(data, library, name):
    path = result_path(library, CORNER, f"{library}__{name}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(data if isinstance(data, str) else json.dumps(data))


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "stasync").mkdir()
    (tmp_path / "pyproject.toml").write_text("")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(kit, "liberty_path", lambda library, corner: library)
    monkeypatch.setattr(kit, "liberty_text", lambda library: KITS[library])
    return tmp_path


@pytest.fixture
def results(project):
    place(result(HD_LIB, "dfrtp_1", 72.03e-12, 3.87e-12), HD_LIB, "dfrtp_1")
    place(result(HDLL_LIB, "dfrtp_1", 91.40e-12, 5.12e-12), HDLL_LIB, "dfrtp_1")
    place(result(HDLL_LIB, "sdfrtp_1", 88.10e-12, 4.95e-12), HDLL_LIB, "sdfrtp_1")
    place(result(HD_LIB, "dfrtp_4", 70.55e-12, 3.62e-12, failed=("held_out", "kick")), HD_LIB, "dfrtp_4")
    place(result(HDLL_LIB, "dfrtp_4", 90.02e-12, 4.81e-12), HDLL_LIB, "dfrtp_4")
    return project


def test_pair_gives_tau_t0_and_the_ratio_hdll_to_hd(results):
    assert compare_rows("dfrtp_1") == [["dfrtp_1", "tau (ps)", "72.03", "91.40", "1.269"],
                                       ["dfrtp_1", "T0 (ps)", "3.870", "5.120", "1.323"]]


def test_pair_without_a_result_or_with_failed_checks_gives_no_figure(results):
    assert compare_rows("sdfrtp_1") == [["sdfrtp_1", "tau and T0", "no result", "passed", "not compared"]]
    assert compare_rows("dfrtp_4") == [["dfrtp_4", "tau and T0", "checks failed: held_out, kick", "passed",
                                        "not compared"]]


def test_failed_checks_are_named_in_the_column_of_their_kit(results):
    place(result(HD_LIB, "dfrtp_4", 70.55e-12, 3.62e-12), HD_LIB, "dfrtp_4")
    place(result(HDLL_LIB, "dfrtp_4", 90.02e-12, 4.81e-12, failed=("tau_bound",)), HDLL_LIB, "dfrtp_4")
    assert compare_rows("dfrtp_4") == [["dfrtp_4", "tau and T0", "passed", "checks failed: tau_bound",
                                        "not compared"]]


def test_failed_metastability_part_gives_no_figure(results):
    missed = result(HDLL_LIB, "dfrtp_1", 91.40e-12, 5.12e-12)
    missed["metastability"] = {"passed": False, "failed": "baseline fit: the fit range cannot start"}
    place(missed, HDLL_LIB, "dfrtp_1")
    assert compare_rows("dfrtp_1") == [["dfrtp_1", "tau and T0", "passed", "metastability failed",
                                        "not compared"]]


def test_tables_only_result_gives_no_figure(results):
    tables = result(HD_LIB, "dfrtp_1", 72.03e-12, 3.87e-12)
    tables.update(tables_only=True, metastability=None)
    place(tables, HD_LIB, "dfrtp_1")
    assert compare_rows("dfrtp_1") == [["dfrtp_1", "tau and T0", "timing tables only", "passed",
                                        "not compared"]]


def test_document_compares_every_pair_in_both_kits(results):
    write("pairs.md")
    text = (results / "pairs.md").read_text()
    assert "Missing pairs: dfxtp_1, dlxtp_1." in text
    assert "| Pair | Figure | hd | hdll | hdll/hd |" in text
    assert "| dfrtp_1 | tau (ps) | 72.03 | 91.40 | 1.269 |\n| dfrtp_1 | T0 (ps) | 3.870 | 5.120 | 1.323 |" in text
    assert "| sdfrtp_1 | tau and T0 | no result | passed | not compared |" in text
    assert "| dfrtp_4 | tau and T0 | checks failed: held_out, kick | passed | not compared |" in text
    assert "| dfxtp_1 | tau" not in text and "| dlxtp_1 | tau" not in text
    assert "report Metastability of the characterised cells names the decks" in text


def test_document_without_results_says_no_result_on_every_row(project):
    write("pairs.md")
    text = (project / "pairs.md").read_text()
    rows = [line for line in text.splitlines() if "| tau" in line or "| T0" in line]
    assert rows == [f"| {name} | tau and T0 | no result | no result | not compared |"
                    for name in ("dfrtp_1", "sdfrtp_1", "dfrtp_4")]


@pytest.mark.parametrize("data, message", [
    ("{garbled", "does not parse"),
    (result(HDLL_LIB, "dfrtp_1", float("nan"), 5.12e-12), "tau nan in the result is not a finite"),
    (result(HDLL_LIB, "dfrtp_1", 91.40e-12, 0.0), "t0 0.0 in the result is not a finite positive"),
    (result(HDLL_LIB, "dfrtp_1", 91.40e-12, "5.12e-12"), "t0 '5.12e-12' in the result is not a finite"),
    (result(HDLL_LIB, "dfrtp_4", 91.40e-12, 5.12e-12), "its result file holds 'sky130_fd_sc_hdll__dfrtp_4'"),
])
def test_garbled_result_fails(results, data, message):
    place(data, HDLL_LIB, "dfrtp_1")
    with pytest.raises(ProjectError, match=message):
        compare_rows("dfrtp_1")


@pytest.mark.parametrize("passed", [False, None, "yes"])
def test_result_not_passed_without_a_failed_check_fails(results, passed):
    broken = result(HDLL_LIB, "dfrtp_1", 91.40e-12, 5.12e-12)
    broken["metastability"]["passed"] = passed
    place(broken, HDLL_LIB, "dfrtp_1")
    with pytest.raises(ProjectError, match="sky130_fd_sc_hdll__dfrtp_1: the result did not pass but names no failed"):
        compare_rows("dfrtp_1")
