import numpy as np
import pytest

from vga import sheet
from vga.sheet import SheetError

KNOWN = {"tt": {"name": "tt", "temp": 27, "vdd": 1.8}, "ss_cold": {"name": "ss_cold", "temp": -40, "vdd": 1.62}}
ENDS = [(-40, 1.62), (-40, 1.98), (85, 1.62), (85, 1.98)]


# GAIN SLOPE

def test_slope_of_a_straight_law():
    control = np.linspace(-0.3, 0.3, 121)
    middle, slope = sheet.slope_db_per_v(control, 10 + 40 * control)
    assert slope == pytest.approx(np.full(120, 40.0), rel=1e-9)
    assert middle[0] == pytest.approx(-0.2975)
    assert middle[-1] == pytest.approx(0.2975)


def test_slope_of_a_falling_sweep_and_a_falling_law():
    control = np.linspace(0.3, -0.3, 121)
    _, rising = sheet.slope_db_per_v(control, 10 + 40 * control)
    _, falling = sheet.slope_db_per_v(control, 10 - 25 * control)
    assert rising == pytest.approx(np.full(120, 40.0), rel=1e-9)
    assert falling == pytest.approx(np.full(120, -25.0), rel=1e-9)


def test_slope_with_unequal_steps_in_both_orders():
    control = np.array([-0.3, -0.1, 0.0, 0.05, 0.3])
    gain = np.array([5.0, 6.0, 8.0, 10.0, 10.5])
    expected = [5.0, 20.0, 40.0, 2.0]
    for order in (slice(None), slice(None, None, -1)):
        middle, slope = sheet.slope_db_per_v(control[order], gain[order])
        assert slope == pytest.approx(expected)
        assert middle == pytest.approx([-0.2, -0.05, 0.025, 0.175])


@pytest.mark.parametrize("control, gain", [
    ([0.0, 0.1, 0.1], [1.0, 2.0, 3.0]),
    ([0.0, 0.1, 0.2], [1.0, np.nan, 3.0]),
    ([0.0, 0.1, 0.2], [1.0, 2.0]),
    ([0.0], [1.0]),
    (["a", "b"], [1.0, 2.0]),
])
def test_slope_refuses_a_bad_law(control, gain):
    with pytest.raises(SheetError):
        sheet.slope_db_per_v(control, gain)


# NOISE SPOT

def test_density_on_a_log_axis():
    frequency = [1e6, 1e7, 1e8]
    density = [10.0, 8.0, 6.0]
    assert sheet.density_at(frequency, density, 10 ** 7.5) == pytest.approx(7.0)
    assert sheet.density_at(frequency, density, 1e7) == pytest.approx(8.0)
    with pytest.raises(SheetError):
        sheet.density_at(frequency, density, 2e8)
    with pytest.raises(SheetError):
        sheet.density_at([1e7, 1e6, 1e8], density, 5e6)


# RUN FOLDERS

def _write_run(base, name, temp, vdd, log=None, deck="header.spice", core="* vga_core, extracted by Magic"):
    folder = base / "spec" / "trim" / name
    folder.mkdir(parents=True)
    (folder / deck).write_text(f"* {name}\n.option seed=1\n.temp {temp}\n.param vdd={vdd}\n")
    (folder / "cells.spice").write_text(f"* The cells of bench trim\n{core}\n.subckt vga_core vdd vss\n.ends\n")
    if log is not None:
        (folder / "command.log").write_text(log)
    return folder


def _trim_log(code, before, after, target=6.66):
    return (f"trim_code = {code}\ntarget_db = {target}\nmin_gain_untrimmed_db = {before}\n"
            f"min_gain_err_untrimmed_db = {abs(before - target)}\nmin_gain_db = {after}\n"
            f"min_gain_err_db = {abs(after - target)}\nngspice CPU time (seconds) 90.0\n")


