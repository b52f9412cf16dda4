# =============================================================================
# test_runner.py
# Cells kept or withdrawn after a failed deck
# =============================================================================

import json
from types import SimpleNamespace

import pytest

from stasync import cli, kit, project
from stasync.characterise import (analysis, capacitance, constraints, decks, fit, metastability, nldm, probe,
                                  runner, window)
from stasync.characterise.ngspice import SimulationError
from stasync.project import ProjectError, liberty_path, load_result, result_path

FLOP   = "sky130_fd_sc_hd__dfxtp_1"
LATCH  = "sky130_fd_sc_hd__dlxtp_1"
CORNER = "tt_025C_1v80"
FIT    = "rise side 0: the fit range cannot start at rank 3 of 12"

# Made-up tables: only their way into the result file is under test
DELAY       = {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
               "tables": {"cell_rise": [[3.1e-10, 3.4e-10]]}}
DATA_TO_Q   = {"pin": "Q", "related_pin": "D", "timing_type": "combinational",
               "tables": {"cell_rise": [[2.2e-10, 2.5e-10]]}}
CONSTRAINTS = [{"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
                "tables": {"rise_constraint": [[1.2e-10]]}},
               {"pin": "D", "related_pin": "CLK", "timing_type": "hold_rising",
                "tables": {"rise_constraint": [[-6.0e-11]]}}]
CAPACITANCE = {"rise_capacitance": 1.6e-15, "fall_capacitance": 1.7e-15}
PASSED      = dict.fromkeys(project.RESULT_KEYS["metastability"]) | {"passed": True, "tau": 7.2e-11}


# -----------------------------------------------------------------------------
# Stubbed decks
# -----------------------------------------------------------------------------
# Every deck function returns at once and logs its deck; a deck named in
# broken raises as a failed ngspice run would, and the baseline fit of a
# cell of kind unfitted raises. The pool is the real one, on one worker, and
# its queue is logged through follow() and failed().

class Decks:
    def __init__(self, monkeypatch, broken=(), unfitted=None):
        self.broken, self.unfitted = set(broken), unfitted
        self.ran, self.events = [], []
        for module, name, stub in (
                (probe,         "run_probe",         self.run_probe),
                (metastability, "run_edge",          self.run_edge),
                (window,        "run_hold",          self.run_hold),
                (window,        "run_window",        self.run_window),
                (nldm,          "characterise",      self.nldm),
                (nldm,          "characterise_data", self.data_to_q),
                (constraints,   "characterise",      self.constraints),
                (capacitance,   "characterise",      self.capacitance),
                (analysis,      "analyse",           self.analyse),
                (analysis,      "rerun_plan",        self.rerun_plan),
                (analysis,      "window_plan",       self.window_plan)):
            monkeypatch.setattr(module, name, stub)
        monkeypatch.setattr(runner, "run_pool", self.logged(runner.run_pool))
        monkeypatch.setattr(runner, "metastability_result", self.metastability_result)

    def deck(self, key, value):
        self.ran.append(key)
        if key in self.broken:
            raise SimulationError(f"the {' '.join(key)} deck stopped")
        return value

    # decks
    def run_probe(self, cell, corner, header, reltol):
        return self.deck(("probe",), SimpleNamespace(rise=4e-10, fall=3e-10, balance=(1e-11, 2e-11),
                                                     balance_q=0.5))

    def run_edge(self, cell, corner, header, found, edge, numerics=metastability.BASELINE, rerun=None):
        stage = "baseline" if rerun is None else "convergence"
        return self.deck(("meta", edge, stage), SimpleNamespace(balance=1e-11, nominal=3e-10))

    def run_hold(self, cell, corner, header, found, edge, *settings):
        return self.deck(("hold", edge), (None, None, "d" * 64))

    def run_window(self, cell, corner, header, found, edge, numerics, balance, nominal, goals, kind):
        return self.deck((kind, edge), (None, [], "e" * 64))

    def nldm(self, cell, corner, header, found, reltol):
        return self.deck(("nldm",), DELAY)

    def data_to_q(self, cell, corner, header, found, pin, reltol):
        return self.deck(("data_to_q", pin), DATA_TO_Q)

    def constraints(self, cell, corner, header, found, pin, reltol, kinds=constraints.KINDS):
        return self.deck(("constraint", pin, *kinds),
                         [arc for arc in CONSTRAINTS if arc["timing_type"].split("_")[0] in kinds])

    def capacitance(self, cell, corner, header, reltol):
        return self.deck(("capacitance",), {pin: dict(CAPACITANCE) for pin, spec in cell.kit.pins.items()
                                            if spec["direction"] == "input"})

    # fits
    def analyse(self, found, runs, process, vdd, ranges=None, kind=None):
        if kind == self.unfitted:
            raise fit.FitError(FIT)
        return {}

    def rerun_plan(self, base, runs):
        return {edge: [1e-18] for edge in analysis.EDGES}, None

    def window_plan(self, base, runs, process):
        return {"hold": 1e-8, "searches": {edge: [2e-11] for edge in analysis.EDGES},
                "repeats": {edge: [7e-11] for edge in analysis.EDGES}}

    def metastability_result(self, work):
        return dict(PASSED)

    # queue
    def logged(self, pool):
        def run_pool(tasks, workers, description, follow=None, rank=None, later=None, failed=None):
            if description != "decks":
                return pool(tasks, workers, description)
            self.events += [("queued", label) for label in tasks]

            def following(label, result):
                jobs = follow(label, result)
                self.events.extend(("queued", key) for key in jobs)
                return jobs

            def failing(label, message):
                self.events.append(("failed", label))
                failed(label, message)

            return pool(tasks, workers, description, following, rank, later, failing)
        return run_pool

    def queued(self, cell, kinds=runner.METASTABILITY_KINDS, after=None):
        """Decks of cell and of kinds queued, after the failure of deck after where given."""
        events = self.events
        if after is not None:
            events = events[events.index(("failed", (f"{cell} {CORNER}", *after))):]
        return [label[1:] for event, label in events
                if event == "queued" and label[0] == f"{cell} {CORNER}" and label[1] in kinds]


