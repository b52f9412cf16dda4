# =============================================================================
# test_interrupt.py
# Interrupts and progress lines of the worker pool
# =============================================================================

import _thread
import os
import re
import signal
import sys
import threading
import time

import pytest

from stasync.characterise import ngspice, runner
from stasync.characterise.ngspice import Interrupted, SimulationError
from stasync.project import ProjectError

GOOD = """Circuit: * a deck
STASYNC record point
row = 1.000000000000000e+00
STASYNC end
STASYNC done
"""

# Logs its pid and deck, then sleeps on a deck named slow. exec keeps the
# pid, so the pid logged is the process that must be gone; a TERM ignored
# here stays ignored in sleep.
FAKE = """#!/bin/sh
echo "$$ $3" >> "$FAKE_NGSPICE_CALLS"
if grep -q slow "$3"; then
    [ -n "$FAKE_NGSPICE_IGNORE_TERM" ] && trap '' TERM
    exec sleep 30
fi
cat "$FAKE_NGSPICE_OUTPUT"
"""


# -----------------------------------------------------------------------------
# Project with a fake ngspice
# -----------------------------------------------------------------------------

@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "stasync").mkdir()
    (tmp_path / "pyproject.toml").write_text("")
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text(FAKE)
    (folder / "ngspice").chmod(0o755)
    (tmp_path / "output.txt").write_text(GOOD)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_NGSPICE_OUTPUT", str(tmp_path / "output.txt"))
    monkeypatch.setenv("FAKE_NGSPICE_CALLS", str(tmp_path / "calls.txt"))
    monkeypatch.setattr(ngspice, "version", lambda: "ngspice-test")
    return tmp_path


def calls(project):
    path = project / "calls.txt"
    lines = path.read_text().splitlines() if path.is_file() else []
    return [(int(pid), deck) for pid, deck in (line.split() for line in lines)]


def interrupt_when(project, count, deliver):
    """Interrupt the main thread once count runs have started."""
    def wait_and_interrupt():
        for _ in range(500):
            if len(calls(project)) >= count:
                break
            time.sleep(0.02)
        deliver()

    timer = threading.Thread(target=wait_and_interrupt)
    timer.start()
    return timer