def _trim_runs(base, codes=None, skip=None):
    codes = codes or {}
    for corner_index, corner in enumerate(KNOWN):
        for end_index, (temp, vdd) in enumerate(ENDS):
            if (corner, temp, vdd) == skip:
                continue
            before = 6.0 + corner_index + 0.1 * end_index
            code = codes.get((corner, temp, vdd), 4 if corner == "tt" else 3)
            _write_run(base, f"{corner}_temp_{temp:.1f}_vdd_{vdd}", temp, vdd, _trim_log(code, before, before + 0.5))


def test_corner_from_folder_name():
    assert sheet._corner_of("ss_cold_temp_-40.0_vdd_1.62", KNOWN) == "ss_cold"
    assert sheet._corner_of("tt", KNOWN) == "tt"
    with pytest.raises(SheetError):
        sheet._corner_of("ff_hot_temp_85", KNOWN)


def test_run_conditions_and_core(tmp_path):
    folder = _write_run(tmp_path, "tt_temp_27.0_vdd_1.8", 27.0, 1.8, deck="run.sp")
    run = sheet.read_run(folder, "gain", KNOWN)
    assert (run.corner, run.temp, run.vdd, run.core) == ("tt", 27.0, 1.8, "extracted")
    sheet.own_conditions(run, KNOWN)
    schematic = _write_run(tmp_path, "ss_cold", 27, 1.62, deck="run.sp", core="* vga_core")
    run = sheet.read_run(schematic, "gain", KNOWN)
    assert run.core == "schematic"
    with pytest.raises(SheetError):
        sheet.own_conditions(run, KNOWN)


