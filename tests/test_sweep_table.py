import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import sweep_table as st  # noqa: E402


def write_log(path, peak, skip=None, extra=""):
    lines = ["Circuit: psrr", "Doing analysis at TEMP = 27"]
    for knee in ("1.0", "1.3"):
        for code in range(4, 25):
            if (knee, code) == skip:
                continue
            lines.append(f"vknee {knee} code {code}: ilaser {code * 0.5e-3:g} A, "
                         f"worst to 10 MHz {peak(knee, code)} dB, at 100 MHz -40 dB")
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def table_rows(text):
    rows = {}
    for line in text.splitlines():
        if line.startswith("| ") and "---" not in line:
            cells = [cell.strip() for cell in line.split("|")[1:-1]]
            rows[cells[0]] = cells[2:]
    return rows


def test_worse_knee_in_both_orders(tmp_path):
    # knee 1.0 worse at even codes, knee 1.3 worse at odd codes
    def peak(knee, code):
        high = (knee == "1.0") == (code % 2 == 0)
        return -31.0 if high else -45.0
    log = write_log(tmp_path / "a.log", peak)
    text, misses = st.make_table([("tt", log)], -30.0, "test run")
    rows = table_rows(text)
    assert misses == 0
    assert rows["4"] == ["-31.0"]
    assert rows["5"] == ["-31.0"]


def test_miss_is_counted_and_marked(tmp_path):
    good = write_log(tmp_path / "good.log", lambda knee, code: -35.0)
    bad = write_log(tmp_path / "bad.log",
                    lambda knee, code: -24.5 if (knee, code) == ("1.3", 9) else -35.0)
    text, misses = st.make_table([("tt", good), ("ss_cold", bad)], -30.0, "test run")
    rows = table_rows(text)
    assert misses == 1
    assert rows["9"] == ["-35.0", "**-24.5 miss**"]
    assert rows["worst"] == ["-35.0 (code 4)", "-24.5 (code 9)"]


def test_limit_is_an_upper_bound(tmp_path):
    log = write_log(tmp_path / "a.log", lambda knee, code: -29.9)
    _, misses = st.make_table([("tt", log)], -30.0, "test run")
    assert misses == 21
    log = write_log(tmp_path / "b.log", lambda knee, code: -30.1)
    _, misses = st.make_table([("tt", log)], -30.0, "test run")
    assert misses == 0


def test_missing_code_fails(tmp_path):
    log = write_log(tmp_path / "a.log", lambda knee, code: -35.0, skip=("1.3", 17))
    with pytest.raises(st.SweepError, match="knee 1.3 code 17"):
        st.make_table([("tt", log)], -30.0, "test run")


def test_garbled_line_fails(tmp_path):
    log = write_log(tmp_path / "a.log", lambda knee, code: -35.0,
                    extra="vknee 1.0 code 4: ilaser 2e-3 A, worst to 10 MHz dB\n")
    with pytest.raises(st.SweepError, match="unreadable"):
        st.make_table([("tt", log)], -30.0, "test run")


def test_not_a_number_fails(tmp_path):
    log = write_log(tmp_path / "a.log",
                    lambda knee, code: "nan" if (knee, code) == ("1.0", 12) else -35.0)
    with pytest.raises(st.SweepError, match="not a number"):
        st.make_table([("tt", log)], -30.0, "test run")


def test_missing_log_fails(tmp_path):
    with pytest.raises(st.SweepError, match="no run log"):
        st.make_table([("tt", tmp_path / "none.log")], -30.0, "test run")


def test_main_rejects_bad_argument(tmp_path):
    assert st.main(["just-a-path", "--run", "x", "-o", str(tmp_path / "t.md")]) == 1
    assert not (tmp_path / "t.md").exists()


def test_main_writes_table_with_misses(tmp_path):
    log = write_log(tmp_path / "a.log", lambda knee, code: -25.0 if code == 6 else -35.0)
    out = tmp_path / "t.md"
    assert st.main([f"tt={log}", "--run", "test run", "-o", str(out)]) == 0
    assert "**-25.0 miss**" in out.read_text()
    assert "1 of 21 values miss the limit" in out.read_text()
