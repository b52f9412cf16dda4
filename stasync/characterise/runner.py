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
# decks take their timing from them. The convergence reruns, window searches
# and hold runs come last, because they start about the baseline balance
# points and take their goals from the baseline fit; within a phase any order.

# Longest kinds first within a phase, so that its last decks do not leave
# all but one core idle: on two cores the CI sample's decks phase once ended
# on one 287 s constraint deck while the other core had nothing left.
LENGTH_RANK = {"meta": 0, "searches": 1, "constraint": 1, "nldm": 2, "data_to_q": 2,
               "hold": 3, "repeats": 3, "capacitance": 4}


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
            work[("constraint", pin)] = (
                lambda pin=pin: constraints.characterise(cell, corner, header, found, pin, RELTOL))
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
            for label, numerics in (("searches", metastability.BASELINE),
                                    ("repeats", metastability.CONVERGENCE)):
                if self.plan[label][edge]:
                    work[(label, edge)] = (
                        lambda run=run, edge=edge, label=label, numerics=numerics: window.run_window(
                            cell, corner, header, found, edge, numerics, run.balance, run.nominal,
                            self.plan[label][edge], label, self.plan["lag"]))
        return work


# -----------------------------------------------------------------------------
# Pool
# -----------------------------------------------------------------------------
# The main thread waits in short polls, so that an interrupt is taken at once
# and not when the phase ends. Off a terminal, each finished task prints one
# line instead of the progress bar.

POLL_SECONDS = 0.2


def timed(task, label, spans):
    """Run one task and keep its start and end times by label."""
    begun = time.monotonic()
    try:
        return task()
    finally:
        spans[label] = (begun, time.monotonic())


def progress_line(description, count, total, label, failed, phase, task):
    name = " ".join(label) if isinstance(label, tuple) else label
    status = "FAILED" if failed else "ok"
    return f"{description} {count}/{total} {name}: {status} in {task:.1f} s, {phase:.1f} s into {description}"


def run_pool(tasks, workers, description):
    """Run labelled callables on a pool; return results and errors by label."""
    results, errors, spans = {}, {}, {}
    started = time.monotonic()
    lines = not sys.stdout.isatty()
    with (ThreadPoolExecutor(max_workers=workers, thread_name_prefix="worker") as pool,
          tqdm(total=len(tasks), desc=description, unit="deck", disable=None) as bar):
        futures = {}
        try:
            for label, task in tasks.items():
                futures[pool.submit(timed, task, label, spans)] = label
            pending = set(futures)
            while pending:
                finished, pending = wait(pending, timeout=POLL_SECONDS, return_when=FIRST_COMPLETED)
                for future in finished:
                    label = futures[future]
                    try:
                        results[label] = future.result()
                    except (SimulationError, ProjectError, fit.FitError) as error:
                        errors[label] = str(error)
                    bar.update()
                    if lines:
                        begun, ended = spans[label]
                        print(progress_line(description, len(results) + len(errors), len(futures), label,
                                            label in errors, ended - started, ended - begun), flush=True)
        except KeyboardInterrupt:
            # cancel the queue before stopping ngspice, so no freed worker takes a queued task
            pool.shutdown(wait=False, cancel_futures=True)
            stopped = stop_runs()
            pool.shutdown(wait=True)
            allow_runs()
            cancelled = sum(future.cancelled() for future in futures) + len(tasks) - len(futures)
            raise Interrupted(f"interrupted: {cancelled} decks cancelled, {stopped} ngspice runs stopped; "
                              f"finished runs stay in build/cache") from None
    return results, errors


# -----------------------------------------------------------------------------
# Result assembly
# -----------------------------------------------------------------------------

def metastability_result(work):
    """Baseline fit with its checks, the rerun's own checks and the convergence checks."""
    runs = {numerics: {edge: work.parts[("meta", edge, numerics)] for edge in analysis.EDGES}
            for numerics in ("baseline", "convergence")}
    process, vdd = work.corner["process"], work.corner["vdd"]
    kind = work.cell.kind
    base = analysis.analyse(work.probe, runs["baseline"], process, vdd, kind=kind)
    _, ranges = analysis.rerun_plan(base, runs["baseline"])
    rerun = analysis.analyse(work.probe, runs["convergence"], process, vdd, ranges, kind=kind,
                             lag=base["output_lag"])
    checks = [check.as_dict() for check in fit.check_convergence(base, rerun)]
    if kind == "latch":
        checks.append(analysis.check_lag(runs["baseline"], runs["convergence"]).as_dict())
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
        "output_lag": rerun["output_lag"],
        "tau_change_pct": named["convergence_tau"]["value"],
        "line_change": named["convergence_line"]["value"],
        "window_change": named["convergence_t0"]["value"],
        "t0_change_pct": abs(rerun["t0"] - base["t0"]) / base["t0"] * 100,
        "rerun_passed": rerun["passed"],
        "passed": all(check["passed"] for check in checks),
        "curves": rerun["curves"],
    }
    base["settings"] = {name: edges["rise"].settings for name, edges in runs.items()}
    base["keys"] = {f"{name}_{edge}": run.key[:12] for name, edges in runs.items()
                    for edge, run in edges.items()}
    base["keys"].update({f"{key[0]}_{key[1]}": part[-1][:12] for key, part in work.parts.items()
                         if key[0] in ("searches", "repeats", "hold")})
    base["runs"] = {name: {edge: {"bracket": run.bracket, "steps": run.steps,
                                  "balance": run.balance, "nominal": run.nominal,
                                  "settings": run.settings,
                                  "samples": [sample.__dict__ for sample in run.samples]}
                           for edge, run in edges.items()}
                    for name, edges in runs.items()}
    return base


def assemble(work):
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
        arcs += work.parts[("constraint", pin)]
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
        "metastability": None if cell.tables_only else metastability_result(work),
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
    touched until a cell has a new one or has failed.
    """
    if not isinstance(workers, int) or workers < 1:
        raise ProjectError(f"--jobs must be a whole number of at least 1, not {workers!r}")
    version()
    items = [Work(cell, corner) for cell in cells for corner in corners]

    _, errors = run_pool({item.label: item.run_probe for item in items}, workers, "probe")
    failures = dict(errors)
    running = [item for item in items if item.label not in errors]

    results = {}
    for phase in ("decks", "reruns"):
        tasks = {}
        for item in running:
            if item.label in failures:
                continue
            if phase == "decks":
                jobs = item.jobs()
            elif item.cell.tables_only:
                continue
            else:
                try:
                    jobs = item.reruns({edge: results[(item.label, "meta", edge, "baseline")]
                                        for edge in analysis.EDGES})
                except fit.FitError as error:
                    failures[item.label] = f"baseline fit: {error}"
                    continue
            for key, task in jobs.items():
                tasks[(item.label,) + key] = task
        found, errors = run_pool(longest_first(tasks), workers, phase)
        results.update(found)
        for (label, *key), message in errors.items():
            failures.setdefault(label, f"{' '.join(key)}: {message}")

    for item in running:
        if item.label in failures:
            continue
        item.parts = {tuple(key): value for (label, *key), value in results.items()
                      if label == item.label}
        try:
            save(assemble(item))
        except (fit.FitError, SimulationError, ProjectError) as error:
            failures[item.label] = f"analysis: {error}"

    for item in items:
        if item.label in failures:
            removed = withdraw(item)
            if removed:
                failures[item.label] += f" (removed {', '.join(removed)})"
    return failures
