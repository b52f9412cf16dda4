# =============================================================================
# test_window_table.py
# Window table: selection, units, reading back, window
# =============================================================================

import math
import sys
import tomllib

import pytest

from stasync import kit
from stasync.models.window_table import (ln_window_at, read_window_table, window_at,
                                         write_window_table)
from test_liberty import CASES, flip_on_both_edges, kit_header, result

TAU = 7.17e-11
T0  = 5.36e-12


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

@pytest.fixture
def hd():
    return kit_header("sky130_fd_sc_hd")


@pytest.fixture
def picoseconds():
    return kit.read_header((CASES / "header_1ps.lib").read_text())


def other_cell(header=None):
    """A second cell without a flip, its numbers unlike the first's."""
    made = result("sky130_fd_sc_hd__dfrtp_1", reset=True, header=header)
    made["metastability"].update(tau=6.48e-11, t0=4.27e-12)
    made["metastability"]["window"].update(
        t_min=1.97e-10, t_deep=1.56e-9, hold=1e-8, segments=[[0.0, 4.27e-12]],
        table=[[1.62e-11, 5.3e-12], [3.24e-11, 3.9e-12], [6.48e-11, 2.2e-12], [1.97e-10, 2.3e-13]],
        flip_span=None, bands={"5e-09": [5.61e-2, 17.83], "1e-08": [2.47e-3, 404.9]})
    return made


def fast_cell():
    """A cell of tau 10 ps, whose window underflows long before the hold."""
    made = result("sky130_fd_sc_hd__dfxtp_4")
    made["metastability"].update(tau=1e-11, t0=3e-12)
    made["metastability"]["window"].update(
        t_min=4e-11, t_deep=2.4e-10, hold=1e-8, segments=[[0.0, 3e-12]],
        table=[[2.5e-12, 2.4e-12], [5e-12, 1.9e-12], [1e-11, 1.1e-12], [2e-11, 4e-13],
               [4e-11, 5.5e-14]],
        flip_span=None, bands={"5e-09": [1e-3, 1e3], "1e-08": [1e-6, 1e6]})
    return made


def written(results, header, path):
    write_window_table(results, header, path)
    return read_window_table(path)


@pytest.fixture
def entry(hd, tmp_path):
    return written([result()], hd, tmp_path / "window.toml")["sky130_fd_sc_hd__dfxtp_1"]


@pytest.fixture
def fast_entry(hd, tmp_path):
    return written([fast_cell()], hd, tmp_path / "window.toml")["sky130_fd_sc_hd__dfxtp_4"]


def assert_entry(found, made):
    meta = made["metastability"]
    window = meta["window"]
    assert sorted(found) == ["band_at_hold", "flip_span", "hold", "reference_delay", "reference_level",
                             "reference_load", "reference_slew", "segments", "t0", "t_deep",
                             "t_min", "table", "tau"]
    for key in ("tau", "t0"):
        assert found[key] == pytest.approx(meta[key], rel=1e-12, abs=0)
    for edge in ("rise", "fall"):
        assert found["reference_delay"][edge] == pytest.approx(meta["nominal"][edge], rel=1e-12, abs=0)
        assert found["reference_level"][edge] == meta["reference"]["level"][edge]
    for key in ("slew", "load"):
        assert found[f"reference_{key}"] == pytest.approx(meta["reference"][key], rel=1e-12, abs=0)
    for key in ("t_min", "t_deep", "hold"):
        assert found[key] == pytest.approx(window[key], rel=1e-12, abs=0)
    if window["flip_span"] is None:
        assert found["flip_span"] is None
    else:
        assert list(found["flip_span"]) == pytest.approx(window["flip_span"], rel=1e-12, abs=0)
    assert list(found["band_at_hold"]) == window["bands"]["1e-08"]
    for key in ("segments", "table"):
        assert len(found[key]) == len(window[key])
        for row, expected in zip(found[key], window[key]):
            assert list(row) == pytest.approx(expected, rel=1e-12, abs=0)


# -----------------------------------------------------------------------------
# Selection and units
# -----------------------------------------------------------------------------

def test_round_trip_in_nanoseconds(hd, tmp_path):
    made = [result(), other_cell()]
    found = written(made, hd, tmp_path / "window.toml")
    assert sorted(found) == ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfxtp_1"]
    for cell in made:
        assert_entry(found[cell["cell"]], cell)


