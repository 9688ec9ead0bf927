import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_fit  # noqa: E402

CASES = Path(__file__).parent / "cases" / "model"
CATHODE = model_fit.sweep(0.6, 1.8, 0.1)

KNOWN = {"lambda": 0.0046, "vsat": 0.17, "weights": {1: 1.01, 2: 2.03, 4: 4.05, 8: 8.1, 16: 16.2},
         "vk0": 1.002, "vstep": 4.97e-3, "rrep": 19.6, "kvdd2": -4.5e-4, "tcrep": -2.06e-3,
         "tcstep": -1e-6, "voff": -23e-6, "aloop": 1.3e5, "rt": 50.3, "tcdac": -3.2e-4}


def dac_current(code, volts, temp=27.0, tref=27.0):
    weight = sum(KNOWN["weights"][bit] for bit in model_fit.DAC_BITS if code & bit)
    volts = np.asarray(volts, float)
    return (model_fit.LSB * weight * (1 + KNOWN["tcdac"] * (temp - tref))
            * (1 + KNOWN["lambda"] * (volts - model_fit.VCREF)) * np.tanh(volts / KNOWN["vsat"]))


def replica_voltage(knee, current, vdd2, temp, tref=27.0):
    return (KNOWN["vk0"] + (KNOWN["vstep"] + KNOWN["tcstep"] * (temp - tref)) * knee
            + KNOWN["rrep"] * current + KNOWN["kvdd2"] * (vdd2 - model_fit.VDD2REF)
            + KNOWN["tcrep"] * (temp - tref))


def write_table(path, scale, columns):
    names = " ".join(columns)
    lines = [f" sweep {names}"]
    for index, value in enumerate(scale):
        lines.append(" ".join(f"{number:.12e}" for number in [value, *(c[index] for c in columns.values())]))
    path.write_text("\n".join(lines) + "\n")


def write_blocks(folder, temp=27.0, vdd2=2.5):
    """The block runs' tables as the decks write them, from the known parameters."""
    for code in model_fit.DAC_BITS:
        amps = dac_current(code, CATHODE, temp)
        at_ref = dac_current(code, [model_fit.VCREF], temp)[0]
        volts = [replica_voltage(0, at_ref, vdd2, temp)] * len(CATHODE)
        write_table(folder / f"dac-k0-c{code}.txt", CATHODE, {"idac": amps, "vlr": volts})
    for code in (4, 16):
        amps = dac_current(code, [model_fit.VCREF], temp)
        write_table(folder / f"knee-k60-c{code}.txt", [model_fit.VCREF],
                    {"idac": amps, "vlr": [replica_voltage(60, amps[0], vdd2, temp)]})
    supplies = model_fit.sweep(2.2, 2.7, 0.25)
    temps = model_fit.sweep(temp - 10, temp + 10, 10)
    for knee in (0, 60):
        amps = [dac_current(16, [model_fit.VCREF], temp)[0]] * 3
        write_table(folder / f"vdd2-k{knee}-c16.txt", supplies,
                    {"idac": amps, "vlr": [replica_voltage(knee, amps[0], s, temp) for s in supplies]})
        amps = [dac_current(16, [model_fit.VCREF], t)[0] for t in temps]
        write_table(folder / f"temp-k{knee}-c16.txt", temps,
                    {"idac": amps, "vlr": [replica_voltage(knee, a, vdd2, t) for a, t in zip(amps, temps)]})
    steps = model_fit.sweep(-0.01, 0.01, 0.005)
    for vlr in ("1.04", "1.54"):
        write_table(folder / f"reg-vdd2-{vlr}.txt", supplies, {"verr": [KNOWN["voff"]] * 3})
        loads = [-step / KNOWN["rt"] for step in steps]
        errors = [KNOWN["voff"] - load * KNOWN["rt"] / KNOWN["aloop"] for load in loads]
        write_table(folder / f"reg-load-{vlr}.txt", steps,
                    {"verr": errors, "iload": loads, "vt": [load * KNOWN["rt"] for load in loads]})


def test_dac_fit_returns_known_curve():
    curves = {code: (np.array(CATHODE), dac_current(code, CATHODE)) for code in model_fit.DAC_BITS}
    fit = model_fit.fit_dac(curves)
    assert fit["lambda"] == pytest.approx(KNOWN["lambda"], rel=0.02)
    assert fit["vsat"] == pytest.approx(KNOWN["vsat"], rel=0.05)
    for code, weight in KNOWN["weights"].items():
        assert fit["weights"][code] == pytest.approx(weight, rel=1e-4)
    assert fit["residual"] < 1e-6


