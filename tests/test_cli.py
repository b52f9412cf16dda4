# =============================================================================
# test_cli.py
# Command arguments, plain errors and kept results
# =============================================================================

import pathlib

import pytest

from stasync import cli
from stasync.characterise import ngspice, runner
from stasync.characterise.ngspice import SimulationError

CELL   = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
GOOD   = '{"kept": true}\n'

# a real cache entry: the capacitance deck of hd dfxtp_1 at tt_025C_1v80
ENTRY  = pathlib.Path(__file__).parent / "cases" / "cache" / \
    "b52699173a61f9ad27be7d6363c22e73c512e7685413979d24cd9d6e6ab55709.out"


# -----------------------------------------------------------------------------
# Project with an earlier result and library
# -----------------------------------------------------------------------------

@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "stasync").mkdir()
    (tmp_path / "pyproject.toml").write_text("")
    monkeypatch.chdir(tmp_path)
    result = tmp_path / "build" / "results" / "sky130_fd_sc_hd" / CORNER / "baseline" / f"{CELL}.json"
    result.parent.mkdir(parents=True)
    result.write_text(GOOD)
    library = tmp_path / "build" / "lib" / f"sky130_fd_sc_hd__{CORNER}_stasync.lib"
    library.parent.mkdir(parents=True)
    library.write_text("library () {}\n")
    entry = tmp_path / "build" / "cache" / ENTRY.name[:2] / ENTRY.name
    entry.parent.mkdir(parents=True)
    entry.write_bytes(ENTRY.read_bytes())
    return result, library


def cache_kept():
    entry = pathlib.Path("build") / "cache" / ENTRY.name[:2] / ENTRY.name
    return entry.is_file() and entry.read_bytes() == ENTRY.read_bytes()


def one_line_error(capsys):
    error = capsys.readouterr().err
    assert error.startswith("stasync: ") and error.count("\n") == 1, error
    assert "Traceback" not in error
    return error


# -----------------------------------------------------------------------------
# Arguments checked before anything runs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    (["--cell", CELL, "--cell", CELL], "named more than once"),
    (["--corner", CORNER, "--corner", CORNER], "named more than once"),
    (["--cell", "sky130_fd_sc_hd__nokit_1"], "not in cells.toml"),
])
def test_bad_selection_keeps_earlier_results(project, capsys, arguments, message):
    result, library = project
    assert cli.main(["characterise"] + arguments) == 2
    assert message in one_line_error(capsys)
    assert result.read_text() == GOOD and library.is_file()
    assert cache_kept()


@pytest.mark.parametrize("count", ["0", "-1", "two"])
def test_jobs_below_one_is_refused(project, capsys, count):
    result, _ = project
    with pytest.raises(SystemExit) as stop:
        cli.main(["characterise", "--jobs", count])
    assert stop.value.code == 2
    assert "--jobs" in capsys.readouterr().err
    assert result.read_text() == GOOD


def test_runner_refuses_jobs_below_one(project):
    with pytest.raises(runner.ProjectError, match="--jobs"):
        runner.characterise([CELL], [CORNER], 0)


def test_missing_ngspice_keeps_earlier_results(project, capsys, monkeypatch, tmp_path):
    result, library = project
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    ngspice.version.cache_clear()
    try:
        assert cli.main(["characterise", "--cell", CELL, "--jobs", "1"]) == 2
    finally:
        ngspice.version.cache_clear()
    assert "ngspice is not on PATH" in one_line_error(capsys)
    assert result.read_text() == GOOD and library.is_file()
    assert cache_kept()


def test_interrupt_keeps_earlier_results(project, monkeypatch):
    result, library = project

    class Stopped(Exception):
        pass

    class Quiet:
        def __init__(self, cell, corner):
            self.label = f"{cell} {corner}"

        def run_probe(self):
            return None

    def interrupted(tasks, workers, description):
        raise Stopped()

    monkeypatch.setattr(runner, "Work", Quiet)
    monkeypatch.setattr(runner, "version", lambda: "ngspice-test")
    monkeypatch.setattr(runner, "run_pool", interrupted)
    with pytest.raises(Stopped):
        runner.characterise([CELL], [CORNER], 1)
    assert result.read_text() == GOOD and library.is_file()
    assert cache_kept()


# -----------------------------------------------------------------------------
# A failed cell leaves nothing that looks current
# -----------------------------------------------------------------------------

