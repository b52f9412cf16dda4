# =============================================================================
# runner.py
# Worker pool and result files for whole cells
# =============================================================================

import json
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait

from tqdm import tqdm

from stasync import kit
from stasync.characterise import (analysis, capacitance, constraints, decks, fit, metastability, nldm, probe,
                                  window)
from stasync.characterise.ngspice import Interrupted, SimulationError, allow_runs, stop_runs, version
from stasync.project import ProjectError, build, liberty_path, result_path, window_table_path

RELTOL = 1e-5     # probe, tables and capacitance


# -----------------------------------------------------------------------------
# Jobs
# -----------------------------------------------------------------------------
# Every job is one ngspice deck. The probes come first, because the other
# decks take their timing from them. A cell's convergence reruns, window
# searches and hold runs join the pool once its two baselines are done,
# because they start about the baseline balance points and take their goals
# from the baseline fit. Its repeated table searches join once its two reruns
# are done: they run at the rerun's numerics about its own balance point,
# which lies 0.5 fs to 0.9 fs from the baseline's on hd dlxtp_1, beyond the
# width of a latch side that leaves its band only below 0.9 fs.

# Longest kinds first, so that the last decks do not leave all but one core
# idle: on two cores the CI sample's decks once ended on one 287 s constraint
# deck while the other core had nothing left.
LENGTH_RANK = {"meta": 0, "searches": 1, "constraint": 1, "nldm": 2, "data_to_q": 2,
               "hold": 3, "repeats": 3, "capacitance": 4}

# Kinds of the metastability part. A failure there, or in the baseline fit,
# keeps the cell's timing tables and queues no further metastability deck of
# the cell; a failure of any other kind withdraws the cell.
METASTABILITY_KINDS = ("meta", "searches", "hold", "repeats")


def longest_first(tasks):
    """Tasks keyed (label, kind, ...), longest kinds first, in their own order within a kind."""
    unknown = sorted({key[1] for key in tasks} - set(LENGTH_RANK))
    if unknown:
        raise ProjectError(f"no length rank for deck kind {', '.join(unknown)}")
    return dict(sorted(tasks.items(), key=lambda entry: LENGTH_RANK[entry[0][1]]))


class Work:
    def __init__(self, cell_name, corner_name):
        self.cell = decks.load_cell(cell_name, corner_name)
        self.corner = decks.corner_values(corner_name)
        self.header = kit.header(self.cell.library, corner_name)
        self.probe = None
        self.plan = None
        self.parts = {}

    @property
    def label(self):
        return f"{self.cell.name} {self.corner['corner']}"

    def run_probe(self):
        self.probe = probe.run_probe(self.cell, self.corner["corner"], self.header, RELTOL)

    def jobs(self):
        """Every deck but the convergence reruns, which need the baseline balance points."""
        cell, corner, header, found = self.cell, self.corner["corner"], self.header, self.probe
        work = {}
        for edge in [] if cell.tables_only else analysis.EDGES:
            work[("meta", edge, "baseline")] = (
                lambda edge=edge: metastability.run_edge(cell, corner, header, found, edge))
        work[("nldm",)] = lambda: nldm.characterise(cell, corner, header, found, RELTOL)
        if cell.kind == "latch":
            for pin in cell.roles["data"]:
                work[("data_to_q", pin)] = (
                    lambda pin=pin: nldm.characterise_data(cell, corner, header, found, pin, RELTOL))
        for pin in cell.roles["data"]:
            for kind in constraints.KINDS:
                work[("constraint", pin, kind)] = (
                    lambda pin=pin, kind=kind: constraints.characterise(
                        cell, corner, header, found, pin, RELTOL, (kind,))[0])
        work[("capacitance",)] = lambda: capacitance.characterise(cell, corner, header, RELTOL)
        return work

    def reruns(self, baselines):
        """Convergence reruns, window searches and hold runs about each edge's baseline balance point."""
        cell, corner, header, found = self.cell, self.corner["corner"], self.header, self.probe
        base = analysis.analyse(found, baselines, self.corner["process"], self.corner["vdd"],
                                kind=cell.kind)
        distances, _ = analysis.rerun_plan(base, baselines)
        self.plan = analysis.window_plan(base, baselines, self.corner["process"])
        work = {}
        for edge in analysis.EDGES:
            run = baselines[edge]
            work[("meta", edge, "convergence")] = (
                lambda run=run, edge=edge: metastability.run_edge(
                    cell, corner, header, found, edge, metastability.CONVERGENCE,
                    rerun=(run.balance, distances[edge])))
            if cell.kind == "flip-flop":
                work[("hold", edge)] = (
                    lambda run=run, edge=edge: window.run_hold(
                        cell, corner, header, found, edge, metastability.BASELINE,
                        run.balance, run.nominal, self.plan["hold"]))
            if self.plan["searches"][edge]:
                work[("searches", edge)] = (
                    lambda run=run, edge=edge: window.run_window(
                        cell, corner, header, found, edge, metastability.BASELINE, run.balance, run.nominal,
                        self.plan["searches"][edge], "searches"))
        return work

    def repeats(self, reruns):
        """The repeated table searches of each edge, about the convergence rerun's balance point."""
        cell, corner, header, found = self.cell, self.corner["corner"], self.header, self.probe
        work = {}
        for edge in analysis.EDGES:
            run = reruns[edge]
            if self.plan["repeats"][edge]:
                work[("repeats", edge)] = (
                    lambda run=run, edge=edge: window.run_window(
                        cell, corner, header, found, edge, metastability.CONVERGENCE, run.balance, run.nominal,
                        self.plan["repeats"][edge], "repeats"))
        return work


