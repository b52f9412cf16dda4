# =============================================================================
# test_ngspice.py
# Record protocol, cache entries and missing inputs
# =============================================================================

import hashlib
import os
from pathlib import Path

import pytest

from stasync.characterise import decks, ngspice
from stasync.project import ProjectError

GOOD = """Circuit: * a deck
STASYNC record point
row = 1.000000000000000e+00
delay_rise = 3.124400000000001e-10
STASYNC end
STASYNC done
"""


# -----------------------------------------------------------------------------
# Protocol
# -----------------------------------------------------------------------------

def test_records_parse():
    records = ngspice.parse(GOOD)
    assert records == [("point", {"row": 1.0, "delay_rise": 3.124400000000001e-10})]


def test_garbled_value_line_fails():
    with pytest.raises(ngspice.SimulationError, match="unparsed line"):
        ngspice.parse(GOOD.replace("row = 1.000000000000000e+00", "row = 1.0e+0x"))


def test_missing_end_fails():
    with pytest.raises(ngspice.SimulationError, match="no end line"):
        ngspice.parse(GOOD.replace("STASYNC end\nSTASYNC done\n", ""))


def test_missing_done_fails():
    with pytest.raises(ngspice.SimulationError, match="done line"):
        ngspice.parse(GOOD.replace("STASYNC done\n", ""))


def test_ngspice_error_line_fails():
    with pytest.raises(ngspice.SimulationError, match="measure"):
        ngspice.parse("Error: measure  tq  when(WHEN) : out of interval\n" + GOOD)


# Lines as ngspice 45 prints them, each with the FATAL pattern that must
# catch it. Several also start with "Error", so the test names the pattern
# too: dropping one that "Error" shadows must still fail here.
FATAL_LINES = [
    pytest.param(r"^\s*error\b",
                 "Error on line 31 or its substitute:", id="error"),
    pytest.param("warning from checkvalid",
                 "Warning from checkvalid: vector tqm is not available or has zero length.", id="checkvalid"),
    pytest.param("could not find a valid modelname",
                 "could not find a valid modelname", id="modelname"),
    pytest.param("timestep too small",
                 "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with x1.a_466_413",
                 id="timestep"),
    pytest.param("singular matrix",
                 "Warning: singular matrix:  check node x1.a_634_159", id="singular"),
    pytest.param(r"simulation\(s\) aborted",
                 "tran simulation(s) aborted", id="aborted"),
    pytest.param("no such vector",
                 "Error: measure  tqm  when(WHEN) : no such vector as 'v(q)'", id="vector"),
    pytest.param("unknown subckt",
                 "Error: unknown subckt: x1 clk d vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_1", id="subckt"),
    pytest.param("can't find (?:model|init file|the initialization file|file)",
                 "warning, can't find model 'sky130_fd_pr__nfet_01v8' from line", id="model"),
    pytest.param("can't find (?:model|init file|the initialization file|file)",
                 "Warning: can't find the initialization file spinit.", id="spinit"),
    pytest.param("non-increasing PWL time points",
                 "Warning : voltage source vdata has non-increasing PWL time points.", id="pwl"),
]


@pytest.mark.parametrize("pattern, line", FATAL_LINES)
def test_fatal_ngspice_line_fails(pattern, line):
    assert pattern in [fatal.pattern for fatal in ngspice.FATAL if fatal.search(line)]
    with pytest.raises(ngspice.SimulationError, match="ngspice reported at line 1"):
        ngspice.parse(line + "\n" + GOOD)


def test_every_fatal_pattern_has_a_line():
    listed = sorted({case.values[0] for case in FATAL_LINES})
    assert sorted(fatal.pattern for fatal in ngspice.FATAL) == listed


def test_harmless_ngspice_line_passes():
    text = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n" + GOOD
    assert ngspice.parse(text) == ngspice.parse(GOOD)


def test_failure_record_fails():
    text = "STASYNC record failure\ntarget = 2.5e-09\nSTASYNC end\n"
    with pytest.raises(ngspice.SimulationError, match="failed step"):
        ngspice.parse(text)


def test_unknown_protocol_line_fails():
    with pytest.raises(ngspice.SimulationError, match="protocol"):
        ngspice.parse("STASYNC recrod point\n" + GOOD)


# -----------------------------------------------------------------------------
# Cache
# -----------------------------------------------------------------------------

@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "stasync").mkdir()
    (tmp_path / "pyproject.toml").write_text("")
    (tmp_path / "deck.inc").write_text("* included\n")
    monkeypatch.chdir(tmp_path)
    return tmp_path


DECK = '* cache test\n.include "$ROOT/deck.inc"\n'


# A real entry: the capacitance deck of hd dfxtp_1 at tt_025C_1v80, key
# b52699173a61..., with its digest line added when it was copied.
CACHE = Path(__file__).parent / "cases" / "cache"
REAL  = CACHE / "b52699173a61f9ad27be7d6363c22e73c512e7685413979d24cd9d6e6ab55709.out"

FAKE = """#!/bin/sh
echo "$3" >> "$FAKE_NGSPICE_CALLS"
cat "$FAKE_NGSPICE_OUTPUT"
"""