def test_failed_cell_withdraws_its_result_and_library(project, monkeypatch):
    result, library = project

    class Failing:
        def __init__(self, cell, corner):
            self.label = f"{cell} {corner}"
            self.cell = type("Cell", (), {"name": cell, "library": "sky130_fd_sc_hd"})
            self.corner = {"corner": corner}

        def run_probe(self):
            raise SimulationError("the probe deck stopped")

    monkeypatch.setattr(runner, "Work", Failing)
    monkeypatch.setattr(runner, "version", lambda: "ngspice-test")
    failures = runner.characterise([CELL], [CORNER], 1)
    assert "the probe deck stopped" in failures[f"{CELL} {CORNER}"]
    assert "removed" in failures[f"{CELL} {CORNER}"]
    assert not result.exists() and not library.exists()
    assert cache_kept()


def test_save_replaces_a_result_only_when_whole(project, monkeypatch):
    result, _ = project
    original = pathlib.Path.write_text

    def half_then_stop(path, text, *arguments, **options):
        original(path, text[:len(text) // 2], *arguments, **options)
        raise OSError(28, "No space left on device", str(path))

    monkeypatch.setattr(pathlib.Path, "write_text", half_then_stop)
    with pytest.raises(OSError):
        runner.save({"cell": CELL, "library": "sky130_fd_sc_hd", "corner": {"name": CORNER}, "value": 1.0})
    monkeypatch.undo()
    assert result.read_text() == GOOD


# -----------------------------------------------------------------------------
# Plain errors from garbled results and build folders
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ('{"cell": "sky130_fd_sc_hd__dfx', "does not parse"),
    ("{}", "lacks cell"),
    ('{"cell": 1, "library": 1, "corner": {}, "area": 1, "pins": {}, "arcs": [], "metastability": {}}',
     "lacks corner name"),
])
@pytest.mark.parametrize("command", ["liberty", "report"])
def test_garbled_result_names_its_file(project, capsys, text, message, command):
    result, _ = project
    result.write_text(text)
    assert cli.main([command, "--cell", CELL]) == 2
    error = one_line_error(capsys)
    assert message in error and f"{CELL}.json" in error


def test_unwritable_output_folder_is_one_line(project, capsys):
    # a file where the output folder belongs: root may write anywhere, so
    # permissions alone cannot make a folder unwritable here
    result, _ = project
    (result.parents[5] / "blocked").write_text("not a folder\n")
    assert cli.main(["pairs", "--output", "blocked/pairs.md"]) == 2
    assert "blocked" in one_line_error(capsys)


def test_interrupt_exits_130_with_one_line(project, capsys, monkeypatch):
    from stasync.characterise.ngspice import Interrupted

    def stopped(arguments):
        raise Interrupted("interrupted: 3 decks cancelled, 2 ngspice runs stopped; finished runs stay in build/cache")

    monkeypatch.setattr(cli, "command_characterise", stopped)
    assert cli.main(["characterise"]) == 130
    assert "3 decks cancelled" in one_line_error(capsys)


# -----------------------------------------------------------------------------
# Liberty output folder
# -----------------------------------------------------------------------------
# --output of liberty names a folder. A file there or above it, or the name of
# a Liberty or window table file, stops the command before any result is read:
# the garbled earlier result would otherwise be the error.

@pytest.mark.parametrize("given, message", [
    ("out.lib",      "--output out.lib is a file; a folder is expected"),
    ("notes",        "--output notes is a file; a folder is expected"),
    ("missing.lib",  "--output missing.lib is a file name; a folder is expected"),
    ("missing.toml", "--output missing.toml is a file name; a folder is expected"),
    ("out.lib/sub",  "--output out.lib/sub lies under the file out.lib; a folder is expected"),
])
def test_liberty_output_that_is_no_folder_fails(project, capsys, given, message):
    result, library = project
    folder = result.parents[5]
    for name in ("out.lib", "notes"):
        (folder / name).write_text("kept\n")
    assert cli.main(["liberty", "--cell", CELL, "--output", given]) == 2
    assert one_line_error(capsys) == f"stasync: {message}\n"
    assert all((folder / name).read_text() == "kept\n" for name in ("out.lib", "notes"))
    assert not (folder / "missing.lib").exists() and not (folder / "missing.toml").exists()
    assert result.read_text() == GOOD and library.is_file()


def test_liberty_output_file_given_absolute_fails(project, capsys):
    result, _ = project
    given = result.parents[5] / "out.lib"
    given.write_text("kept\n")
    assert cli.main(["liberty", "--cell", CELL, "--output", str(given)]) == 2
    assert one_line_error(capsys) == f"stasync: --output {given} is a file; a folder is expected\n"


def test_liberty_output_folder_taken_as_given(project):
    result, _ = project
    folder = result.parents[5]
    (folder / "old.lib").mkdir()
    assert cli.output_folder("old.lib") == folder / "old.lib"
    assert cli.output_folder("new/models") == folder / "new" / "models"
    assert not (folder / "new").exists()