# -----------------------------------------------------------------------------
# Pool
# -----------------------------------------------------------------------------
# The main thread waits in short polls, so that an interrupt is taken at once
# and not when the run ends. Off a terminal, each finished task prints one
# line instead of the progress bar, and a line every minute while no task
# finishes. Counts and the time left cover the tasks still to follow.

POLL_SECONDS  = 0.2
QUIET_SECONDS = 60


def timed(task, label, spans):
    """Run one task and keep its start and end times by label."""
    begun = time.monotonic()
    spans[label] = (begun, None)
    try:
        return task()
    finally:
        spans[label] = (begun, time.monotonic())


def kind_of(label):
    """The kind of deck a task runs: meta, nldm, searches and so on."""
    return label[1] if isinstance(label, tuple) and len(label) > 1 else label


def time_left(finished, waiting, running, workers):
    """Seconds left, or None before any task has finished.

    finished maps a kind to the seconds of its finished tasks, waiting lists
    the kinds of the queued and following tasks, running the kind and the
    seconds so far of each running task. A task is taken at the mean of its
    kind, or of every finished task where none of its kind has finished.
    """
    every = [seconds for times in finished.values() for seconds in times]
    if not every:
        return None

    def mean(kind):
        times = finished.get(kind) or every
        return sum(times) / len(times)

    work = sum(mean(kind) for kind in waiting)
    work += sum(max(0.0, mean(kind) - elapsed) for kind, elapsed in running)
    return work / workers


def left_text(seconds):
    if seconds is None:
        return "time left not known yet"
    return f"about {seconds:.0f} s left" if seconds < 90 else f"about {seconds / 60:.0f} min left"


def progress_line(description, count, total, label, failed, phase, task, left=None):
    name = " ".join(label) if isinstance(label, tuple) else label
    status = "FAILED" if failed else "ok"
    return (f"{description} {count}/{total} {name}: {status} in {task:.1f} s, {phase:.1f} s into "
            f"{description}, {left_text(left)}")


def quiet_line(description, count, total, running, phase, left=None):
    """The line printed while no task finishes: the longest running task and the time left."""
    label, elapsed = max(running, key=lambda entry: entry[1])
    name = " ".join(label) if isinstance(label, tuple) else label
    return (f"{description} {count}/{total}: {len(running)} running, {name} for {elapsed:.0f} s, "
            f"{phase:.1f} s into {description}, {left_text(left)}")