def test_dac_fit_follows_a_falling_curve():
    curves = {code: (np.array(CATHODE), dac_current(code, CATHODE) * (1 - 0.02 * (np.array(CATHODE) - 1.2)))
              for code in model_fit.DAC_BITS}
    assert model_fit.fit_dac(curves)["lambda"] < -0.01


def test_replica_fit_returns_known_law():
    samples = []
    for knee in (0, 60):
        for current in (1e-3, 6e-3, 12e-3):
            for vdd2 in (2.2, 2.7):
                for temp in (17.0, 27.0, 37.0):
                    samples.append((knee, current, vdd2, temp, replica_voltage(knee, current, vdd2, temp)))
    fit = model_fit.fit_replica(samples, tref=27.0)
    for name in ("vk0", "vstep", "rrep", "kvdd2", "tcrep", "tcstep"):
        assert fit[name] == pytest.approx(KNOWN[name], rel=1e-3), name
    assert fit["residual"] < 1e-9


def test_replica_runs_that_do_not_separate_fail():
    samples = [(0, current, 2.5, 27.0, 1.0 + 20 * current) for current in (1e-3, 2e-3, 4e-3)]
    with pytest.raises(model_fit.FitError):
        model_fit.fit_replica(samples, tref=27.0)


def test_regulator_fit_and_a_positive_loop():
    currents = np.array([2e-4, 1e-4, 0.0, -1e-4, -2e-4])
    errors = KNOWN["voff"] - currents * KNOWN["rt"] / KNOWN["aloop"]
    fit = model_fit.fit_regulator([np.full(3, KNOWN["voff"])], [(errors, currents, currents * KNOWN["rt"])])
    assert fit["voff"] == pytest.approx(KNOWN["voff"], rel=1e-6)
    assert fit["rt"] == pytest.approx(KNOWN["rt"], rel=1e-6)
    assert fit["aloop"] == pytest.approx(KNOWN["aloop"], rel=1e-3)
    rising = KNOWN["voff"] + currents * KNOWN["rt"] / KNOWN["aloop"]
    with pytest.raises(model_fit.FitError):
        model_fit.fit_regulator([np.full(3, KNOWN["voff"])], [(rising, currents, currents * KNOWN["rt"])])


def test_fit_all_from_tables(tmp_path):
    write_blocks(tmp_path, temp=-20.0, vdd2=2.2)
    params, figures, residuals = model_fit.fit_all(tmp_path, -20.0, 2.2)
    cold = 1 + KNOWN["tcdac"] * -47
    assert params["tref"] == -20.0
    assert params["lambda"] == pytest.approx(KNOWN["lambda"], rel=0.02)
    assert params["w4"] == pytest.approx(KNOWN["weights"][16] * cold, rel=1e-4)
    assert params["tcdac"] == pytest.approx(KNOWN["tcdac"] / cold, rel=1e-3)
    assert params["rrep"] == pytest.approx(KNOWN["rrep"], rel=1e-3)
    assert params["tcrep"] == pytest.approx(KNOWN["tcrep"], rel=1e-3)
    assert params["vk0"] == pytest.approx(KNOWN["vk0"] - 47 * KNOWN["tcrep"], abs=1e-6)
    assert figures["vk27"] == pytest.approx(KNOWN["vk0"], abs=1e-6)
    assert params["aloop"] == pytest.approx(KNOWN["aloop"], rel=1e-3)
    assert model_fit.hold_in_range(params)[1] == []
    card = model_fit.model_card(params)
    assert card.startswith(".model clibias_fit clibias ") and " rrep=19.6" in card


def test_fit_all_without_a_run_fails(tmp_path):
    write_blocks(tmp_path)
    (tmp_path / "temp-k60-c16.txt").unlink()
    with pytest.raises(model_fit.FitError):
        model_fit.fit_all(tmp_path, 27.0, 2.5)


def fitted_params(tmp_path):
    write_blocks(tmp_path)
    return model_fit.fit_all(tmp_path, 27.0, 2.5)


def test_parameters_in_range_are_kept(tmp_path):
    params, figures, residuals = fitted_params(tmp_path)
    held, moved = model_fit.hold_in_range(params)
    assert moved == [] and held == pytest.approx(params)
    assert model_fit.diagnose(figures, residuals) == []


@pytest.mark.parametrize("name, value, kept", [("lambda", 0.055, 0.02), ("lambda", -0.005, 0.0),
                                               ("rrep", 9.8, 16.0), ("aloop", 20.0, 100.0),
                                               ("w4", 16 * 1.4, 16 * 1.25)])
