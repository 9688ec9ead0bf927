"""Fit the Verilog-A model of clibias from block runs and compare it with the transistors."""

import csv
import json
import math
from pathlib import Path

import numpy as np

FULL_SCALE = 12e-3
LSB = 0.5e-3
VCREF = 1.2
VDD2REF = 2.45
DAC_BITS = (1, 2, 4, 8, 16)
KNEE_CODES = (0, 60)
COMPARED_CODES = (4, 14, 24)
COMPARED_KNEES = ("1.0", "1.3")

# Plausible range of each parameter, with the bit weights per unit and the knee at 27 C. The fit
# holds a parameter at the edge of its range, so a circuit that has left the model's equations
# shows as a miss in the comparison instead of being fitted away.
RANGES = {
    "unit": (0.8, 1.25),
    "lambda": (0.0, 0.02),
    "vsat": (0.01, 0.3),
    "tcdac": (-3e-3, 3e-3),
    "vk27": (0.95, 1.05),
    "vstep": (4.5e-3, 5.5e-3),
    "tcstep_rel": (-2e-3, 2e-3),
    "rrep": (16.0, 24.0),
    "kvdd2": (-0.01, 0.01),
    "tcrep": (-3e-3, -1e-3),
    "voff": (-2e-3, 2e-3),
    "aloop": (1e2, 1e9),
    "rt": (40.0, 60.0),
}

# reported only
UNIT_SPREAD_PCT = 3.0
DAC_RESIDUAL = 1e-3
REPLICA_RESIDUAL = 1e-3


class FitError(Exception):
    pass


def sweep(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return [start + index * step for index in range(count)]


def read_wrdata(path, columns, scale):
    """Read an ngspice wrdata table with vector names; return its columns by name.

    The scale (first column) must hold exactly the given sweep values, so a run that stopped
    early or wrote another analysis is refused.
    """
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise FitError(f"{path}: empty")
    header = [name.lower() for name in lines[0]]
    if header[1:] != [name.lower() for name in columns]:
        raise FitError(f"{path}: columns {header[1:]}, expected {list(columns)}")
    rows = lines[1:]
    if len(rows) != len(scale):
        raise FitError(f"{path}: {len(rows)} rows, expected {len(scale)}")
    table = {name: [] for name in ["scale", *columns]}
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(header):
            raise FitError(f"{path}: line {number} has {len(fields)} fields")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}: line {number} is not numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{path}: line {number} is not finite")
        for name, value in zip(table, values):
            table[name].append(value)
    for got, want in zip(table["scale"], scale):
        if abs(got - want) > 1e-6 * max(1.0, abs(want)):
            raise FitError(f"{path}: sweep value {got}, expected {want}")
    return {name: np.array(values) for name, values in table.items()}


def fit_dac(curves, vcref=VCREF, lsb=LSB):
    """Fit I = lsb * w * (1 + lambda (V - vcref)) tanh(V / vsat) to single-bit curves.

    curves maps each bit's code to (cathode voltages, currents). Returns the weights, the
    common relative output conductance lambda and vsat, with the worst relative misfit.
    """
    if sorted(curves) != sorted(DAC_BITS):
        raise FitError(f"DAC curves for codes {sorted(curves)}, expected {list(DAC_BITS)}")

    def solve(vsat):
        scales, slopes = {}, {}
        for code, (volts, amps) in curves.items():
            design = np.column_stack([np.ones_like(volts), volts - vcref])
            flat = amps / np.tanh(volts / vsat)
            (scale, slope), *_ = np.linalg.lstsq(design, flat, rcond=None)
            scales[code], slopes[code] = scale, slope
        lam = sum(slopes.values()) / sum(scales.values())
        worst = 0.0
        for code, (volts, amps) in curves.items():
            model = scales[code] * (1 + lam * (volts - vcref)) * np.tanh(volts / vsat)
            worst = max(worst, float(np.max(np.abs(model - amps))) / abs(scales[code]))
        return worst, scales, lam

    # golden-section search on log(vsat)
    low, high = math.log(0.005), math.log(0.5)
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if solve(math.exp(left))[0] < solve(math.exp(right))[0]:
            high = right
        else:
            low = left
    vsat = math.exp((low + high) / 2)
    worst, scales, lam = solve(vsat)
    gain = lsb * math.tanh(vcref / vsat)
    weights = {code: scales[code] / gain for code in DAC_BITS}
    return {"weights": weights, "lambda": lam, "vsat": vsat, "residual": worst}