def test_round_trip_in_picoseconds(picoseconds, tmp_path):
    made = [result(header=picoseconds), other_cell(picoseconds)]
    found = written(made, picoseconds, tmp_path / "window.toml")
    for cell in made:
        assert_entry(found[cell["cell"]], cell)


@pytest.mark.parametrize("header, unit, scale", [("hd", "1ns", 1e9), ("picoseconds", "1ps", 1e12)])
def test_written_in_the_library_time_unit(request, tmp_path, header, unit, scale):
    header = request.getfixturevalue(header)
    path = tmp_path / "window.toml"
    text = write_window_table([result(header=header)], header, path)
    data = tomllib.loads(text)
    cell = data["cell"]["sky130_fd_sc_hd__dfxtp_1"]
    assert data["time_unit"] == unit
    assert cell["tau"] == pytest.approx(7.17e-11 * scale, rel=1e-12)
    assert cell["t_min"] == pytest.approx(2.31e-10 * scale, rel=1e-12)
    assert cell["segments"][1] == pytest.approx([3.87e-9 * scale, 8.94e-12 * scale], rel=1e-12)
    assert cell["table"][0] == pytest.approx([1.79e-11 * scale, 6.1e-12 * scale], rel=1e-12)
    assert cell["flip_span"] == pytest.approx([3.7266e-9 * scale, 4.19e-9 * scale], rel=1e-12)
    assert cell["band_at_hold"] == [1.83e-3, 546.4]
    assert cell["reference_delay"] == pytest.approx([3.12e-10 * scale, 2.87e-10 * scale], rel=1e-12)
    assert cell["reference_slew"] == pytest.approx(5.31329e-11 * scale, rel=1e-12)
    assert cell["reference_load"] == pytest.approx(3.42157e-15 / header.capacitance_scale, rel=1e-12)
    assert cell["reference_level"] == [0.5, 0.5]
    assert text.startswith("# =====")
    assert "# sky130_fd_sc_hd__tt_025C_1v80_stasync_window.toml\n" in text
    assert "Generated by stasync liberty from the result files. Do not edit by hand." in text
    assert f"# Times and windows in {unit}, the time unit of the kit header" in text
    assert "Never use the exponential below t_min." in text
    assert "# flip_span is [start, end], where Q flips by itself and W is not given.\n" in text
    assert "# band_at_hold is [low, high], the factors bounding W at the hold.\n" in text


def test_no_flip_span_written_empty(hd, tmp_path):
    text = write_window_table([other_cell()], hd, tmp_path / "window.toml")
    assert "flip_span       = []\n" in text
    assert "band_at_hold    = [0.00247, 404.9]\n" in text


def test_same_cells_as_the_liberty(hd, tmp_path):
    failed = other_cell()
    failed["metastability"]["passed"] = False
    unwindowed = result("sky130_fd_sc_hd__dfxtp_2")
    del unwindowed["metastability"]["window"]
    found = written([result(), failed, unwindowed], hd, tmp_path / "window.toml")
    assert sorted(found) == ["sky130_fd_sc_hd__dfxtp_1"]


def test_nothing_written_reads_back_empty(hd, tmp_path):
    failed = result()
    failed["metastability"]["passed"] = False
    assert written([failed], hd, tmp_path / "window.toml") == {}


def test_flip_on_both_edges_leaves_out_only_that_cell(hd, tmp_path):
    found = written([flip_on_both_edges(), other_cell()], hd, tmp_path / "window.toml")
    assert sorted(found) == ["sky130_fd_sc_hd__dfrtp_1"]


def test_reproducible(hd, tmp_path):
    first = write_window_table([result(), other_cell()], hd, tmp_path / "first.toml")
    second = write_window_table([other_cell(), result()], hd, tmp_path / "second.toml")
    assert first == second


# -----------------------------------------------------------------------------
# Window
# -----------------------------------------------------------------------------
# Table of the first cell, t and W in ps: (17.9, 6.1), (36, 4.4),
# (71.7, 2.6), (143, 0.69), (231, 0.21); ln W is not linear in t. Its flip
# span runs from 3726.6 ps to 4190 ps and its hold ends at 10 ns.

