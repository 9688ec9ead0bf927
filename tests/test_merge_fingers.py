import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import merge_fingers  # noqa: E402

CASES = Path(__file__).parent / "cases" / "merge_fingers"
MODELS = {"sg13_hv_nmos"}


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            params = dict(field.split("=") for field in fields[6:])
            found[tuple(fields[1:5])] = params
    return found


def test_parallel_fingers_merge_with_their_sides():
    merged = devices(merge_fingers.merge((CASES / "fingers.spice").read_text(), MODELS, "vss"))
    unit = merged[("d", "g", "vss", "vss")]
    assert float(unit["w"]) == pytest.approx(24e-6)
    assert unit["ng"] == "2"
    # X1 is stored flipped, so its source side (1p, 8u) joins X0's drain side
    assert float(unit["ad"]) == pytest.approx(3e-12)
    assert float(unit["as"]) == pytest.approx(8e-12)
    assert float(unit["pd"]) == pytest.approx(18e-6)
    assert float(unit["ps"]) == pytest.approx(26e-6)
    assert unit["l"] == "0.6u"


def test_series_segments_and_dummies():
    text = merge_fingers.merge((CASES / "fingers.spice").read_text(), MODELS, "vss")
    merged = devices(text)
    assert ("k", "g", "k_1", "vss") in merged
    assert ("k_1", "g", "vss", "vss") in merged
    assert ("vss", "vss", "vss", "vss") not in merged
    assert len(merged) == 3
    assert "Cw0 d g 1.5e-15" in text


def test_unequal_lengths_stay_apart():
    text = (CASES / "fingers.spice").read_text().replace("X1 vss g d vss sg13_hv_nmos ad=5p pd=14u as=1p ps=8u w=12u l=0.6u",
                                                        "X1 vss g d vss sg13_hv_nmos ad=5p pd=14u as=1p ps=8u w=12u l=0.5u")
    merged = merge_fingers.merge(text, MODELS, "vss")
    assert sum(line.startswith("X") for line in merged.splitlines()) == 4


@pytest.mark.parametrize("change", [
    ("w=12u l=0.6u pre_layout=0\nX1", "w=12x l=0.6u pre_layout=0\nX1"),
    (".ends cell", ""),
    ("pre_layout=0\nX1", "pre_layout=0 junk\nX1"),
])
def test_garbled_netlist_fails(change):
    text = (CASES / "fingers.spice").read_text().replace(*change, 1)
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text, MODELS, "vss")


def test_no_device_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt cell a vss\nC1 a vss 1f\n.ends cell\n")
    assert merge_fingers.main([str(source), "-o", str(tmp_path / "out.spice")]) == 1


def test_command_writes_header(tmp_path):
    output = tmp_path / "out.spice"
    assert merge_fingers.main([str(CASES / "fingers.spice"), "-o", str(output)]) == 0
    assert output.read_text().startswith("* fingers.spice with parallel fingers merged")
