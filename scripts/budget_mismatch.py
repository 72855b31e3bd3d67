#!/usr/bin/env python3
"""Test mode with unit capacitors drawn at the budgeted mismatch, fixed seeds"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts.rerun import copy_run, simulate  # noqa: E402

UNIT = re.compile(r"^(X\S+ \S+ \S+ sky130_fd_pr__cap_mim_m3_1) w=([0-9.]+) l=([0-9.]+)(.*)$")


def perturb(cells, sigma, seed):
    """Scale each unit capacitor of dac_array by 1 + sigma x N(0, 1), through its width and length."""
    rng = np.random.default_rng(seed)
    lines = cells.splitlines()
    inside = False
    units = 0
    for index, line in enumerate(lines):
        if line.lower().startswith(".subckt dac_array "):
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        match = UNIT.match(line) if inside else None
        if match:
            scale = np.sqrt(1 + sigma * rng.standard_normal())
            width, length = float(match.group(2)) * scale, float(match.group(3)) * scale
            lines[index] = f"{match.group(1)} w={width:.6f} l={length:.6f}{match.group(4)}"
            units += 1
    if units != 16:
        raise SystemExit(f"budget_mismatch: found {units} unit capacitors in dac_array, expected 16")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("base", type=Path, help="run folder of the test_mode bench that signoff prepared")
    parser.add_argument("out", type=Path)
    parser.add_argument("--sigma", type=float, default=0.0025)
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3, 4, 5])
    parser.add_argument("--jobs", type=int, default=5)
    parser.add_argument("--vdd", default="1.8")
    args = parser.parse_args()

    folders = []
    for seed in args.seeds:
        folder = args.out / f"seed{seed}"
        copy_run(args.base, folder)
        (folder / "cells.spice").write_text(perturb((args.base / "cells.spice").read_text(), args.sigma, seed))
        folders.append(folder)
    with ThreadPoolExecutor(args.jobs) as pool:
        outcomes = list(pool.map(simulate, folders))

    # Read each seed's test mode as the bench's post script does
    failed = False
    for seed, folder, (code, errors) in zip(args.seeds, folders, outcomes):
        if code != 0 or errors:
            print(f"budget_mismatch: seed {seed}: exit {code}, {errors[:3]}")
            failed = True
            continue
        post = subprocess.run([sys.executable, "-m", "analysis.post", "test_mode"], capture_output=True, text=True,
                              env=dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=args.vdd))
        figure = re.search(r"element_error_pct = (\S+)", post.stdout)
        if post.returncode != 0 or not figure:
            print(f"budget_mismatch: seed {seed}: the measure failed: {post.stderr.strip()}")
            failed = True
            continue
        print(f"seed {seed}: element_error_pct = {figure.group(1)}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