def test_table_off_the_grid_in_the_first_interval(entry):
    # 6.1 exp((25 - 17.9) / (36 - 17.9) ln(4.4 / 6.1)) ps
    found = window_at(entry, 25e-12)
    assert found == pytest.approx(5.366317496e-12, rel=1e-9, abs=0)
    assert found / (T0 * math.exp(-25e-12 / TAU)) == pytest.approx(1.4189, rel=1e-4)


def test_table_off_the_grid_in_the_last_interval(entry):
    # 0.69 exp((200 - 143) / (231 - 143) ln(0.21 / 0.69)) ps
    found = window_at(entry, 200e-12)
    assert found == pytest.approx(3.193110015e-13, rel=1e-9, abs=0)
    assert found / (T0 * math.exp(-200e-12 / TAU)) == pytest.approx(0.96933, rel=1e-4)


def test_table_at_its_first_row(entry):
    assert window_at(entry, entry["table"][0][0]) == pytest.approx(6.1e-12, rel=1e-12, abs=0)


def test_below_the_table_raises(entry):
    with pytest.raises(ValueError, match="lies outside the table"):
        window_at(entry, entry["table"][0][0] * (1 - 1e-9))


def test_ln_table_off_the_grid_in_the_last_interval(entry):
    # ln(0.69e-12) + (200 - 143) / (231 - 143) ln(0.21 / 0.69)
    assert ln_window_at(entry, 200e-12) == pytest.approx(-28.77261084, rel=1e-9, abs=0)


@pytest.mark.parametrize("t", ["25e-12", None, True, math.nan, math.inf])
def test_time_not_a_number_raises(entry, t):
    with pytest.raises(ValueError, match="is not a finite number"):
        window_at(entry, t)


def test_segments_from_t_min(entry):
    # table at t_min: 0.21 ps; segment 0: 5.36 exp(-231 / 71.7) ps
    t_min = entry["t_min"]
    assert window_at(entry, t_min) == pytest.approx(2.1378309621e-13, rel=1e-9, abs=0)
    assert window_at(entry, t_min * (1 - 1e-9)) == pytest.approx(2.1e-13, rel=1e-6, abs=0)


def test_ln_segments_from_t_min(entry):
    # ln(5.36e-12) - 231 / 71.7
    assert ln_window_at(entry, entry["t_min"]) == pytest.approx(-29.17381446, rel=1e-9, abs=0)


@pytest.mark.parametrize("t, t0", [(math.nextafter(3.7266e-9, 0), 5.36e-12),
                                   (math.nextafter(4.19e-9, 1), 8.94e-12)])
def test_segments_either_side_of_the_flip_span(entry, t, t0):
    assert window_at(entry, t) == pytest.approx(t0 * math.exp(-t / TAU), rel=1e-9, abs=0)


@pytest.mark.parametrize("t", [3.7266e-9, 3.87e-9, 4.19e-9])
def test_inside_the_flip_span_raises(entry, t):
    for function in (window_at, ln_window_at):
        with pytest.raises(ValueError, match="inside the flip span, 3726.600 ps to 4190.000 ps"):
            function(entry, t)


def test_at_the_hold(entry):
    # 8.94 ps exp(-10 ns / 71.7 ps)
    assert entry["hold"] == 1e-8
    assert window_at(entry, 1e-8) == pytest.approx(2.400380393e-72, rel=1e-9, abs=0)


def test_past_the_hold_raises(entry):
    for function in (window_at, ln_window_at):
        with pytest.raises(ValueError, match="lies past the hold 10000.000 ps"):
            function(entry, math.nextafter(1e-8, 1))
        with pytest.raises(ValueError, match="lies past the hold"):
            function(entry, 100e-9)


def test_ln_window_where_the_window_underflows(fast_entry):
    # ln(3 ps) - 10 ns / 10 ps
    assert ln_window_at(fast_entry, 1e-8) == pytest.approx(-1026.532408827, rel=1e-12, abs=0)
    with pytest.raises(ValueError, match="W at t 10000.000 ps underflows; take ln_window_at"):
        window_at(fast_entry, 1e-8)