def test_printed_figures_take_the_last_value(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("bw_mhz = 80\nnote: other text\nbw_mhz = 86.5\n")
    assert sheet.printed_figures(log, ["bw_mhz"]) == {"bw_mhz": 86.5}
    with pytest.raises(SheetError):
        sheet.printed_figures(log, ["min_gain_bw_mhz"])
    log.write_text("bw_mhz = 86.5x\n")
    with pytest.raises(SheetError):
        sheet.printed_figures(log, ["bw_mhz"])


def test_single_run_refuses_two(tmp_path):
    _write_run(tmp_path, "tt_temp_-40_vdd_1.8", -40, 1.8)
    _write_run(tmp_path, "tt_temp_85_vdd_1.8", 85, 1.8)
    with pytest.raises(SheetError):
        sheet.single_run(tmp_path, "trim", KNOWN)
    with pytest.raises(SheetError):
        sheet.single_run(tmp_path / "nothing", "trim", KNOWN)


def _write_bw_run(base, name, detail):
    folder = base / "spec" / "bw" / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* {name}\n.temp 27\n.param vdd=1.8\n.param detail=1\n.param detail={detail}\n")
    (folder / "cells.spice").write_text("* The cells of bench bw\n* vga_core, extracted by Magic\n.subckt vga_core vdd vss\n.ends\n")


def test_detailed_bw_run_skips_the_ends_rows(tmp_path):
    _write_bw_run(tmp_path, "tt_temp_27.0_vdd_1.8", 1)
    _write_bw_run(tmp_path, "tt_detail_0_temp_27.0_vdd_1.8", 0)
    assert sheet.detailed_bw_run(tmp_path, KNOWN).folder.name == "tt_temp_27.0_vdd_1.8"


def test_detailed_bw_run_refuses_none(tmp_path):
    _write_bw_run(tmp_path, "tt_detail_0_temp_27.0_vdd_1.8", 0)
    with pytest.raises(SheetError):
        sheet.detailed_bw_run(tmp_path, KNOWN)


# TRIM TABLE

def test_trim_table(tmp_path):
    _trim_runs(tmp_path)
    table, ends, target = sheet.trim_table(sheet.find_runs(tmp_path, "trim", KNOWN))
    assert ends == [(-40.0, 1.62), (-40.0, 1.98), (85.0, 1.62), (85.0, 1.98)]
    assert target == 6.66
    assert table["ss_cold"][(85.0, 1.62)]["min_gain_untrimmed_db"] == pytest.approx(7.2)
    assert table["ss_cold"][(85.0, 1.62)]["min_gain_db"] == pytest.approx(7.7)
    assert table["ss_cold"][(85.0, 1.62)]["trim_code"] == 3
    assert table["tt"][(-40.0, 1.62)]["trim_code"] == 4


def test_trim_report_rows(tmp_path):
    _trim_runs(tmp_path)
    report = tmp_path / "trim_report.md"
    sheet.write_trim_report(tmp_path, report)
    lines = report.read_text().splitlines()
    assert lines[0].startswith("Generated by `python3 -m vga.sheet trim")
    assert "| Corner | Code | Target (dB) | -40 C, 1.62 V | -40 C, 1.98 V | 85 C, 1.62 V | 85 C, 1.98 V |" in lines
    assert "| tt | 4 | 6.66 | 6.00 / 6.50 | 6.10 / 6.60 | 6.20 / 6.70 | 6.30 / 6.80 |" in lines
    assert "| ss_cold | 3 | 6.66 | 7.00 / 7.50 | 7.10 / 7.60 | 7.20 / 7.70 | 7.30 / 7.80 |" in lines


def test_trim_record_missing(tmp_path):
    _trim_runs(tmp_path)
    (tmp_path / "spec" / "trim" / "tt_temp_85.0_vdd_1.98" / "command.log").unlink()
    with pytest.raises(SheetError):
        sheet.trim_table(sheet.find_runs(tmp_path, "trim", KNOWN))


@pytest.mark.parametrize("text", [
    "trim_code = 4\ntarget_db = 6.66\nmin_gain_untrimmed_db = 6.1\n",
    "trim_code = 4\ntarget_db = 6.66\nmin_gain_untrimmed_db = 6.1\nmin_gain_db = six\n",
    "trim_code = 4\ntarget_db = 6.66\nmin_gain_untrimmed_db = nan\nmin_gain_db = 6.2\n",
    "trim_code = 4.5\ntarget_db = 6.66\nmin_gain_untrimmed_db = 6.1\nmin_gain_db = 6.2\n",
    "trim_code = 9\ntarget_db = 6.66\nmin_gain_untrimmed_db = 6.1\nmin_gain_db = 6.2\n",
])
def test_trim_record_garbled(tmp_path, text):
    _trim_runs(tmp_path)
    (tmp_path / "spec" / "trim" / "tt_temp_85.0_vdd_1.98" / "command.log").write_text(text)
    with pytest.raises(SheetError):
        sheet.trim_table(sheet.find_runs(tmp_path, "trim", KNOWN))


def test_trim_codes_must_agree_within_a_corner(tmp_path):
    _trim_runs(tmp_path, codes={("ss_cold", 85, 1.98): 2})
    with pytest.raises(SheetError):
        sheet.trim_table(sheet.find_runs(tmp_path, "trim", KNOWN))


def test_trim_ends_must_be_complete(tmp_path):
    _trim_runs(tmp_path, skip=("ss_cold", -40, 1.98))
    with pytest.raises(SheetError):
        sheet.trim_table(sheet.find_runs(tmp_path, "trim", KNOWN))


def test_deck_parameter_takes_the_last_definition(tmp_path):
    folder = _write_run(tmp_path, "tt", 27, 1.8, deck="run.sp")
    with open(folder / "run.sp", "a") as deck:
        deck.write(".param vicm=0.5\n.param vc=0.3 stairs_start=1 b2=1 b1=0 b0=1\n.param vicm=0.45 tone=0\n")
    run = sheet.read_run(folder, "gain", KNOWN)
    assert sheet.deck_parameter(run, "vicm") == 0.45
    assert [sheet.deck_parameter(run, bit) for bit in ("b2", "b1", "b0")] == [1, 0, 1]
    with pytest.raises(SheetError):
        sheet.deck_parameter(run, "b3")
