# =============================================================================
# test_interrupt.py
# Interrupts and progress lines of the worker pool
# =============================================================================

import _thread
import os
import re
import signal
import subprocess
import sys
import threading
import time

import pytest

from stasync import cli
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
# Second interrupt
# -----------------------------------------------------------------------------
# A second Ctrl-C while the first is being handled must not print a second
# traceback: the command ignores SIGINT from the first one on and exits with
# status 130 and one line.

STOPPED = "interrupted: 0 decks cancelled, 2 ngspice runs stopped; finished runs stay in build/cache"

# The characterise command on two slow decks through the real pool, under
# Python's own SIGINT handler whatever the shell left
TWO_SLOW = """
import signal
import sys

signal.signal(signal.SIGINT, signal.default_int_handler)

from stasync import cli
from stasync.characterise import ngspice, runner

def characterise(arguments):
    tasks = {name: (lambda name=name: ngspice.simulate(f"* {name}\\n", name))
             for name in ("slow_1", "slow_2")}
    runner.run_pool(tasks, 2, "decks")
    return 0

ngspice.version = lambda: "ngspice-test"
cli.command_characterise = characterise
sys.exit(cli.main(["characterise"]))
"""


def interrupted_twice(seen):
    """A command that takes SIGINT, and a second one while it handles the first."""
    def command(arguments):
        try:
            os.kill(os.getpid(), signal.SIGINT)
            time.sleep(5)
        except KeyboardInterrupt:
            os.kill(os.getpid(), signal.SIGINT)
            time.sleep(0.2)
            seen.append(signal.getsignal(signal.SIGINT))
            raise Interrupted(STOPPED) from None
        pytest.fail("the first SIGINT was not taken")
    return command


def test_second_sigint_is_ignored_until_the_command_exits(python_sigint, monkeypatch, capsys):
    seen = []
    monkeypatch.setattr(cli, "command_pairs", interrupted_twice(seen))
    assert cli.main(["pairs"]) == 130
    assert capsys.readouterr().err == f"stasync: {STOPPED}\n"
    assert seen == [signal.SIG_IGN]
    assert signal.getsignal(signal.SIGINT) is signal.SIG_IGN


def test_bare_keyboard_interrupt_exits_130_with_one_line(python_sigint, monkeypatch, capsys):
    def command(arguments):
        raise KeyboardInterrupt

    monkeypatch.setattr(cli, "command_pairs", command)
    assert cli.main(["pairs"]) == 130
    assert capsys.readouterr().err == "stasync: interrupted\n"


@pytest.mark.parametrize("status", [0, 2])
def test_handler_restored_where_no_sigint_came(python_sigint, monkeypatch, status):
    def command(arguments):
        assert signal.getsignal(signal.SIGINT) is cli.first_interrupt
        if status:
            raise ValueError("a plain error")
        return status

    monkeypatch.setattr(cli, "command_pairs", command)
    assert cli.main(["pairs"]) == status
    assert signal.getsignal(signal.SIGINT) is signal.default_int_handler


def test_sigint_ignored_by_the_shell_stays_ignored(monkeypatch):
    seen = []

    def command(arguments):
        seen.append(signal.getsignal(signal.SIGINT))
        return 0

    previous = signal.signal(signal.SIGINT, signal.SIG_IGN)
    try:
        monkeypatch.setattr(cli, "command_pairs", command)
        assert cli.main(["pairs"]) == 0
        assert seen == [signal.SIG_IGN]
        assert signal.getsignal(signal.SIGINT) is signal.SIG_IGN
    finally:
        signal.signal(signal.SIGINT, previous)


@pytest.mark.parametrize("gap", [0.0, 0.03])
def test_two_sigints_while_runs_stop_print_one_line(project, monkeypatch, gap):
    # TERM ignored, so stopping the runs takes the whole grace and the
    # second SIGINT lands while the first is handled
    monkeypatch.setenv("FAKE_NGSPICE_IGNORE_TERM", "1")
    child = subprocess.Popen([sys.executable, "-c", TWO_SLOW], stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                             text=True)
    try:
        for _ in range(500):
            if len(calls(project)) >= 2 or child.poll() is not None:
                break
            time.sleep(0.02)
        assert len(calls(project)) == 2, child.communicate(timeout=10)
        child.send_signal(signal.SIGINT)
        time.sleep(gap)
        child.send_signal(signal.SIGINT)
        try:
            _, error = child.communicate(timeout=20)
        except subprocess.TimeoutExpired:
            child.kill()
            pytest.fail(f"the command has not exited 20 s after the second SIGINT: {child.communicate()[1]}")
    finally:
        if child.poll() is None:
            child.kill()
            child.wait()
    assert "Traceback" not in error, error
    assert error == f"stasync: {STOPPED}\n"
    assert child.returncode == 130
    assert all(gone(pid) for pid, _ in calls(project))


# -----------------------------------------------------------------------------
# Progress off a terminal
# -----------------------------------------------------------------------------

LINE = re.compile(r"^probe (\d)/3 (.+): (ok|FAILED) in (\d+\.\d) s, (\d+\.\d) s into probe, "
                  r"(about \d+ (?:s|min) left|time left not known yet)$")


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
