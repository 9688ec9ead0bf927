import math
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Enables and DAC bits at 1.2 V logic, the knee bits at {knee}, cathode held at {cath}
DECK = """model check
.model fit clibias {params}
V1 vdd1 0 2.5
V2 vdd2 0 2.5
VL vddl 0 1.2
Vcath cath 0 {cath}
Ven en 0 {enable}
Vb3 b3 0 {bit}
Vb4 b4 0 1.2
Vknee knee 0 {knee}
Nclibias vdd1 vdd2 vddl 0 cath vz en en en 0 0 0 b3 b4 0 0 knee knee knee knee fit
.control
pre_osdi {osdi}
{analysis}
wrdata {out} -i(Vcath) v(vz)
.endc
.end
"""


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("va")
    target = folder / "clibias.osdi"
    subprocess.run(["openvaf", "--target_cpu", "generic", str(ROOT / "model/clibias.va"), "-o", str(target)],
                   check=True, capture_output=True)
    return target


def simulate(osdi, folder, analysis, cath=1.2, enable="1.2", bit=1.2, knee=0.0, params=""):
    out = folder / "out.txt"
    deck = folder / "check.sp"
    deck.write_text(DECK.format(params=params, cath=cath, enable=enable, bit=bit, knee=knee,
                                osdi=osdi, analysis=analysis, out=out))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [[float(x) for x in line.split()] for line in out.read_text().splitlines() if line.strip()]
    return [(row[0], row[1], row[3]) for row in rows]


def test_dac_and_replica_equations(osdi, tmp_path):
    # code 24 and knee code 60
    (_, current, vz), = simulate(osdi, tmp_path, "op", cath=1.7, knee=1.2,
                                 params="lambda=0.01 vsat=0.05")
    idac = 0.5e-3 * 24 * (1 + 0.01 * (1.7 - 1.2)) * math.tanh(1.7 / 0.05)
    vrep = 2.5 - (1.0 + 5e-3 * 60 + 20 * 0.5e-3 * 24)
    # The cathode source also feeds the termination, and the regulator lets Vz rise by
    # the termination's drop over the loop gain.
    assert current - (1.7 - vrep) / 50 == pytest.approx(idac, rel=1e-4)
    assert vz == pytest.approx(vrep + (1.7 - vrep) / 1e5, abs=1e-7)


def test_inputs_read_against_half_vddl(osdi, tmp_path):
    (_, half, _), = simulate(osdi, tmp_path, "op", bit=0.6, params="rt=1e9")
    (_, low, _), = simulate(osdi, tmp_path, "op", bit=0.5, params="rt=1e9")
    assert half == pytest.approx(0.5e-3 * 20, rel=1e-4)
    assert low == pytest.approx(0.5e-3 * 16, rel=1e-3)


def test_wake_up_is_first_order(osdi, tmp_path):
    rows = simulate(osdi, tmp_path, "tran 10n 1.5u 0 10n", enable="pwl(0 0 1n 1.2)",
                    params="tauwake=0.3u rt=1e9")
    final = 0.5e-3 * 24
    at_tau = min(rows, key=lambda row: abs(row[0] - 0.3e-6))[1]
    at_end = rows[-1][1]
    assert rows[0][1] == pytest.approx(0.0, abs=1e-6)
    assert at_tau == pytest.approx(final * (1 - math.exp(-1)), rel=0.03)
    assert at_end == pytest.approx(final * (1 - math.exp(-5)), rel=0.01)
