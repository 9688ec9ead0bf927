import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import cross_table as ct  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "cross_table"
HEADER = "row,where,value,unit,netlist\n"
HOT = "ss_wcs_85C_2.375V_2.7V"
COLD = "ff_bcs_-20C_2.625V_2.2V"


def copy_case(tmp_path):
    work = tmp_path / "case"
    shutil.copytree(CASE, work)
    return work


def write_value(work, bench, folder, row, value):
    corner, temp, vdd, vdd2 = ct.RUN_NAME.match(folder).group("corner", "temp", "vdd", "vdd2")
    where = f"{corner} temp={float(temp)} vdd={vdd}" + (f" vdd2={vdd2}" if vdd2 else "")
    path = work / "runs" / bench / folder / "spec" / "values.csv"
    path.write_text(f"{HEADER}{row},{where},{value},,schematic\n")


def run_table(work):
    runs = sorted(str(path) for path in (work / "runs").glob("*/*"))
    text, failed = ct.make_table(runs, work / "config.toml", [work / "limits.toml"], "test run")
    rows = {}
    for line in text.splitlines():
        if line.startswith("| ") and "---" not in line:
            cells = [cell.strip() for cell in line.split("|")[1:-1]]
            key = cells[0] if cells[0] in ("limit", "worst", "Corner") else tuple(cells[:4])
            rows[key] = cells[4:]
    return rows, failed, text


def test_known_table(tmp_path):
    rows, failed, text = run_table(copy_case(tmp_path))
    assert rows["Corner"] == ["loop.pm_deg", "offset.vz_err_mv", "vdd2.di_pct",
                              "stray.sink_margin_ma"]
    assert rows["limit"] == ["at least 45 deg", "-25 to 25 mV", "at most 3 %", "at least 0.2 mA"]
    assert rows[("ss_wcs", "85", "2.375", "2.7")] == ["**-180 miss**", "-0.0264", "0.473", "**0.15 miss**"]
    assert rows[("ff_bcs", "-20", "2.625", "2.2")] == ["62.5", "12.5", "**3.4 miss**", "0.61"]
    assert rows["worst"] == ["**-180 miss**", "12.5", "**3.4 miss**", "**0.15 miss**"]
    assert failed == 3
    assert "Figures from the schematic." in text


def test_swept_run_fills_both_ends_of_vdd2(tmp_path):
    work = copy_case(tmp_path)
    shutil.copytree(work / "runs" / "loop" / HOT, work / "runs" / "loop" / "ss_wcs_85C_2.375V_2.2V")
    write_value(work, "loop", "ss_wcs_85C_2.375V_2.2V", "pm_reg", 70)
    rows, _, _ = run_table(work)
    assert rows[("ss_wcs", "85", "2.375", "2.2")] == ["70", "not run", "0.473", "not run"]
    assert rows[("ss_wcs", "85", "2.375", "2.7")][2] == "0.473"


@pytest.mark.parametrize("bench, row, hot, cold, worst", [
    ("offset", "vz_offset", 20, -22, "-22"),
    ("loop", "pm_reg", 50, 62, "50"),
    ("vdd2", "ilaser_vdd2", 1.5, 2.5, "2.5"),
])
def test_worst_does_not_depend_on_order(tmp_path, bench, row, hot, cold, worst):
    column = {"loop": 0, "offset": 1, "vdd2": 2}[bench]
    for order, (first, second) in enumerate(((hot, cold), (cold, hot))):
        work = copy_case(tmp_path / str(order))
        hot_folder = "ss_wcs_85C_2.375V" if bench == "vdd2" else HOT
        cold_folder = "ff_bcs_-20C_2.625V" if bench == "vdd2" else COLD
        write_value(work, bench, hot_folder, row, first)
        write_value(work, bench, cold_folder, row, second)
        assert run_table(work)[0]["worst"][column] == worst


def test_all_met_passes(tmp_path):
    work = copy_case(tmp_path)
    write_value(work, "loop", HOT, "pm_reg", 61)
    write_value(work, "vdd2", "ff_bcs_-20C_2.625V", "ilaser_vdd2", 2.9)
    write_value(work, "stray", HOT, "sink_margin", 0.2)
    rows, failed, _ = run_table(work)
    assert failed == 0
    assert rows["worst"] == ["61", "12.5", "2.9", "0.2"]


@pytest.mark.parametrize("damage, shown", [
    (lambda run: (run / "spec" / "values.csv").unlink(), "**missing**"),
    (lambda run: (run / "rc").unlink(), "**missing**"),
    (lambda run: (run / "rc").write_text("1\n"), "**run failed (1)**"),
    (lambda run: (run / "spec" / "values.csv").write_text(HEADER), "**missing**"),
    (lambda run: (run / "spec" / "values.csv").write_text("garbage\n"), "**unparsed**"),
    (lambda run: (run / "spec" / "values.csv").write_text(
        HEADER + "pm_reg,ss_wcs temp=85.0 vdd=2.375 vdd2=2.7,abc,,schematic\n"), "**unparsed**"),
    (lambda run: (run / "spec" / "values.csv").write_text(
        HEADER + "pm_reg,ss_wcs temp=85.0 vdd=2.375 vdd2=2.7,nan,,schematic\n"), "**unparsed**"),
    (lambda run: (run / "spec" / "values.csv").write_text(
        HEADER + "pm_reg,ss_wcs temp=-20.0 vdd=2.375 vdd2=2.7,70,,schematic\n"), "**wrong place**"),
])
def test_missing_or_garbled_run_fails(tmp_path, damage, shown):
    work = copy_case(tmp_path)
    write_value(work, "loop", HOT, "pm_reg", 70)
    write_value(work, "vdd2", "ff_bcs_-20C_2.625V", "ilaser_vdd2", 2.9)
    write_value(work, "stray", HOT, "sink_margin", 0.3)
    assert run_table(work)[1] == 0

    damage(work / "runs" / "loop" / HOT)
    rows, failed, _ = run_table(work)
    assert rows[("ss_wcs", "85", "2.375", "2.7")][0] == shown
    assert rows["worst"][0] == shown
    assert failed == 1


def test_figure_without_limit_fails(tmp_path):
    work = copy_case(tmp_path)
    limits = work / "limits.toml"
    limits.write_text(limits.read_text().replace('min = 45\n', ''))
    rows, failed, _ = run_table(work)
    assert rows["limit"][0] == "**none**"
    assert rows[("ff_bcs", "-20", "2.625", "2.2")][0] == "**62.5 no limit**"
    assert failed == 2 + 2


def test_bad_folder_name_is_an_error(tmp_path):
    work = copy_case(tmp_path)
    (work / "runs" / "loop" / HOT).rename(work / "runs" / "loop" / "ss_wcs_hot")
    with pytest.raises(ct.TableError):
        run_table(work)


def test_main_exit_status(tmp_path, capsys):
    work = copy_case(tmp_path)
    runs = [str(path) for path in (work / "runs").glob("*/*")]
    output = tmp_path / "table.md"
    status = ct.main(runs + ["--config", str(work / "config.toml"), "--limits",
                             str(work / "limits.toml"), "--run", "test run", "-o", str(output)])
    assert status == 1
    assert "**-180 miss**" in output.read_text()