def run_pool(tasks, workers, description, follow=None, rank=None, later=None, failed=None):
    """Run labelled callables on a pool; return results and errors by label.

    Tasks wait in a queue of their own and go to the pool only as a worker
    frees. follow(label, result), called on the main thread as each task
    succeeds, returns further labelled tasks, and rank(label) orders the
    queue, so that a long task that follows goes ahead of short ones queued
    before it and no core waits for a whole phase to end. later() lists the
    kinds of the tasks that follow() has still to return. failed(label,
    message), called on the main thread as each task fails, comes before any
    later follow(), so that follow() can stop the tasks of a failed cell.
    """
    results, errors, spans = {}, {}, {}
    queue = list(tasks.items())
    started = time.monotonic()
    printed = started
    lines = not sys.stdout.isatty()
    finished = {}

    def status(now):
        waiting = [kind_of(label) for label, _ in queue] + (later() if later else [])
        active = [(label, now - spans[label][0]) for label in running.values() if label in spans]
        left = time_left(finished, waiting, [(kind_of(label), elapsed) for label, elapsed in active],
                         workers)
        done = len(results) + len(errors)
        return done, done + len(running) + len(waiting), active, left

    with (ThreadPoolExecutor(max_workers=workers, thread_name_prefix="worker") as pool,
          tqdm(total=len(queue), desc=description, unit="deck", disable=None) as bar):
        running = {}
        try:
            while queue or running:
                while queue and len(running) < workers:
                    label, task = queue.pop(0)
                    running[pool.submit(timed, task, label, spans)] = label
                done, _ = wait(running, timeout=POLL_SECONDS, return_when=FIRST_COMPLETED)
                now = time.monotonic()
                for future in done:
                    label = running.pop(future)
                    try:
                        results[label] = future.result()
                    except (SimulationError, ProjectError, fit.FitError) as error:
                        errors[label] = str(error)
                        if failed is not None:
                            failed(label, errors[label])
                    begun, ended = spans[label]
                    finished.setdefault(kind_of(label), []).append(ended - begun)
                    if label in results and follow is not None:
                        queue += follow(label, results[label]).items()
                        if rank is not None:
                            queue.sort(key=lambda entry: rank(entry[0]))
                    count, total, _, left = status(now)
                    bar.total = total
                    bar.update()
                    if lines:
                        print(progress_line(description, count, total, label, label in errors,
                                            ended - started, ended - begun, left), flush=True)
                        printed = now
                if lines and running and now - printed >= QUIET_SECONDS:
                    count, total, active, left = status(now)
                    if active:
                        print(quiet_line(description, count, total, active, now - started, left), flush=True)
                        printed = now
        except KeyboardInterrupt:
            # drop the queue before stopping ngspice, so no freed worker takes a queued task
            cancelled = len(queue) + sum(future.cancel() for future in running)
            queue.clear()
            stopped = stop_runs()
            pool.shutdown(wait=True)
            allow_runs()
            raise Interrupted(f"interrupted: {cancelled} decks cancelled, {stopped} ngspice runs stopped; "
                              f"finished runs stay in build/cache") from None
    return results, errors


# -----------------------------------------------------------------------------
# Result assembly
# -----------------------------------------------------------------------------

def deck_keys(runs, parts):
    """Short cache keys of the metastability decks by name, whatever order the decks finished in."""
    keys = {f"{name}_{edge}": run.key[:12] for name, edges in runs.items() for edge, run in edges.items()}
    keys.update({f"{key[0]}_{key[1]}": part[-1][:12] for key, part in parts.items()
                 if key[0] in ("searches", "repeats", "hold")})
    return dict(sorted(keys.items()))