@pytest.fixture
def fake(project, monkeypatch):
    """An ngspice on PATH that prints the real entry's output and counts its runs."""
    folder = project / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text(FAKE)
    (folder / "ngspice").chmod(0o755)
    output = project / "output.txt"
    output.write_bytes(REAL.read_bytes().split(b"\n", 1)[1])
    calls = project / "calls.txt"
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_NGSPICE_OUTPUT", str(output))
    monkeypatch.setenv("FAKE_NGSPICE_CALLS", str(calls))
    monkeypatch.setattr(ngspice, "version", lambda: "ngspice-test")
    return calls


def place(project, text):
    key = ngspice.key(DECK)
    entry = project / "build" / "cache" / key[:2] / f"{key}.out"
    entry.parent.mkdir(parents=True, exist_ok=True)
    entry.write_bytes(text)
    return entry


def test_real_entry_is_read_without_ngspice(project, fake):
    place(project, REAL.read_bytes())
    run = ngspice.simulate(DECK, "test")
    assert run.cached and run.one("CLK")["rise_charge"] == 3.667882e-15
    assert not fake.exists()


def changed_digit(data):
    changed = data.replace(b"rise_charge = 3.667882", b"rise_charge = 3.687882")
    assert changed != data
    return changed


def digest_line(body):
    return f"* stasync cache sha256 {hashlib.sha256(body).hexdigest()}\n".encode()


@pytest.mark.parametrize("spoil, reason", [
    pytest.param(changed_digit, "digest does not match", id="digit"),
    pytest.param(lambda data: data[:len(data) // 2], "digest does not match", id="truncated"),
    pytest.param(lambda data: data.split(b"\n", 1)[1], "no digest line", id="no-digest"),
    pytest.param(lambda data: digest_line(b"STASYNC record point\nrow = garbage\n")
                 + b"STASYNC record point\nrow = garbage\n", "does not parse", id="garbled"),
])
def test_corrupt_entry_is_set_aside_and_run_again(project, fake, capsys, spoil, reason):
    spoilt = spoil(REAL.read_bytes())
    entry = place(project, spoilt)
    run = ngspice.simulate(DECK, "test")
    assert not run.cached and run.one("CLK")["rise_charge"] == 3.667882e-15
    assert fake.read_text() == "test.sp\n"

    aside = project / "build" / "cache" / "corrupt" / entry.name
    assert aside.read_bytes() == spoilt
    assert entry.read_bytes() == REAL.read_bytes()
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and reason in error
    assert f"build/cache/{entry.parent.name}/{entry.name}" in error and "running the deck again" in error


def test_second_corrupt_entry_is_numbered(project, fake):
    entry = place(project, changed_digit(REAL.read_bytes()))
    earlier = project / "build" / "cache" / "corrupt" / entry.name
    earlier.parent.mkdir(parents=True)
    earlier.write_text("earlier\n")
    ngspice.simulate(DECK, "test")
    assert earlier.read_text() == "earlier\n"
    assert (earlier.parent / f"{entry.stem}.1.out").read_bytes() == changed_digit(REAL.read_bytes())


def test_new_entry_carries_its_digest(project, fake):
    ngspice.simulate(DECK, "test")
    key = ngspice.key(DECK)
    entry = project / "build" / "cache" / key[:2] / f"{key}.out"
    assert entry.read_bytes() == REAL.read_bytes()
    assert not list(entry.parent.glob("*.tmp"))


def test_key_follows_included_file_and_not_the_folder(project, tmp_path_factory):
    first = ngspice.key(DECK)
    (project / "deck.inc").write_text("* changed\n")
    assert ngspice.key(DECK) != first
    (project / "deck.inc").write_text("* included\n")
    copy = tmp_path_factory.mktemp("copy")
    (copy / "stasync").mkdir()
    (copy / "pyproject.toml").write_text("")
    (copy / "deck.inc").write_text("* included\n")
    os.chdir(copy)
    assert ngspice.key(DECK) == first


def test_missing_include_fails(project):
    with pytest.raises(ngspice.SimulationError, match="missing"):
        ngspice.key('* x\n.include "$ROOT/absent.inc"\n')


# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------

def test_missing_netlist_fails(project):
    with pytest.raises(ProjectError, match="signoff extract"):
        decks.load_cell("sky130_fd_sc_hd__dfxtp_1")


@pytest.mark.parametrize("text, message", [
    (".subckt sky130_fd_sc_hd__dfxtp_1 CLK D SCAN VGND VNB VPB VPWR Q\n.ends\n", "no role: SCAN"),
    (".subckt sky130_fd_sc_hd__dfxtp_1 CLK VGND VNB VPB VPWR Q\n.ends\n", "lacks pins D"),
    ("* garbled\n", "no subcircuit"),
])
def test_garbled_netlist_fails(project, text, message):
    netlist = project / "build" / "extracted" / "sky130_fd_sc_hd__dfxtp_1.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text(text)
    with pytest.raises(ProjectError, match=message):
        decks.load_cell("sky130_fd_sc_hd__dfxtp_1")
