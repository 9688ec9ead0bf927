import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import results_table as rt  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "results_table"


def table(tmp_path, values_text=None):
    work = tmp_path / "case"
    shutil.copytree(CASE, work)
    if values_text is not None:
        (work / "values.csv").write_text(values_text)
    text = rt.make_table("signoff/demo.toml", work / "values.csv", work / "pending",
                         "test run", root=work)
    return {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[1:-1]]
            for line in text.splitlines() if line.startswith("| ") and "---" not in line}


def test_known_table(tmp_path):
    rows = table(tmp_path)
    assert rows["gain"] == ["gain", "at least 50", "dB", "48", "ss_cold", "schematic", "pending"]
    assert rows["offset"][3:5] == ["-31", "ss_cold"]
    assert rows["offset"][6] == "missed"
    assert rows["current"][3:7] == ["1.7", "tt", "extracted layout", "met"]
    assert rows["ripple"][3] == "none"


def test_drawn_cell_is_named(tmp_path):
    work = tmp_path / "case"
    shutil.copytree(CASE, work)
    config = work / "signoff" / "demo.toml"
    config.write_text(config.read_text() + '\n[[cell]]\nname = "array"\nlayout = "a.gds"\n')
    text = rt.make_table("signoff/demo.toml", work / "values.csv", work / "pending", "test run",
                         root=work)
    gain = next(line for line in text.splitlines() if line.startswith("| gain "))
    current = next(line for line in text.splitlines() if line.startswith("| current "))
    assert "| schematic, array extracted |" in gain
    assert "| extracted layout |" in current


def test_worst_does_not_depend_on_order(tmp_path):
    header = "row,where,value,unit,netlist\n"
    first = header + "current,tt,1.2,mA,schematic\ncurrent,ff_hot,2.4,mA,schematic\n"
    second = header + "current,ff_hot,2.4,mA,schematic\ncurrent,tt,1.2,mA,schematic\n"
    for order, text in enumerate((first, second)):
        assert table(tmp_path / str(order), text)["current"][3:5] == ["2.4", "ff_hot"]


def test_two_sided_row_takes_the_far_side(tmp_path):
    header = "row,where,value,unit,netlist\n"
    texts = (header + "offset,tt,20,mV,schematic\noffset,ff_hot,-22,mV,schematic\n",
             header + "offset,ff_hot,-22,mV,schematic\noffset,tt,20,mV,schematic\n")
    for order, text in enumerate(texts):
        assert table(tmp_path / str(order), text)["offset"][3] == "-22"


def test_lower_bound_takes_the_smallest(tmp_path):
    header = "row,where,value,unit,netlist\n"
    text = header + "gain,tt,51,dB,schematic\ngain,ff_hot,70,dB,schematic\n"
    rows = table(tmp_path, text)
    assert rows["gain"][3:5] == ["51", "tt"]
    assert rows["gain"][6] == "met"


def test_garbled_value_fails(tmp_path):
    with pytest.raises(rt.TableError):
        table(tmp_path, "row,where,value,unit,netlist\ngain,tt,fast,dB,schematic\n")


def test_missing_header_fails(tmp_path):
    with pytest.raises(rt.TableError):
        table(tmp_path, "gain,tt,62,dB,schematic\n")


def test_unknown_row_fails(tmp_path):
    with pytest.raises(rt.TableError):
        table(tmp_path, "row,where,value,unit,netlist\nnoise,tt,1,uV,schematic\n")


def test_missing_file_fails(tmp_path):
    work = tmp_path / "case"
    shutil.copytree(CASE, work)
    status = rt.main([str(work / "absent.csv"), "--config", str(work / "signoff/demo.toml"),
                      "--pending", str(work / "pending"), "--run", "test run"])
    assert status == 1


def test_splice_replaces_only_the_table(tmp_path):
    work = tmp_path / "case"
    shutil.copytree(CASE, work)
    rt.splice(work / "README.md", "| new |\n")
    text = (work / "README.md").read_text()
    assert "old table" not in text and "| new |" in text and text.endswith("More text.\n")


def test_model_and_logic_rows_name_their_source(tmp_path):
    work = tmp_path / "case"
    shutil.copytree(CASE, work)
    config = work / "signoff" / "demo.toml"
    config.write_text(config.read_text()
                      + '\n[[spec]]\nname = "fit"\nfigure = "model.err_fs_pct"\nmax = 0.5\n'
                      + '\n[[spec]]\nname = "checks"\nfigure = "seq.failures"\nmax = 0\n')
    values = work / "values.csv"
    values.write_text(values.read_text() + "fit,tt,0.03,%,schematic\nchecks,tt,0,count,configured\n")
    text = rt.make_table("signoff/demo.toml", values, work / "pending", "test run", root=work)
    fit = next(line for line in text.splitlines() if line.startswith("| fit "))
    checks = next(line for line in text.splitlines() if line.startswith("| checks "))
    assert "| model against the transistors (schematic) |" in fit
    assert "| RTL and gate-level netlist in Icarus |" in checks