@pytest.mark.parametrize("margin", [1e-9, -1e-9])
def test_window_either_side_of_the_least_normal_float(fast_entry, margin):
    # ln W = ln(3 ps) - t / 10 ps reaches ln of the least normal float near 6818.640 ps
    t = (math.log(3e-12) - math.log(sys.float_info.min) - margin) * 1e-11
    assert t == pytest.approx(6.818640097e-9, rel=1e-9, abs=0)
    if margin > 0:
        assert window_at(fast_entry, t) == pytest.approx(sys.float_info.min, rel=1e-8, abs=0)
    else:
        with pytest.raises(ValueError, match="underflows; take ln_window_at"):
            window_at(fast_entry, t)


# -----------------------------------------------------------------------------
# Garbled files
# -----------------------------------------------------------------------------

SPAN = "flip_span       = [3.7266, 4.1899999999999995]"
BAND = "band_at_hold    = [0.00183, 546.4]"


@pytest.mark.parametrize("old, new, message", [
    ("t_deep          = 1.43\n", "", "cell sky130_fd_sc_hd__dfxtp_1: no t_deep"),
    ("tau             = ", "tau             = \"0.0717\" #",
     "cell sky130_fd_sc_hd__dfxtp_1: tau '0.0717' is not"),
    ("[0.036, ", "[\"0.036\", ", "cell sky130_fd_sc_hd__dfxtp_1: table '0.036' is not"),
    ("hold            = 10.0", "hold            = nan", "cell sky130_fd_sc_hd__dfxtp_1: hold nan is not"),
    ("hold            = 10.0", "hold            = 10.0\nt_max        = 12.0", "unknown keys t_max"),
    ("segments        = [[0.0, ", "segments        = [[0.0, 0.005, ", "segments is not a list of pairs"),
    ("t0              = ", "t0              = 0.0054 #", "segment 0 T0 .* is not t0"),
    (SPAN + "\n", "", "cell sky130_fd_sc_hd__dfxtp_1: no flip_span"),
    (SPAN, "flip_span       = []", "flip at 3870.000 ps has no flip_span"),
    (SPAN, "flip_span       = [3.7266]", "flip_span is not a pair"),
    (SPAN, "flip_span       = [3.7266, \"4.19\"]", "flip_span '4.19' is not"),
    (SPAN, "flip_span       = [3.7266, 10.5]", "flip_span 3726.600 ps to 10500.000 ps is not"),
    (BAND + "\n", "", "cell sky130_fd_sc_hd__dfxtp_1: no band_at_hold"),
    (BAND, "band_at_hold    = [546.4, 0.00183]", "is not positive around 1"),
    (BAND, "band_at_hold    = 546.4", "band_at_hold is not a pair"),
    ('time_unit        = "1ns"', "", "has no time_unit"),
    ('time_unit        = "1ns"', 'time_unit        = "1xs"', "unknown time_unit '1xs'"),
    ('capacitance_unit = "1pf"', "", "has no capacitance_unit"),
    ('capacitance_unit = "1pf"', 'capacitance_unit = "1xf"', "unknown capacitance_unit '1xf'"),
    ("reference_delay = [0.312, 0.287]\n", "", "cell sky130_fd_sc_hd__dfxtp_1: no reference_delay"),
    ("reference_delay = [0.312, 0.287]", "reference_delay = [0.312]", "reference_delay is not a pair"),
    ("reference_delay = [0.312, 0.287]", "reference_delay = [0.312, -0.287]", "reference_delay .* is not positive"),
    ("reference_level = [0.5, 0.5]", "reference_level = [0.5, 1.0]", "is not a share of the supply"),
    ("reference_level = [0.5, 0.5]", "reference_level = [0.0, 0.5]", "is not a share of the supply"),
    ("reference_slew  = 0.0531329", "reference_slew  = 0.0", "reference_slew 0.0 is not positive"),
    ("reference_load  = 0.00342157", "reference_load  = -0.00342157", "reference_load .* is not positive"),
    ("reference_load  = 0.00342157", 'reference_load  = "0.0034"', "reference_load '0.0034' is not"),
    ("[cell.", "[cell.\n", "does not parse"),
])
def test_garbled_file_names_the_file(hd, tmp_path, old, new, message):
    path = tmp_path / "garbled.toml"
    text = write_window_table([result()], hd, path)
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError, match=message) as error:
        read_window_table(path)
    assert str(path) in str(error.value)