def test_parameter_out_of_range_is_held(tmp_path, name, value, kept):
    params, _, _ = fitted_params(tmp_path)
    params[name] = value
    held, moved = model_fit.hold_in_range(params)
    assert held[name] == pytest.approx(kept)
    assert len(moved) == 1
    assert all(held[key] == pytest.approx(params[key]) for key in params if key != name)


def test_knee_is_held_at_27_degrees(tmp_path):
    params, _, _ = fitted_params(tmp_path)
    params["tref"] = -20.0
    params["vk0"] = 1.25 - 47 * KNOWN["tcrep"]
    held, moved = model_fit.hold_in_range(params)
    assert moved and moved[0].startswith("vk27 1.25")
    assert held["vk0"] == pytest.approx(1.05 - 47 * KNOWN["tcrep"])


def test_unfitted_parameter_fails(tmp_path):
    params, _, _ = fitted_params(tmp_path)
    params["vsat"] = math.nan
    with pytest.raises(model_fit.FitError):
        model_fit.hold_in_range(params)


def test_spread_units_and_missed_runs_are_reported(tmp_path):
    _, figures, residuals = fitted_params(tmp_path)
    figures["unit_spread_pct"] = 5.0
    residuals["replica_v"] = 2e-3
    assert model_fit.diagnose(figures, residuals) == [
        "units differ by 5% between bits", "replica law misses a block run by 2 mV"]


@pytest.mark.parametrize("first, second", [(0.01200, 0.01206), (0.01206, 0.01200)])
def test_worst_difference_in_both_orders(first, second):
    transistors = [0.012, 0.012]
    pairs = {"vknee 1.0 code 24": (transistors, [first, 0.012]),
             "vknee 1.3 code 24": (transistors, [0.012, second])}
    share, where = model_fit.worst_difference(pairs)
    assert share == pytest.approx(0.5)
    assert where == ("vknee 1.3 code 24" if second > first else "vknee 1.0 code 24")


def test_worst_difference_counts_either_sign():
    share, _ = model_fit.worst_difference({"a": ([0.002, 0.002], [0.002, 0.00194])})
    assert share == pytest.approx(0.5)


def test_read_wrdata():
    table = model_fit.read_wrdata(CASES / "dac-k0-c4.txt", ("idac", "vlr"), CATHODE)
    assert table["idac"][6] == pytest.approx(2.02768e-3, rel=1e-5)
    assert len(table["vlr"]) == 13


@pytest.mark.parametrize("change", [
    ("2.02167974e-03", "2.02l67974e-03"),
    ("2.02167974e-03", "nan"),
    (" 7.00000000e-01  2.02167974e-03  1.03909370e+00 \n", ""),
    ("1.03909370e+00 \n", "\n"),
    ("vlr", "vz"),
    ("7.00000000e-01", "7.50000000e-01"),
])
def test_garbled_table_fails(tmp_path, change):
    text = (CASES / "dac-k0-c4.txt").read_text()
    assert change[0] in text
    (tmp_path / "table.txt").write_text(text.replace(*change, 1))
    with pytest.raises(model_fit.FitError):
        model_fit.read_wrdata(tmp_path / "table.txt", ("idac", "vlr"), CATHODE)


def test_missing_or_empty_table_fails(tmp_path):
    with pytest.raises(model_fit.FitError):
        model_fit.read_wrdata(tmp_path / "absent.txt", ("idac", "vlr"), CATHODE)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(model_fit.FitError):
        model_fit.read_wrdata(tmp_path / "empty.txt", ("idac", "vlr"), CATHODE)


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model/run.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_bench_refuses_an_unknown_deck_name():
    bench = load_bench()
    assert bench.expand(".include $ROOT/a.spice\nforeach c 1 2\n  echo $c\n", {"ROOT": "/p"}) == \
        ".include /p/a.spice\nforeach c 1 2\n  echo $c\n"
    with pytest.raises(bench.BenchError):
        bench.expand(".include $SIGNOFF_HEDER\n", {"SIGNOFF_HEADER": "/h"})


def test_bench_needs_the_run_settings(monkeypatch):
    bench = load_bench()
    for name in bench.REQUIRED:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()


def test_bench_catches_a_failed_simulation_line():
    bench = load_bench()
    assert bench.FAILED_RUN.search("Error: no such vector i(vcath)")
    assert bench.FAILED_RUN.search("doAnalyses: TRAN:  Timestep too small")
    assert bench.FAILED_RUN.search("dc simulation(s) aborted")
    assert not bench.FAILED_RUN.search("Note: Starting dynamic gmin stepping")
