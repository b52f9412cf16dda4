# stasync

stasync characterises the metastability of sky130_fd_sc_hd and
sky130_fd_sc_hdll flip-flops and of the hd latch dlxtp_1 with ngspice. It
fits the resolution time constant tau and the window T0 of each cell, and
writes Liberty with NLDM clock-to-Q, setup and hold tables (for the latch,
GATE to Q, D to Q, setup_falling and hold_falling) and the window model as
user attributes (`sync_tau`, `sync_t0`, `sync_t_min`, and `sync_t_flip` with
`sync_t0_flip` where the slave flips Q by itself, in the library's time
unit). A latch's `sync_t0` is referred to its D-to-Q delay with GATE held
high. Beside each
Liberty it writes the window table that the lifetime stage reads. Later
releases add Verilog, SDF and the design lifetime stage; what is not built
yet stands in `signoff/pending`.

## 1. Set-up

The machine must provide ngspice, OpenSTA (`sta`), Yosys, Magic, Netgen, the
sky130 kits under `$PDK_ROOT`, and `signoff`. stasync itself needs Python 3.11
and the packages in `pyproject.toml` (numpy, lmfit, liberty-parser, jinja2,
tqdm; pytest for the tests).

    python3 -m venv ~/.local/stasync-venv && . ~/.local/stasync-venv/bin/activate
    pip install -e ".[test]"

Every new shell needs the venv activated again
(`. ~/.local/stasync-venv/bin/activate`) before the commands below.

Two commands cover normal use. The first runs the main job on the built-in
sample (hd dfxtp_1, hd dlxtp_1 and hdll dfrtp_1 at tt_025C_1v80): extraction, the whole
characterisation, the Liberty files and window tables in `build/lib` and the
sample's report in `build/reports/metastability.md`. The second runs what CI
runs: the unit tests, the sample afresh, the tests on the built models and
`signoff run` on all four configurations.

    make sample
    make test

From an empty cache, `make test` took 97 minutes in the clean-clone CI run
of commit 995f658 on the development host, with an empty HOME, pinned to two
cores while the other six ran other jobs for its first 40 minutes, and ended
green with SIGNOFF PASS on all four configurations. Its steps took the
minutes below.

| Step | Minutes |
|---|---|
| packages and extraction | 0.8 |
| unit tests | 0.5 |
| characterisation: probes | 0.3 |
| characterisation: decks | 74.6 |
| Liberty, window tables and report | 0.1 |
| tests on the built models | 20.3 |
| `signoff run` on the four configurations | 0.9 |

That is over the 60 minutes that CI allows on this host. The CI host ran
commit 61ddd7a, of the method before this step, in 2613 s, 3.05 times as
fast as the earlier development host ran the same method's commit 798dfd6.
This host ran hd dfxtp_1's constraint jobs of that method 1.36 times as
fast as the earlier host, so the CI host is about 2.2 times as fast as this
one, which puts this run near 43 minutes there, not measured. The sample's
setup and hold decks took 5745 of the decks' core-seconds, 1.18 to 1.33
times as long as the decks that they replace side by side on this host
(datasheet section 3.2.1). Decks that cost less stand in `signoff/pending`.

`.ci/run` installs the packages and calls `make test`.

A third command, outside CI, characterises every cell of `stasync/cells.toml`,
writes the committed libraries and window tables in `models/`, signs them off
and writes `reports/metastability.md` and `reports/pairs.md` for them all.
Run it after any change to the method, and commit what it writes.

    make library

## 2. Sign-off

`signoff` is a tool that this project needs. It is installed and tested on
the machine, and the project only configures it. `signoff/stasync_hd.toml`
and `signoff/stasync_hdll.toml` judge the sample libraries that CI has just
built, compare them with the committed samples in `models/sample` and plant
the faults. `signoff/stasync_hd_cells.toml` and
`signoff/stasync_hdll_cells.toml` judge the committed libraries of every
cell in `models/`, which CI reads and simulates but does not characterise
again. A library is signed off only when the last line of `signoff run` is
`SIGNOFF PASS`. `SIGNOFF OPEN` means that every
failure stands in `signoff/pending`, which CI prints on every run.

## 3. Commands

| Command | Result |
|---|---|
| `stasync characterise [--cell C or --all] [--corner K] [--jobs N]` | `build/results/LIB/CORNER/baseline/CELL.json` |
| `stasync liberty [--cell C or --all] [--corner K] [--output D]` | `LIB__CORNER_stasync.lib` and `LIB__CORNER_stasync_window.toml` in `build/lib` or D; lists cells left out |
| `stasync report [--cell C or --all] [--output F]` | the metastability report |
| `stasync pairs [--output F]` | `reports/pairs.md`, the requested cells present in both kits and the tau and T0 of each pair |

Without `--cell` or `--all`, a command takes the CI sample. A new flip-flop
or latch needs one entry in `stasync/cells.toml` (its kind and capture edge,
its data pins with the pins held static while each is driven, and the nodes
of its master latch, or of a latch's own loop, in the extraction; and
`tables_only = true` where its metastability is not characterised) and its name in the cell list of its library's
`signoff/*_cells.toml`, which `tests/test_models.py` compares with the
table.

Every ngspice run is cached in `build/cache` by the SHA-256 of its deck, the
files it includes and the ngspice version, so a repeated command only fits
and writes again. Each entry carries a digest of its own content. An entry
whose digest does not match is moved to `build/cache/corrupt`, a line says
so, and the deck runs again.

`characterise` checks its arguments, ngspice and the netlists before any
deck runs, and replaces a result only with a whole new one. A cell whose
table decks or probe fail loses its earlier result and its library in
`build/lib`, so that neither looks current. A cell whose metastability part
fails (its baseline fit, a metastability, search, hold or repeat deck, or
their analysis) keeps its timing tables: its result records the failure,
`liberty` leaves out its metastability attributes, and `characterise`
still prints it as FAILED and exits with status 1.

All decks after the probes share one pool: a cell's convergence reruns,
window searches and hold runs join it when its two baselines end, and its
repeated table searches when its two reruns end. An interrupt (Ctrl-C)
cancels the queued decks, stops the running ngspice processes and exits
with status 130, and a second one is ignored; finished runs stay in the
cache. Where the output is not a terminal, one line is printed for every
finished deck, and one a minute while none finishes, each with the count
over every deck queued or still to follow and an estimate of the time left.

`liberty` prints one `LEFT OUT metastability attributes of CELL CORNER` line
for each cell whose metastability checks missed. Such a cell keeps its timing
tables in the written library but not its metastability attributes or its
entry in the window table, and stands in `signoff/pending` with its measured
figure.

## 4. Layout

| Path | Contents |
|---|---|
| `stasync/characterise` | deck rendering, ngspice runner and cache, probe, metastability, NLDM, constraints, fit |
| `stasync/models` | Liberty writer and report |
| `decks/` | SPICE deck templates (Jinja) |
| `signoff/` | signoff configurations and the pending list |
| `models/` | committed Liberty and window tables of every cell, signed off in CI |
| `models/sample` | committed sample Liberty and window tables, rebuilt and compared in CI |
| `tests/` | unit tests, tests on built models, own inputs in `cases/`, fault patches in `faults/` |
| `doc/` | datasheet and design review |
| `reports/` | short committed reports |

## 5. Packages

Every package named in the requirements is served by PyPI, so none is
replaced.