def metastability_result(work):
    """Baseline fit with its checks, the rerun's own checks and the convergence checks."""
    runs = {numerics: {edge: work.parts[("meta", edge, numerics)] for edge in analysis.EDGES}
            for numerics in ("baseline", "convergence")}
    process, vdd = work.corner["process"], work.corner["vdd"]
    kind = work.cell.kind
    base = analysis.analyse(work.probe, runs["baseline"], process, vdd, kind=kind)
    _, ranges = analysis.rerun_plan(base, runs["baseline"])
    rerun = analysis.analyse(work.probe, runs["convergence"], process, vdd, ranges, kind=kind)
    checks = [check.as_dict() for check in fit.check_convergence(base, rerun)]
    for check in rerun["checks"]:
        checks.append(dict(check, name=f"rerun_{check['name']}"))
    named = {check["name"]: check for check in checks}
    base["window"], window_checks = analysis.window_result(
        base, work.plan,
        {edge: work.parts[("searches", edge)][1] for edge in analysis.EDGES if ("searches", edge) in work.parts},
        {edge: work.parts[("hold", edge)][:2] if ("hold", edge) in work.parts else None
         for edge in analysis.EDGES},
        {edge: work.parts[("repeats", edge)][1] for edge in analysis.EDGES if ("repeats", edge) in work.parts})
    checks += [check.as_dict() for check in window_checks]
    base["checks"] += checks
    base["passed"] = base["passed"] and all(check["passed"] for check in checks)
    base["convergence"] = {
        "tau": rerun["tau"], "t0": rerun["t0"], "nominal": rerun["nominal"],
        "tau_change_pct": named["convergence_tau"]["value"],
        "line_change": named["convergence_line"]["value"],
        "window_change": named["convergence_t0"]["value"],
        "t0_change_pct": abs(rerun["t0"] - base["t0"]) / base["t0"] * 100,
        "rerun_passed": rerun["passed"],
        "passed": all(check["passed"] for check in checks),
        "curves": rerun["curves"],
    }
    base["settings"] = {name: edges["rise"].settings for name, edges in runs.items()}
    conditions = probe.reference(work.cell, work.header)
    base["reference"] = {"slew": conditions.slew_index * work.header.time_scale,
                         "load": conditions.load_index * work.header.capacitance_scale,
                         "level": metastability.reference_levels(work.cell, work.header)}
    base["keys"] = deck_keys(runs, work.parts)
    base["runs"] = {name: {edge: {"bracket": run.bracket, "steps": run.steps,
                                  "balance": run.balance, "nominal": run.nominal,
                                  "settings": run.settings,
                                  "samples": [sample.__dict__ for sample in run.samples]}
                           for edge, run in edges.items()}
                    for name, edges in runs.items()}
    return base


def metastability_part(work, missed=None):
    """The metastability group of a result: None for tables only, the failed record after a miss.

    missed is the stage and message of a miss in the decks or the baseline
    fit; a miss in the analysis itself is recorded the same way.
    """
    if work.cell.tables_only:
        return None
    if missed is None:
        try:
            return metastability_result(work)
        except (fit.FitError, SimulationError) as error:
            missed = f"analysis: {error}"
    return {"passed": False, "failed": missed}


def assemble(work, missed=None):
    cell = work.cell
    capacitances = work.parts[("capacitance",)]
    pins = {}
    for name, pin in cell.kit.pins.items():
        entry = {"direction": pin["direction"]}
        if pin["direction"] == "input":
            entry["clock"] = pin["clock"]
            entry.update(capacitances[name])
        else:
            entry["function"] = pin["function"]
        pins[name] = entry
    arcs = [work.parts[("nldm",)]]
    arcs += [work.parts[key] for key in sorted(work.parts) if key[0] == "data_to_q"]
    for pin in cell.roles["data"]:
        arcs += [work.parts[("constraint", pin, kind)] for kind in constraints.KINDS]
    return {
        "cell": cell.name,
        "library": cell.library,
        "corner": {"name": work.corner["corner"], "process": work.corner["process"],
                   "vdd": work.corner["vdd"], "temp": work.corner["temp"]},
        "header": work.header.record(),
        "area": kit.area(cell.library, cell.name),
        "pins": pins,
        "roles": {"kind": cell.kind, "clock": cell.clock, "output": cell.output,
                  "data": list(cell.roles["data"]), "edge": cell.edge},
        "pg_pins": cell.kit.pg_pins,
        "state": cell.kit.state,
        "arcs": arcs,
        "tables_only": cell.tables_only,
        "metastability": metastability_part(work, missed),
        "probe": {"rise": work.probe.rise, "fall": work.probe.fall,
                  "balance": list(work.probe.balance), "balance_q": work.probe.balance_q},
    }