def gone(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return True
    return False


# -----------------------------------------------------------------------------
# Interrupt
# -----------------------------------------------------------------------------

@pytest.fixture
def python_sigint():
    """Python's own SIGINT handler, restored after the test.

    A shell without job control starts a background job with SIGINT
    ignored, and Python then installs no handler of its own, so a CI
    started that way would never see the interrupt under test.
    """
    previous = signal.signal(signal.SIGINT, signal.default_int_handler)
    yield
    signal.signal(signal.SIGINT, previous)


@pytest.mark.parametrize("deliver, ignore_term", [
    pytest.param(lambda: os.kill(os.getpid(), signal.SIGINT), False, id="sigint"),
    pytest.param(_thread.interrupt_main, False, id="interrupt-main"),
    pytest.param(lambda: os.kill(os.getpid(), signal.SIGINT), True, id="term-ignored"),
])
def test_interrupt_stops_runs_and_cancels_the_queue(project, python_sigint, monkeypatch, deliver, ignore_term):
    if ignore_term:
        monkeypatch.setenv("FAKE_NGSPICE_IGNORE_TERM", "1")
    started = []

    def task(name):
        def run():
            started.append(name)
            return ngspice.simulate(f"* {name}\n", name.replace(" ", "_"))
        return run

    names = ["fast", "slow 1", "slow 2", "slow 3", "slow 4", "slow 5"]
    timer = interrupt_when(project, 3, deliver)
    begun = time.monotonic()
    try:
        with pytest.raises(Interrupted) as stop:
            runner.run_pool({name: task(name) for name in names}, 2, "decks")
    except KeyboardInterrupt:
        pytest.fail("the interrupt left run_pool as a bare KeyboardInterrupt")
    finally:
        timer.join()
    assert time.monotonic() - begun < 5

    # one line naming what was cancelled and stopped
    assert str(stop.value) == ("interrupted: 3 decks cancelled, 2 ngspice runs stopped; "
                               "finished runs stay in build/cache")
    assert sorted(started) == ["fast", "slow 1", "slow 2"]
    runs = calls(project)
    assert sorted(deck for _, deck in runs) == ["fast.sp", "slow_1.sp", "slow_2.sp"]
    assert all(gone(pid) for pid, _ in runs)

    # the finished run keeps its entry, the stopped ones write none
    entries = list((project / "build" / "cache").glob("*/*.out"))
    key = ngspice.key("* fast\n")
    assert [entry.name for entry in entries] == [f"{key}.out"]
    assert ngspice.read_entry(entries[0])[0] == [("point", {"row": 1.0})]

    # runs start again after the interrupt
    assert not ngspice.simulate("* after\n", "after").cached


def test_stopped_run_in_a_thread_writes_no_entry(project):
    failures = []

    def run():
        try:
            ngspice.simulate("* slow\n", "slow")
        except Interrupted as error:
            failures.append(str(error))

    worker = threading.Thread(target=run)
    worker.start()
    for _ in range(500):
        if calls(project):
            break
        time.sleep(0.02)
    assert ngspice.stop_runs() == 1
    worker.join(5)
    ngspice.allow_runs()
    assert not worker.is_alive()
    assert failures == ["slow: ngspice was stopped"]
    assert not list((project / "build" / "cache").glob("*/*.out"))


def test_no_run_starts_while_runs_are_stopped(project):
    assert ngspice.stop_runs() == 0
    try:
        with pytest.raises(Interrupted, match="not started"):
            ngspice.simulate("* fast\n", "fast")
    finally:
        ngspice.allow_runs()
    assert not calls(project)


# -----------------------------------------------------------------------------
# Progress off a terminal
# -----------------------------------------------------------------------------

LINE = re.compile(r"^probe (\d)/3 (.+): (ok|FAILED) in (\d+\.\d) s, (\d+\.\d) s into probe$")


def failing():
    raise SimulationError("the probe deck stopped")


def test_one_line_per_finished_task_off_a_terminal(capsys):
    tasks = {
        "cell_a tt_025C_1v80": lambda: time.sleep(0.3),
        ("cell_b tt_025C_1v80", "meta", "rise", "baseline"): lambda: None,
        "cell_c tt_025C_1v80": failing,
    }
    results, errors = runner.run_pool(tasks, 1, "probe")
    assert len(results) == 2 and len(errors) == 1

    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3
    found = [LINE.match(line) for line in lines]
    assert all(found), lines
    assert [match.group(1) for match in found] == ["1", "2", "3"]
    by_name = {match.group(2): match for match in found}
    assert set(by_name) == {"cell_a tt_025C_1v80", "cell_b tt_025C_1v80 meta rise baseline",
                            "cell_c tt_025C_1v80"}
    assert by_name["cell_c tt_025C_1v80"].group(3) == "FAILED"
    assert by_name["cell_a tt_025C_1v80"].group(3) == "ok"
    assert float(by_name["cell_a tt_025C_1v80"].group(4)) >= 0.3
    assert all(float(match.group(4)) <= float(match.group(5)) for match in found)
    assert float(found[-1].group(5)) >= 0.3


def test_no_lines_on_a_terminal(capsys, monkeypatch):
    monkeypatch.setattr(sys.stdout, "isatty", lambda: True)
    runner.run_pool({"cell_a tt_025C_1v80": lambda: None}, 1, "probe")
    assert capsys.readouterr().out == ""


# -----------------------------------------------------------------------------
# Order of a phase
# -----------------------------------------------------------------------------

def test_longest_kinds_go_first_and_keep_their_order_within_a_kind():
    tasks = {("a", "capacitance"): 1, ("a", "meta", "rise", "baseline"): 2, ("a", "nldm"): 3,
             ("b", "constraint", "D"): 4, ("b", "meta", "fall", "baseline"): 5, ("a", "constraint", "D"): 6}
    assert list(runner.longest_first(tasks).values()) == [2, 5, 4, 6, 3, 1]


def test_deck_kind_without_a_length_rank_fails():
    with pytest.raises(ProjectError, match="no length rank for deck kind probe"):
        runner.longest_first({("a", "meta", "rise", "baseline"): 1, ("a", "probe"): 2})