def fit_line(x, y):
    """Least-squares slope and intercept."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 2 or np.ptp(x) == 0:
        raise FitError("a line needs two distinct points")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def fit_replica(samples, tref, vdd2ref=VDD2REF):
    """Fit Vlr = vk0 + (vstep + tcstep dT) knee + rrep I + kvdd2 (Vdd2 - vdd2ref) + tcrep dT.

    samples holds (knee code, DAC current, Vdd2, temperature, Vlr) tuples; dT = T - tref.
    """
    data = np.array(samples, float)
    if data.ndim != 2 or data.shape[1] != 5:
        raise FitError("replica samples need knee, current, Vdd2, temperature and Vlr")
    knee, current, vdd2, temp, vlr = data.T
    design = np.column_stack([np.ones_like(knee), knee, current, vdd2 - vdd2ref, temp - tref,
                              knee * (temp - tref)])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise FitError("replica runs do not separate knee, current, Vdd2 and temperature")
    terms, *_ = np.linalg.lstsq(design, vlr, rcond=None)
    residual = float(np.max(np.abs(design @ terms - vlr)))
    vk0, vstep, rrep, kvdd2, tcrep, tcstep = (float(term) for term in terms)
    return {"vk0": vk0, "vstep": vstep, "rrep": rrep, "kvdd2": kvdd2, "tcrep": tcrep,
            "tcstep": tcstep, "tref": tref, "vdd2ref": vdd2ref, "residual": residual}


def fit_regulator(offsets, loads):
    """Offset from the unloaded Vdd2 sweeps, loop gain and Rt from the load sweeps.

    offsets: arrays of Vz - Vrep without load. loads: (Vz - Vrep, load current out of Vz,
    Vz - Vcath) array triples. The error falls by Rt / aloop for each ampere of load.
    """
    unloaded = np.concatenate([np.asarray(errors, float) for errors in offsets])
    voff = float(np.mean(unloaded))
    spread = float(np.ptp(unloaded))
    rts, routs = [], []
    for errors, currents, drops in loads:
        rts.append(fit_line(currents, drops)[0])
        routs.append(-fit_line(currents, errors)[0])
    rt = float(np.mean(rts))
    rout = float(np.mean(routs))
    if rout <= 0:
        raise FitError(f"regulator error rises with load ({-rout:.3g} V/A): the loop is not negative")
    return {"voff": voff, "voff_spread": spread, "rt": rt, "aloop": rt / rout}


def hold_in_range(params):
    """Return the parameters held to their ranges, and a message for each one that was moved."""
    held, moved = dict(params), []

    def clamp(label, value):
        if not math.isfinite(value):
            raise FitError(f"{label} is not a number")
        low, high = RANGES["unit" if label.startswith("unit") else label]
        kept = min(max(value, low), high)
        if kept != value:
            moved.append(f"{label} {value:.6g} held at {kept:g}")
        return kept

    for index, code in enumerate(DAC_BITS):
        held[f"w{index}"] = code * clamp(f"unit{index}", params[f"w{index}"] / code)
    for name in ("lambda", "vsat", "tcdac", "vstep", "rrep", "kvdd2", "tcrep", "voff", "aloop", "rt"):
        held[name] = clamp(name, params[name])
    held["tcstep"] = clamp("tcstep_rel", params["tcstep"] / params["vstep"]) * params["vstep"]
    vk27 = params["vk0"] + params["tcrep"] * (27.0 - params["tref"])
    held["vk0"] = params["vk0"] + clamp("vk27", vk27) - vk27
    return held, moved


def diagnose(figures, residuals):
    """Messages for a spread of the units between bits, or a law that misses its block runs."""
    notes = []
    if not figures["unit_spread_pct"] <= UNIT_SPREAD_PCT:
        notes.append(f"units differ by {figures['unit_spread_pct']:.3g}% between bits")
    if not residuals["dac_relative"] <= DAC_RESIDUAL:
        notes.append(f"DAC law misses a block run by {100 * residuals['dac_relative']:.3g}%")
    if not residuals["replica_v"] <= REPLICA_RESIDUAL:
        notes.append(f"replica law misses a block run by {1e3 * residuals['replica_v']:.3g} mV")
    return notes


def model_parameters(dac, replica, regulator, tcdac):
    params = {"ilsb": LSB, "vcref": VCREF, "lambda": dac["lambda"], "vsat": dac["vsat"],
              "tcdac": tcdac}
    for index, code in enumerate(DAC_BITS):
        params[f"w{index}"] = dac["weights"][code]
    for name in ("vk0", "vstep", "tcstep", "rrep", "kvdd2", "vdd2ref", "tcrep", "tref"):
        params[name] = replica[name]
    for name in ("voff", "aloop", "rt"):
        params[name] = regulator[name]
    return params


def model_card(params, name="clibias_fit"):
    fields = " ".join(f"{key}={value:.9g}" for key, value in params.items())
    return f".model {name} clibias {fields}\n"


def worst_difference(pairs):
    """Largest |model - transistors| over all conditions, as a share of full scale in percent.

    pairs maps a condition to (transistor currents, model currents). Returns the share and
    the condition where it occurs.
    """
    if not pairs:
        raise FitError("no curves to compare")
    worst, where = -1.0, None
    for condition, (transistors, model) in pairs.items():
        transistors, model = np.asarray(transistors, float), np.asarray(model, float)
        if transistors.shape != model.shape or transistors.size == 0:
            raise FitError(f"{condition}: curves of unequal length")
        difference = float(np.max(np.abs(model - transistors)))
        if difference > worst:
            worst, where = difference, condition
    return 100.0 * worst / FULL_SCALE, where


def read_blocks(folder, temp, vdd2):
    """Read the block runs: single-bit DAC curves, replica samples and the DAC's tempco."""
    folder = Path(folder)
    cathode = sweep(0.6, 1.8, 0.1)
    at_ref = min(range(len(cathode)), key=lambda index: abs(cathode[index] - VCREF))
    supplies = sweep(2.2, 2.7, 0.25)
    temps = sweep(temp - 10, temp + 10, 10)

    curves, samples, tcdacs = {}, [], []
    for code in DAC_BITS:
        table = read_wrdata(folder / f"dac-k0-c{code}.txt", ("idac", "vlr"), cathode)
        curves[code] = (table["scale"], table["idac"])
        samples.append((0, table["idac"][at_ref], vdd2, temp, table["vlr"][at_ref]))
    for code in (4, 16):
        table = read_wrdata(folder / f"knee-k60-c{code}.txt", ("idac", "vlr"), [VCREF])
        samples.append((60, table["idac"][0], vdd2, temp, table["vlr"][0]))
    for knee in KNEE_CODES:
        table = read_wrdata(folder / f"vdd2-k{knee}-c16.txt", ("idac", "vlr"), supplies)
        for supply, current, vlr in zip(table["scale"], table["idac"], table["vlr"]):
            samples.append((knee, current, supply, temp, vlr))
        table = read_wrdata(folder / f"temp-k{knee}-c16.txt", ("idac", "vlr"), temps)
        for degrees, current, vlr in zip(table["scale"], table["idac"], table["vlr"]):
            samples.append((knee, current, vdd2, degrees, vlr))
        slope, _ = fit_line(table["scale"], table["idac"])
        tcdacs.append(slope / table["idac"][1])
    return curves, samples, float(np.mean(tcdacs))