def save(result):
    """Write a result through a temporary file, so an old result is replaced only by a whole new one."""
    path = result_path(result["library"], result["corner"]["name"], result["cell"])
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".json.tmp")
    temporary.write_text(json.dumps(result, indent=1, default=float) + "\n")
    temporary.replace(path)
    return path


def withdraw(item):
    """Remove the result and library that a failed cell leaves behind, so neither looks current."""
    corner = item.corner["corner"]
    removed = []
    for path in (result_path(item.cell.library, corner, item.cell.name),
                 liberty_path(item.cell.library, corner), window_table_path(item.cell.library, corner)):
        if path.is_file():
            path.unlink()
            removed.append(str(path.relative_to(build().parent)))
    return removed


# -----------------------------------------------------------------------------
# Entry
# -----------------------------------------------------------------------------

def characterise(cells, corners, workers):
    """Characterise every cell at every corner; return the failures by cell and corner.

    The worker count, ngspice and the netlists are checked before any deck
    runs (the command line checks the names), and no earlier result is
    touched until a cell has a new one or has failed. A cell that fails in
    its metastability part alone keeps a result with its timing tables and
    a failed metastability record, and is returned among the failures.
    """
    if not isinstance(workers, int) or workers < 1:
        raise ProjectError(f"--jobs must be a whole number of at least 1, not {workers!r}")
    version()
    items = [Work(cell, corner) for cell in cells for corner in corners]

    _, errors = run_pool({item.label: item.run_probe for item in items}, workers, "probe")
    failures = dict(errors)
    running = [item for item in items if item.label not in errors]

    # each cell's reruns follow its two baselines, and its repeats its two reruns
    by_label = {item.label: item for item in running}
    found = {}
    missed = {}

    def stopped(label):
        return label in failures or label in missed

    def failed(label, message):
        record = missed if label[1] in METASTABILITY_KINDS else failures
        record.setdefault(label[0], f"{' '.join(label[1:])}: {message}")

    def follow(label, result):
        found[label] = result
        item, kind, stage = by_label[label[0]], label[1], label[-1]
        if kind != "meta" or stopped(item.label):
            return {}
        done = {edge: found.get((item.label, "meta", edge, stage)) for edge in analysis.EDGES}
        if any(run is None for run in done.values()):
            return {}
        if stage == "baseline":
            try:
                jobs = item.reruns(done)
            except fit.FitError as error:
                missed[item.label] = f"baseline fit: {error}"
                return {}
        else:
            jobs = item.repeats(done)
        return {(item.label,) + key: task for key, task in jobs.items()}

    def later():
        """Kinds of the decks that each cell has still to queue: reruns and repeats."""
        kinds = []
        for item in running:
            if stopped(item.label) or item.cell.tables_only:
                continue
            stages = [stage for stage in ("baseline", "convergence")
                      if all((item.label, "meta", edge, stage) in found for edge in analysis.EDGES)]
            if not stages:
                kinds += ["meta"] * 2 + ["searches"] * 2 + (["hold"] * 2 if item.cell.kind == "flip-flop" else [])
            if len(stages) < 2:
                kinds += ["repeats"] * 2
        return kinds

    tasks = {(item.label,) + key: task for item in running for key, task in item.jobs().items()}
    results, _ = run_pool(longest_first(tasks), workers, "decks", follow,
                          lambda label: LENGTH_RANK[label[1]], later, failed)

    for item in running:
        if item.label in failures:
            continue
        item.parts = {tuple(key): value for (label, *key), value in results.items()
                      if label == item.label}
        try:
            result = assemble(item, missed.get(item.label))
            save(result)
        except (fit.FitError, SimulationError, ProjectError) as error:
            failures[item.label] = f"analysis: {error}"
            continue
        if result["metastability"] is not None and "failed" in result["metastability"]:
            missed[item.label] = result["metastability"]["failed"]

    for item in items:
        if item.label in failures:
            removed = withdraw(item)
            if removed:
                failures[item.label] += f" (removed {', '.join(removed)})"
        elif item.label in missed:
            failures[item.label] = f"metastability {missed[item.label]} (timing tables kept)"
    return failures
