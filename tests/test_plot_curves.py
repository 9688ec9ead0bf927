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
                    "--wake", f"a={tmp_path}", "--out", str(tmp_path / "img")]) == 1


def test_argument_without_label_fails(tmp_path):
    assert pc.main(["--vdd2", str(tmp_path), "--psrr", str(tmp_path),
                    "--wake", f"a={tmp_path}", "--out", str(tmp_path / "img")]) == 1
