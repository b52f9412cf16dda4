# =============================================================================
# test_progress.py
# Pool order, follow-up tasks, counts and time left
# =============================================================================

import re
import threading
import time

import pytest

from stasync.characterise import runner

# -----------------------------------------------------------------------------
# Time left
# -----------------------------------------------------------------------------
# Two meta decks of 300 s and 100 s have finished, and one nldm deck of 50 s.

FINISHED = {"meta": [300.0, 100.0], "nldm": [50.0]}


def test_time_left_by_hand():
    # queued: meta at 200 s, nldm at 50 s, hold at the mean of all, 150 s;
    # running: meta for 120 s of its 200 s; over two workers
    left = runner.time_left(FINISHED, ["meta", "nldm", "hold"], [("meta", 120.0)], 2)
    assert left == pytest.approx((200 + 50 + 150 + 80) / 2, rel=1e-12, abs=0)


def test_running_past_its_mean_adds_nothing():
    assert runner.time_left(FINISHED, [], [("nldm", 80.0)], 1) == 0.0


def test_time_left_before_any_task_has_finished_is_not_known():
    assert runner.time_left({}, ["meta"], [("meta", 10.0)], 2) is None
    assert runner.left_text(None) == "time left not known yet"


@pytest.mark.parametrize("seconds, text", [(89.4, "about 89 s left"), (90.0, "about 2 min left"),
                                           (600.0, "about 10 min left")])
def test_time_left_text_just_below_and_at_a_minute_and_a_half(seconds, text):
    assert runner.left_text(seconds) == text


def test_quiet_line_names_the_longest_running_task_in_either_order():
    first = (("cell tt", "meta", "rise", "baseline"), 200.0)
    second = (("cell tt", "nldm"), 30.0)
    for running in ([first, second], [second, first]):
        line = runner.quiet_line("decks", 3, 10, running, 240.0, 120.0)
        assert line == ("decks 3/10: 2 running, cell tt meta rise baseline for 200 s, 240.0 s into decks, "
                        "about 2 min left")


# -----------------------------------------------------------------------------
# Pool
# -----------------------------------------------------------------------------

LINE = re.compile(r"^decks (\d+)/(\d+) (.+): ok in [\d.]+ s, [\d.]+ s into decks, (.+)$")


def test_follow_up_joins_the_pool_and_the_counts_cover_it(capsys):
    order, followed = [], []

    def task(name):
        def run():
            order.append(name)
            return name
        return run

    def follow(label, result):
        if label != ("a", "meta"):
            return {}
        followed.append(label)
        return {("b", "meta"): task("b")}

    def later():
        return [] if followed else ["meta"]

    tasks = {("a", "meta"): task("a"), ("c", "nldm"): task("c")}
    results, errors = runner.run_pool(tasks, 1, "decks", follow, lambda label: runner.LENGTH_RANK[label[1]],
                                      later)
    assert not errors and set(results) == {("a", "meta"), ("b", "meta"), ("c", "nldm")}

    # the long follow-up goes ahead of the shorter deck queued before it
    assert order == ["a", "b", "c"]

    # every line counts the three decks, the follow-up among them from the first
    lines = [LINE.match(line) for line in capsys.readouterr().out.splitlines()]
    assert all(lines)
    assert [(int(line.group(1)), int(line.group(2))) for line in lines] == [(1, 3), (2, 3), (3, 3)]


def test_quiet_line_while_a_deck_runs(capsys, monkeypatch):
    monkeypatch.setattr(runner, "QUIET_SECONDS", 0.3)
    gate = threading.Event()

    def slow():
        gate.wait(2.0)
        return "done"

    def quick():
        return "done"

    def release():
        time.sleep(1.0)
        gate.set()

    threading.Thread(target=release).start()
    runner.run_pool({("a", "nldm"): quick, ("b", "meta"): slow}, 2, "decks")
    out = capsys.readouterr().out.splitlines()
    quiet = [line for line in out if re.match(r"^decks 1/2: 1 running, b meta for \d+ s, ", line)]
    assert quiet, out


# -----------------------------------------------------------------------------
# Result independent of the finishing order
# -----------------------------------------------------------------------------

class Run:
    def __init__(self, key):
        self.key = key


def test_deck_keys_are_the_same_whatever_order_the_decks_finished_in():
    runs = {"baseline": {"rise": Run("a" * 64), "fall": Run("b" * 64)},
            "convergence": {"rise": Run("c" * 64), "fall": Run("d" * 64)}}
    parts = {("searches", "rise"): (None, [], "e" * 64), ("hold", "fall"): (None, [], "f" * 64),
             ("nldm",): {}, ("repeats", "rise"): (None, [], "1" * 64)}
    reversed_runs = {name: dict(reversed(list(edges.items()))) for name, edges in reversed(list(runs.items()))}
    reversed_parts = dict(reversed(list(parts.items())))
    first = runner.deck_keys(runs, parts)
    second = runner.deck_keys(reversed_runs, reversed_parts)
    assert list(first.items()) == list(second.items())
    assert list(first) == sorted(first)
    assert first["hold_fall"] == "f" * 12 and "nldm" not in " ".join(first)
