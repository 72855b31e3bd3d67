#!/usr/bin/env python3
"""Long-run solver settings against a reference run of the same whole-core tone"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from analysis import measure  # noqa: E402
from scripts.rerun import copy_run, simulate  # noqa: E402

PERIOD_S = 325.52e-9
FIRST_EDGE_S = 10e-9
LONG_RUN = ".option klu reltol=2e-3 chgtol=1e-13 abstol=1e-9 method=gear"

# Settings under test: tolerance options, step limit, xtrtol
VARIANTS = {
    "reference_gear": (".option method=gear", "1n", None),
    "reference_trap": (".option method=trap", "1n", None),
    "long_run_gear": (LONG_RUN, "5n", 7),
    "long_run_trap": (LONG_RUN.replace("gear", "trap"), "5n", 7),
}


def prepare(base, folder, cycles, options, step, xtrtol):
    """Copy a prepared run folder and set the cycles, options, step limit and xtrtol."""
    copy_run(base, folder, xtrtol)
    deck = (folder / "run.sp").read_text()
    if LONG_RUN not in deck:
        raise SystemExit(f"convergence: {base}/run.sp does not hold the long-run options")
    deck = deck.replace(LONG_RUN, options)
    deck = re.sub(r"^\.param cycles=\d+", f".param cycles={cycles}", deck, flags=re.M)
    deck = re.sub(r"^\.tran 0\.5n \{10n\+cycles\*period\} 0 5n", f".tran 0.5n {{10n+cycles*period}} 0 {step}",
                  deck, flags=re.M)
    if f" 0 {step}" not in deck:
        raise SystemExit("convergence: the deck's .tran line was not found")
    (folder / "run.sp").write_text(deck)


def log_errors(folder):
    """Exit status and error lines of a finished run, read from its log."""
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.search(r"error|time reversal", line, re.I)]
    return (0 if "Total analysis time" in text else 1), errors


def cycle_means(folder, cycles):
    time, columns = measure.read_columns(folder / "bit_probe.txt", 21)
    vd = columns[0]
    return measure.cycle_means(time, vd, PERIOD_S, FIRST_EDGE_S, cycles)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("base", type=Path, help="run folder of the bit_probe bench that signoff prepared")
    parser.add_argument("out", type=Path)
    parser.add_argument("--cycles", type=int, default=300)
    parser.add_argument("--skip", type=int, default=64)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--compare-only", action="store_true", help="read the runs already in out")
    args = parser.parse_args()

    folders = {name: args.out / name for name in VARIANTS}
    if args.compare_only:
        outcomes = {name: log_errors(folder) for name, folder in folders.items()}
    else:
        for name, (options, step, xtrtol) in VARIANTS.items():
            prepare(args.base, folders[name], args.cycles, options, step, xtrtol)
        with ThreadPoolExecutor(args.jobs) as pool:
            outcomes = dict(zip(folders, pool.map(simulate, folders.values())))

    failed = False
    for name, (code, errors) in outcomes.items():
        print(f"convergence: {name}: exit {code}, {len(errors)} error lines", flush=True)
        for line in errors[:5]:
            print(f"    {line}")
        failed |= code != 0 or bool(errors)
    # Compare cycle means after the start-up with each reference, failed runs included
    means = {name: cycle_means(folder, args.cycles - 1)[args.skip:] for name, folder in folders.items()}
    for reference in ("reference_gear", "reference_trap"):
        for name in VARIANTS:
            if name == reference:
                continue
            difference = means[name] - means[reference]
            in_band = 1e6 * np.sqrt(measure.in_band_error_power(difference - difference.mean(), 6e3))
            print(f"{name}_vs_{reference}_uv_rms_in_band = {in_band:.3f}")
            print(f"{name}_vs_{reference}_uv_rms = {1e6 * np.std(difference):.3f}")
            print(f"{name}_vs_{reference}_uv_mean = {1e6 * difference.mean():.3f}")
    if failed:
        print("convergence: a run failed or printed an error")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
