import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hoatwin import sweeps  # noqa: E402
from hoatwin.linearity import TwoTone  # noqa: E402

CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
LEVELS = np.arange(-50.0, -9.0, 2.0)


def card(parameters, corner, case="sweeps_card_tt.spice", esd=True):
    folder = parameters / corner
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / case, folder / sweeps.CARD)
    if esd:
        shutil.copy(CASES / "sweeps_esd_cell.spice", folder / sweeps.model.ESD_CELL)


def product(slope, start):
    """A product of the given dB per dB over each step up to a level."""
    return start + np.r_[0, np.cumsum(np.diff(LEVELS) * slope[1:])]


def synthetic_sweep(lower_slope, upper_slope):
    tone = LEVELS + 18.0
    lower = product(lower_slope, -117.0)
    upper = product(upper_slope, -121.0)
    iip3 = LEVELS + (tone - np.maximum(lower, upper)) / 2
    columns = (LEVELS, LEVELS, LEVELS, tone, tone - 0.1, lower, upper, iip3)
    return {name: np.array(values) for name, values in zip(sweeps.COLUMNS, columns)}


# parameters

def test_missing_parameters_fail(tmp_path):
    with pytest.raises(sweeps.SweepError, match="model_parameters.spice: missing"):
        sweeps.prepare(tmp_path / "model", tmp_path / "out", "tt")


def test_card_of_another_corner_fails(tmp_path):
    card(tmp_path / "model", "tt", "sweeps_card_fast_hot.spice")
    with pytest.raises(sweeps.SweepError, match="not the hoatwin_core model card of corner tt"):
        sweeps.prepare(tmp_path / "model", tmp_path / "out", "tt")


def test_missing_esd_cell_fails(tmp_path):
    card(tmp_path / "model", "tt", esd=False)
    with pytest.raises(sweeps.SweepError, match="esd_cell.spice: missing"):
        sweeps.prepare(tmp_path / "model", tmp_path / "out", "tt")


def test_prepare_copies_the_card_and_drops_a_stale_sweep(tmp_path):
    card(tmp_path / "model", "tt")
    stale = tmp_path / "out" / "tt" / sweeps.SWEEP
    stale.parent.mkdir(parents=True)
    stale.write_text("old\n")
    folder = sweeps.prepare(tmp_path / "model", tmp_path / "out", "tt")
    assert (folder / sweeps.CARD).read_text() == (CASES / "sweeps_card_tt.spice").read_text()
    assert (folder / sweeps.model.ESD_CELL).read_text() == (CASES / "sweeps_esd_cell.spice").read_text()
    assert (folder / sweeps.ORIGIN).read_text().strip() == str(tmp_path / "model" / "tt")
    assert (folder / ".spiceinit").read_text().split("\n")[:2] == ["set num_threads=1", "set numdgt=10"]
    assert not stale.exists()


def test_missing_parameters_exit_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    card(tmp_path / "model", "slow_hot", "sweeps_card_fast_hot.spice")
    code = sweeps.main(["--parameters", str(tmp_path / "model"), "--out", str(tmp_path / "out")])
    assert code == 1
    errors = capsys.readouterr().err
    assert "tt: " in errors and "model_parameters.spice: missing" in errors
    assert "slow_hot: " in errors and "not the hoatwin_core model card of corner slow_hot" in errors
    summary = (tmp_path / "out" / sweeps.SUMMARY).read_text()
    assert summary.count("| failed: ") == len(CORNERS)
    assert "5 of 5 corners failed" in summary
    assert not list((tmp_path / "out").glob(f"*/{sweeps.SWEEP}"))


def test_processes_are_limited():
    with pytest.raises(SystemExit) as stopped:
        sweeps.main(["--processes", "5"])
    assert stopped.value.code == 2


# sweep file

def test_sweep_file_round_trips(tmp_path):
    rows = [sweeps.row(-50, TwoTone((-50.000001, -49.999999), (-31.45, -31.53), (-117.26, -121.39), -7.116)),
            sweeps.row(-48, TwoTone((-48.0, -48.0), (-29.45, -29.53), (-111.28, -115.44), -7.105))]
    path = tmp_path / sweeps.SWEEP
    sweeps.write_sweep(path, rows)
    table = sweeps.read_sweep(path)
    assert tuple(table) == sweeps.COLUMNS
    assert np.allclose(np.column_stack([table[name] for name in sweeps.COLUMNS]), rows, rtol=0, atol=1e-6)
    assert table["im3_2g425_dbm"][0] == pytest.approx(-117.26) and table["im3_2g455_dbm"][0] == pytest.approx(-121.39)


def test_columns_name_the_products():
    assert sweeps.COLUMNS[5:7] == ("im3_2g425_dbm", "im3_2g455_dbm")


@pytest.mark.parametrize("case, message", [
    ("sweeps_garbled.csv", "line 3 is not numeric"),
    ("sweeps_short_row.csv", "line 3 has 7 fields"),
    ("sweeps_falling.csv", "do not rise"),
    ("sweeps_not_finite.csv", "line 3 holds a value that is not finite"),
    ("sweeps_swapped_header.csv", "the header is not"),
    ("no_such_sweep.csv", "missing"),
])
def test_bad_sweep_file_fails(case, message):
    with pytest.raises(sweeps.SweepError, match=message):
        sweeps.read_sweep(CASES / case)


# figures

def test_third_order_range_stops_where_the_products_bend():
    slope = np.where(LEVELS <= -36, 3.0, 1.0)
    table = synthetic_sweep(slope, slope)
    levels, iip3 = sweeps.third_order_levels(table)

    # the central difference at -36 dBm already averages 3 and 1
    assert list(levels) == list(np.arange(-50.0, -37.0, 2.0))
    assert np.allclose(iip3, table["iip3_dbm"][:levels.size])
    assert sweeps.level_text(levels) == "-50 to -38"


def test_third_order_range_follows_the_product_that_bends_first():
    steady = np.full(LEVELS.size, 3.0)
    bent = np.where(LEVELS <= -44, 3.0, 1.0)
    for lower, upper in ((steady, bent), (bent, steady)):
        levels, _ = sweeps.third_order_levels(synthetic_sweep(lower, upper))
        assert list(levels) == [-50.0, -48.0, -46.0]


def test_slope_passing_through_three_above_a_null_is_left_out():
    slope = np.where(LEVELS <= -40, 3.0, np.where(LEVELS <= -30, 1.0, 3.0))
    table = synthetic_sweep(slope, slope)
    assert sweeps.product_slopes(table)[0][LEVELS == -26.0] == pytest.approx(3.0)
    levels, _ = sweeps.third_order_levels(table)
    assert levels[-1] == -42.0


def test_falling_products_have_no_third_order_range():
    slope = np.full(LEVELS.size, -3.0)
    levels, iip3 = sweeps.third_order_levels(synthetic_sweep(slope, slope))
    assert levels.size == 0 and iip3.size == 0
    assert sweeps.level_text(levels) == "none"


def test_iip3_at_the_bench_level():
    slope = np.full(LEVELS.size, 3.0)
    table = synthetic_sweep(slope, slope)
    table["iip3_dbm"] = LEVELS / 10
    assert sweeps.iip3_at(table, -40.0, "case") == pytest.approx(-4.0)
    with pytest.raises(sweeps.SweepError, match="no level at -41 dBm"):
        sweeps.iip3_at(table, -41.0, "case")