class Work(runner.Work):
    """Work of one cell without its netlist or kit header: the decks are stubbed."""

    def __init__(self, cell, corner):
        library = project.library_of(cell)
        self.cell = decks.Cell(name=cell, library=library, netlist=f"build/extracted/{cell}.spice", ports=(),
                               roles=project.cell_roles(cell), kit=kit.kit_cell(library, CORNER, cell))
        self.corner = decks.corner_values(corner)
        self.header = SimpleNamespace(record=lambda: {"library": library})
        self.probe, self.plan, self.parts = None, None, {}


@pytest.fixture
def scratch(tmp_path, monkeypatch):
    """A project folder with an earlier result and library of each cell; chdir into it."""
    (tmp_path / "stasync").mkdir()
    (tmp_path / "pyproject.toml").write_text("")
    monkeypatch.chdir(tmp_path)
    for cell in (FLOP, LATCH):
        path = result_path("sky130_fd_sc_hd", CORNER, cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text('{"earlier": true}\n')
    liberty_path("sky130_fd_sc_hd", CORNER).parent.mkdir(parents=True)
    liberty_path("sky130_fd_sc_hd", CORNER).write_text("library () {}\n")
    monkeypatch.setattr(runner, "version", lambda: "ngspice-test")
    monkeypatch.setattr(runner, "Work", Work)
    return tmp_path


def saved(cell):
    return load_result(result_path("sky130_fd_sc_hd", CORNER, cell))


def tables_kept(result, cell):
    """The result holds every table and pin capacitance of the stubbed decks, and the library stays."""
    arcs = [DELAY, DATA_TO_Q, *CONSTRAINTS] if cell == LATCH else [DELAY, *CONSTRAINTS]
    assert result["arcs"] == arcs
    inputs = {pin for pin, spec in result["pins"].items() if spec["direction"] == "input"}
    assert inputs == {"GATE" if cell == LATCH else "CLK", "D"}
    assert all(result["pins"][pin]["rise_capacitance"] == CAPACITANCE["rise_capacitance"] for pin in inputs)
    assert liberty_path("sky130_fd_sc_hd", CORNER).is_file()


# -----------------------------------------------------------------------------
# Metastability part failed: tables kept
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", [FLOP, LATCH])
def test_every_deck_passing_saves_the_metastability_result(scratch, monkeypatch, cell):
    stubs = Decks(monkeypatch)
    assert runner.characterise([cell], [CORNER], 1) == {}
    result = saved(cell)
    assert result["metastability"] == PASSED
    tables_kept(result, cell)
    assert ("repeats", "rise") in stubs.ran and ("repeats", "fall") in stubs.ran


@pytest.mark.parametrize("cell", [FLOP, LATCH])
def test_baseline_fit_error_keeps_the_tables_and_queues_no_rerun(scratch, monkeypatch, cell):
    stubs = Decks(monkeypatch, unfitted=project.cell_roles(cell)["kind"])
    failures = runner.characterise([cell], [CORNER], 1)
    assert failures == {f"{cell} {CORNER}": f"metastability baseline fit: {FIT} (timing tables kept)"}
    result = saved(cell)
    assert result["metastability"] == {"passed": False, "failed": f"baseline fit: {FIT}"}
    tables_kept(result, cell)

    # the two baselines alone of the metastability decks
    queued = stubs.queued(cell)
    assert sorted(queued) == [("meta", "fall", "baseline"), ("meta", "rise", "baseline")]
    assert sorted(key for key in stubs.ran if key[0] in runner.METASTABILITY_KINDS) == sorted(queued)


@pytest.mark.parametrize("cell, broken", [
    (FLOP,  ("searches", "rise")),
    (FLOP,  ("searches", "fall")),
    (FLOP,  ("hold", "fall")),
    (FLOP,  ("meta", "rise", "convergence")),
    (FLOP,  ("repeats", "fall")),
    (LATCH, ("searches", "rise")),
])
def test_failed_metastability_deck_keeps_the_tables_and_queues_no_further_one(scratch, monkeypatch,
                                                                              cell, broken):
    # searches and hold ahead of the convergence reruns, so that the reruns
    # end after the failure and would queue the repeats
    monkeypatch.setitem(runner.LENGTH_RANK, "searches", -1)
    monkeypatch.setitem(runner.LENGTH_RANK, "hold", -1)
    stubs = Decks(monkeypatch, broken=[broken])
    stage = f"{' '.join(broken)}: the {' '.join(broken)} deck stopped"
    failures = runner.characterise([cell], [CORNER], 1)
    assert failures == {f"{cell} {CORNER}": f"metastability {stage} (timing tables kept)"}
    result = saved(cell)
    assert result["metastability"] == {"passed": False, "failed": stage}
    tables_kept(result, cell)
    assert stubs.queued(cell, after=broken) == []
    if broken[0] != "repeats":
        assert not any(key[0] == "repeats" for key in stubs.ran)


@pytest.mark.parametrize("broken", [
    [("hold", "rise"), ("searches", "fall")],
    [("searches", "rise"), ("hold", "fall")],
], ids=["hold_first", "searches_first"])
def test_first_failed_metastability_deck_is_the_one_named(scratch, monkeypatch, broken):
    monkeypatch.setitem(runner.LENGTH_RANK, "searches", -1)
    monkeypatch.setitem(runner.LENGTH_RANK, "hold", -1)
    stubs = Decks(monkeypatch, broken=broken)
    runner.characterise([FLOP], [CORNER], 1)
    assert [key for key in stubs.ran if key in broken] == broken
    first = " ".join(broken[0])
    assert saved(FLOP)["metastability"]["failed"] == f"{first}: the {first} deck stopped"


def test_assembly_fit_error_keeps_the_tables(scratch, monkeypatch):
    stubs = Decks(monkeypatch)

    def unfitted(work):
        raise fit.FitError("the window fit has no point past t_min")

    monkeypatch.setattr(runner, "metastability_result", unfitted)
    failures = runner.characterise([FLOP], [CORNER], 1)
    assert failures == {f"{FLOP} {CORNER}": "metastability analysis: the window fit has no point past t_min "
                                            "(timing tables kept)"}
    result = saved(FLOP)
    assert result["metastability"] == {"passed": False, "failed": "analysis: the window fit has no point past t_min"}
    tables_kept(result, FLOP)
    assert ("repeats", "rise") in stubs.ran and ("repeats", "fall") in stubs.ran


def test_assembly_simulation_error_keeps_the_tables(scratch, monkeypatch):
    Decks(monkeypatch)

    def stopped(work):
        raise SimulationError("expected one window record, found 0")

    monkeypatch.setattr(runner, "metastability_result", stopped)
    runner.characterise([FLOP], [CORNER], 1)
    assert saved(FLOP)["metastability"] == {"passed": False, "failed": "analysis: expected one window record, "
                                                                       "found 0"}


def test_latch_missing_its_baseline_fit_leaves_the_flip_flop_beside_it_whole(scratch, monkeypatch):
    stubs = Decks(monkeypatch, unfitted="latch")
    failures = runner.characterise([FLOP, LATCH], [CORNER], 1)
    assert failures == {f"{LATCH} {CORNER}": f"metastability baseline fit: {FIT} (timing tables kept)"}
    assert saved(FLOP)["metastability"] == PASSED
    assert saved(LATCH)["metastability"] == {"passed": False, "failed": f"baseline fit: {FIT}"}
    tables_kept(saved(FLOP), FLOP)
    tables_kept(saved(LATCH), LATCH)
    assert stubs.queued(FLOP, ["repeats"]) == [("repeats", "rise"), ("repeats", "fall")]
    assert stubs.queued(LATCH, ["meta", "searches", "repeats"]) == [("meta", "rise", "baseline"),
                                                                    ("meta", "fall", "baseline")]


# -----------------------------------------------------------------------------
# Table deck or probe failed: cell withdrawn
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, broken", [
    (FLOP,  [("nldm",)]),
    (FLOP,  [("constraint", "D", "hold")]),
    (FLOP,  [("capacitance",)]),
    (FLOP,  [("probe",)]),
    (LATCH, [("data_to_q", "D")]),
    (FLOP,  [("searches", "rise"), ("capacitance",)]),
    (FLOP,  [("constraint", "D", "setup"), ("repeats", "fall")]),
])
def test_failed_table_deck_withdraws_the_cell(scratch, monkeypatch, cell, broken):
    stubs = Decks(monkeypatch, broken=broken)
    failures = runner.characterise([cell], [CORNER], 1)
    assert [key for key in stubs.ran if key in broken] == broken
    [table] = [key for key in broken if key[0] not in runner.METASTABILITY_KINDS]
    message = failures[f"{cell} {CORNER}"]
    assert f"the {' '.join(table)} deck stopped" in message and "removed" in message
    assert "timing tables kept" not in message
    assert not result_path("sky130_fd_sc_hd", CORNER, cell).exists()
    assert not liberty_path("sky130_fd_sc_hd", CORNER).exists()


def test_analysis_project_error_withdraws_the_cell(scratch, monkeypatch):
    Decks(monkeypatch)

    def unreadable(work):
        raise ProjectError("deck metastability.sp: missing template")

    monkeypatch.setattr(runner, "metastability_result", unreadable)
    failures = runner.characterise([FLOP], [CORNER], 1)
    assert failures[f"{FLOP} {CORNER}"].startswith("analysis: deck metastability.sp: missing template (removed ")
    assert not result_path("sky130_fd_sc_hd", CORNER, FLOP).exists()


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_command_prints_the_kept_cell_and_exits_1(scratch, monkeypatch, capsys):
    Decks(monkeypatch, unfitted="latch")
    status = cli.main(["characterise", "--cell", LATCH, "--corner", CORNER, "--jobs", "1"])
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("FAILED")]
    assert status == 1
    assert lines == [f"FAILED {LATCH} {CORNER}: metastability baseline fit: {FIT} (timing tables kept)"]
    assert json.loads(result_path("sky130_fd_sc_hd", CORNER, LATCH).read_text())["arcs"]
