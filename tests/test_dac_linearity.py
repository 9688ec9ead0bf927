import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import dac_linearity as dl  # noqa: E402


def write_fit(path, weights, lsb=0.5e-3):
    parameters = {"ilsb": lsb} | {f"w{bit}": weight for bit, weight in enumerate(weights)}
    path.write_text(json.dumps({"parameters": parameters}))
    return path


def test_ideal_weights_are_linear():
    gain, inl, dnl = dl.linearity([1, 2, 4, 8, 16])
    assert gain == pytest.approx(0)
    assert max(abs(value) for value in inl.values()) == pytest.approx(0, abs=1e-12)
    assert max(abs(value) for value in dnl.values()) == pytest.approx(0, abs=1e-12)


def test_heavy_bit_shows_at_its_transition():
    # the 8 bit 0.2 LSB heavy: the 7 to 8 step is larger, the 15 to 16 step smaller
    _, _, dnl = dl.linearity([1, 2, 4, 8.2, 16])
    assert dnl[8] > 0.15
    assert dnl[16] < -0.15
    _, _, dnl = dl.linearity([1, 2, 4, 7.8, 16])
    assert dnl[8] < -0.15
    assert dnl[16] > 0.15


def test_gain_error_sign_and_size():
    gain, inl, _ = dl.linearity([1.02, 2.04, 4.08, 8.16, 16.32])
    assert gain == pytest.approx(2.0)
    assert max(abs(value) for value in inl.values()) == pytest.approx(0, abs=1e-9)
    gain, _, _ = dl.linearity([0.5, 1, 2, 4, 8])
    assert gain == pytest.approx(-50.0)


def test_heavy_bit_exact_answers():
    # levels 4 at code 4 and 24.2 at code 24, so the line's step is 1.01
    gain, inl, dnl = dl.linearity([1, 2, 4, 8.2, 16])
    assert dnl[8] == pytest.approx(0.19 / 1.01)
    assert dnl[16] == pytest.approx(-0.21 / 1.01)
    assert inl[8] == pytest.approx(0.16 / 1.01)
    assert gain == pytest.approx(100 * 0.2 / 24)


def test_heavy_bit_worst_inl_below_the_line():
    _, inl, _ = dl.linearity([1, 2, 4, 8.2, 16])
    code, worst = max(inl.items(), key=lambda item: abs(item[1]))
    assert code == 23
    assert worst == pytest.approx(-0.19 / 1.01)
    assert inl[4] == pytest.approx(0, abs=1e-12)
    assert inl[24] == pytest.approx(0, abs=1e-12)


def test_table_prints_exact_heavy_bit_row(tmp_path):
    fit = write_fit(tmp_path / "heavy.json", [1, 2, 4, 8.2, 16])
    text = dl.make_table([("heavy", fit)], "test run")
    row = next(line for line in text.splitlines() if line.startswith("| heavy"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells == ["heavy", "0.5000", "+0.83", "-0.1881", "-0.2079"]


def test_table_picks_worst_of_either_sign(tmp_path):
    low = write_fit(tmp_path / "low.json", [1, 2, 4, 7.7, 16])
    high = write_fit(tmp_path / "high.json", [1, 2, 4, 8.3, 16])
    text = dl.make_table([("a", low), ("b", high)], "test run")
    rows = [line for line in text.splitlines() if line.startswith("| a") or line.startswith("| b")]
    dnl_a = float(rows[0].split("|")[5])
    dnl_b = float(rows[1].split("|")[5])
    # the 15 to 16 step is the larger error in both cases, of opposite signs
    assert dnl_a > 0.25 and dnl_b < -0.25


def test_missing_weight_fails(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text(json.dumps({"parameters": {"ilsb": 0.5e-3, "w0": 1, "w1": 2}}))
    with pytest.raises(dl.LinearityError, match="no bit weights"):
        dl.read_weights(path)


def test_garbled_or_missing_fit_fails(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text("{parameters: ")
    with pytest.raises(dl.LinearityError):
        dl.read_weights(path)
    with pytest.raises(dl.LinearityError, match="no fit"):
        dl.read_weights(tmp_path / "none.json")
    write_fit(path, [1, 2, float("nan"), 8, 16])
    with pytest.raises(dl.LinearityError, match="positive"):
        dl.read_weights(path)
