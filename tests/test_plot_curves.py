import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import plot_curves as pc  # noqa: E402


def test_columns_in_order(tmp_path):
    data = tmp_path / "curve.txt"
    data.write_text(" 2.2  1.0e-3\n 2.7  2.0e-3\n")
    assert pc.read_columns(data) == [(2.2, 2.7), (1.0e-3, 2.0e-3)]


def test_garbled_row_fails(tmp_path):
    data = tmp_path / "curve.txt"
    data.write_text(" 2.2  1.0e-3\n 2.7  nan-ish\n")
    with pytest.raises(ValueError):
        pc.read_columns(data)


def test_ragged_or_empty_fails(tmp_path):
    data = tmp_path / "curve.txt"
    data.write_text(" 2.2  1.0e-3\n 2.7\n")
    with pytest.raises(ValueError):
        pc.read_columns(data)
    data.write_text("\n")
    with pytest.raises(ValueError):
        pc.read_columns(data)


def test_missing_folder_fails(tmp_path):
    assert pc.main(["--vdd2", f"tt={tmp_path / 'none'}", "--psrr", str(tmp_path),
                    "--wake", f"a={tmp_path}", "--model", str(tmp_path / "c.csv"),
                    "--out", str(tmp_path / "img")]) == 1


def test_argument_without_label_fails(tmp_path):
    assert pc.main(["--vdd2", str(tmp_path), "--psrr", str(tmp_path),
                    "--wake", f"a={tmp_path}", "--model", str(tmp_path / "c.csv"),
                    "--out", str(tmp_path / "img")]) == 1


def test_comparison_rows(tmp_path):
    data = tmp_path / "comparison.csv"
    data.write_text("vknee,code,vdd2,ilaser_transistors,ilaser_model,difference_fs_pct\n"
                    "1.0,4,2.2,0.002,0.0021,0.8\n1.3,24,2.7,0.012,0.0119,-0.8\n")
    rows = pc.read_comparison(data)
    assert rows[0]["ilaser_model"] == pytest.approx(0.0021)
    assert rows[1]["code"] == 24 and rows[1]["vknee"] == pytest.approx(1.3)


def test_garbled_comparison_fails(tmp_path):
    data = tmp_path / "comparison.csv"
    data.write_text("vknee,code,vdd2,ilaser_transistors\n1.0,4,2.2,0.002\n")
    with pytest.raises(ValueError, match="header"):
        pc.read_comparison(data)
    data.write_text("vknee,code,vdd2,ilaser_transistors,ilaser_model\n1.0,4,2.2,x,0.002\n")
    with pytest.raises(ValueError, match="numbers"):
        pc.read_comparison(data)
    data.write_text("vknee,code,vdd2,ilaser_transistors,ilaser_model\n")
    with pytest.raises(ValueError, match="no rows"):
        pc.read_comparison(data)