def fit_all(folder, temp, vdd2):
    """Fit the model at one corner from the block runs in folder; return parameters and figures."""
    folder = Path(folder)
    curves, samples, tcdac = read_blocks(folder, temp, vdd2)
    dac = fit_dac(curves)
    replica = fit_replica(samples, tref=temp)

    offsets, loads = [], []
    for vlr in ("1.04", "1.54"):
        table = read_wrdata(folder / f"reg-vdd2-{vlr}.txt", ("verr",), sweep(2.2, 2.7, 0.25))
        offsets.append(table["verr"])
        table = read_wrdata(folder / f"reg-load-{vlr}.txt", ("verr", "iload", "vt"),
                            sweep(-0.01, 0.01, 0.005))
        loads.append((table["verr"], table["iload"], table["vt"]))
    regulator = fit_regulator(offsets, loads)

    units = [dac["weights"][code] / code for code in DAC_BITS]
    figures = {
        "unit_pu": float(np.mean(units)),
        "unit_spread_pct": 100.0 * (max(units) - min(units)) / float(np.mean(units)),
        "lambda": dac["lambda"],
        "vsat": dac["vsat"],
        "tcdac": tcdac,
        "vk27": replica["vk0"] + replica["tcrep"] * (27.0 - temp),
        "vstep": replica["vstep"],
        "rrep": replica["rrep"],
        "kvdd2": replica["kvdd2"],
        "tcrep": replica["tcrep"],
        "tcstep_rel": replica["tcstep"] / replica["vstep"],
        "voff": regulator["voff"],
        "voff_spread": regulator["voff_spread"],
        "aloop": regulator["aloop"],
        "rt": regulator["rt"],
    }
    params = model_parameters(dac, replica, regulator, tcdac)
    residuals = {"dac_relative": dac["residual"], "replica_v": replica["residual"]}
    return params, figures, residuals


def compare_folder(folder):
    """Read the transistor and model curves and return the worst share and the rows."""
    folder = Path(folder)
    supplies = sweep(2.2, 2.7, 0.1)
    pairs, rows = {}, []
    for knee in COMPARED_KNEES:
        for code in COMPARED_CODES:
            condition = f"vknee {knee} code {code}"
            transistors = read_wrdata(folder / f"core-k{knee}-c{code}.txt", ("ilaser",), supplies)
            model = read_wrdata(folder / f"model-k{knee}-c{code}.txt", ("ilaser",), supplies)
            pairs[condition] = (transistors["ilaser"], model["ilaser"])
            for vdd2, ours, theirs in zip(supplies, model["ilaser"], transistors["ilaser"]):
                rows.append({"vknee": knee, "code": code, "vdd2": f"{vdd2:.2f}",
                             "ilaser_transistors": f"{theirs:.9g}", "ilaser_model": f"{ours:.9g}",
                             "difference_fs_pct": f"{100 * (ours - theirs) / FULL_SCALE:.5f}"})
    share, where = worst_difference(pairs)
    return share, where, rows


def write_fit(folder, held, fitted, moved, figures, residuals, notes):
    folder = Path(folder)
    (folder / "clibias_fit.spice").write_text(model_card(held))
    record = {"parameters": held, "fitted": fitted, "held": moved, "figures": figures,
              "residuals": residuals, "notes": notes}
    (folder / "fit.json").write_text(json.dumps(record, indent=2) + "\n")


def write_comparison(folder, rows):
    with open(Path(folder) / "comparison.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
