#!/usr/bin/env python3
"""Model bench: fit the Verilog-A model from block runs, then compare it with the transistors."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_fit  # noqa: E402

KIT = "ihp-sg13g2"
REQUIRED = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD2")
OUTPUTS = ("dac-k*.txt", "knee-k*.txt", "vdd2-k*.txt", "temp-k*.txt", "reg-*.txt", "core-k*.txt",
           "model-k*.txt", "fit.json", "clibias_fit.spice", "comparison.csv")
FAILED_RUN = re.compile(r"^\s*error\b|\berror:|aborted|timestep too small|singular matrix"
                        r"|no simulations run|unknown model type|couldn't be loaded", re.IGNORECASE)


class BenchError(Exception):
    pass


def environment():
    missing = [name for name in REQUIRED if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name}: {os.environ[name]} is missing")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd2 = float(os.environ["SIGNOFF_VDD2"])
    except ValueError:
        raise BenchError("SIGNOFF_TEMP and SIGNOFF_VDD2 must be numbers") from None
    return folder, temp, vdd2


def write_spiceinit(folder):
    """The kit's .spiceinit with its paths spelled out, on one thread."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
    source = kit / "libs.tech/ngspice/.spiceinit"
    if not source.is_file():
        raise BenchError(f"{source} is missing")
    text = source.read_text().replace("$PDK_ROOT/$PDK", str(kit))
    (folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")


def expand(text, values):
    """Put the run's paths in place of the deck's upper-case $NAMEs."""
    def value(match):
        name = match.group(1)
        if name not in values:
            raise BenchError(f"deck names ${name}, which the bench does not set")
        return str(values[name])
    return re.sub(r"\$([A-Z][A-Z_]*)\b", value, text)


def run_deck(name, folder, values):
    deck = folder / name
    deck.write_text(expand((BENCH / name).read_text(), values))
    log = folder / f"{deck.stem}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in log.read_text(errors="replace").splitlines():
        if FAILED_RUN.search(line):
            raise BenchError(f"{name}: {line.strip()} (see {log})")


def compile_model(folder):
    osdi = folder / "clibias.osdi"
    osdi.unlink(missing_ok=True)
    # OpenVAF targets the host's CPU unless told otherwise.
    result = subprocess.run(["openvaf", "--target_cpu", "generic", str(ROOT / "model/clibias.va"),
                             "-o", str(osdi)], cwd=folder, capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed, see {folder / 'openvaf.log'}")
    return osdi


def main():
    folder, temp, vdd2 = environment()

    # A run that writes nothing must not leave an earlier run's tables to be read.
    for pattern in OUTPUTS:
        for stale in folder.glob(pattern):
            stale.unlink()
    write_spiceinit(folder)
    osdi = compile_model(folder)
    values = {
        "SIGNOFF_HEADER": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        "SIGNOFF_NETLIST": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        "ROOT": ROOT,
        "OSDI": osdi,
        "MODEL_CARD": folder / "clibias_fit.spice",
        "TEMP_LOW": f"{temp - 10:g}",
        "TEMP_HIGH": f"{temp + 10:g}",
    }

    # block runs and fit
    run_deck("blocks.sp", folder, values)
    run_deck("regulator.sp", folder, values)
    fitted, figures, residuals = model_fit.fit_all(folder, temp, vdd2)
    params, held = model_fit.hold_in_range(fitted)
    notes = model_fit.diagnose(figures, residuals)
    model_fit.write_fit(folder, params, fitted, held, figures, residuals, notes)
    for name, value in figures.items():
        print(f"fit {name}: {value:.6g}", file=sys.stderr)
    for message in held + notes:
        print(f"model: {message}", file=sys.stderr)

    # comparison over Vdd2
    run_deck("core.sp", folder, values)
    run_deck("veriloga.sp", folder, values)
    share, where, rows = model_fit.compare_folder(folder)
    model_fit.write_comparison(folder, rows)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulation cpu time {cpu.ru_utime + cpu.ru_stime:.0f} s", file=sys.stderr)
    print(f"worst at {where}", file=sys.stderr)
    print(f"dac_lambda_pct_per_v = {100 * figures['lambda']:.4g}")
    print(f"dac_unit_spread_pct = {figures['unit_spread_pct']:.4g}")
    print(f"replica_rrep_ohm = {figures['rrep']:.4g}")
    print(f"replica_vstep_mv = {1e3 * figures['vstep']:.4g}")
    print(f"fit_held = {len(held)}")
    print(f"err_fs_pct = {share:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model_fit.FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
