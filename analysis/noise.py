"""In-band noise estimate from the held-phase .noise runs"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from analysis.measure import MeasureError

ENTRY = re.compile(r"^\s*(onoise_total)([._](\S+))?\s*=\s*(\S+)\s*$")
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
CONSTANTS = ("kt", "cu", "cd", "ci", "cpar", "fclock", "fband")

# Blocks of the core whose switches set the sampled kT/C term
SWITCH_BLOCKS = ("xarray", "xfeedback")

UNITS_A_SIDE = 8


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def read_contributions(path):
    """Total output noise of one .noise run and the share of each whole device, in V rms."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    total = None
    entries = {}
    for line in lines:
        if not line.strip().startswith("onoise_total"):
            continue
        match = ENTRY.match(line)
        if not match:
            raise MeasureError(f"{path}: cannot parse '{line.strip()}'")
        try:
            value = float(match.group(4))
        except ValueError as error:
            raise MeasureError(f"{path}: cannot parse '{line.strip()}'") from error
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path}: {value} in '{line.strip()}'")
        if match.group(3) is None:
            total = value
        else:
            entries[match.group(3)] = value
    if total is None or total <= 0:
        raise MeasureError(f"{path}: no output noise total")
    if not entries:
        raise MeasureError(f"{path}: no device shares, so the run had no summary point")

    # Keep whole devices: a sub-source is named after its device plus one more field
    names = set(entries)
    devices = {}
    for name, value in entries.items():
        parts = [name.rsplit(separator, 1)[0] for separator in "._" if separator in name]
        if not any(part in names for part in parts):
            devices[name] = value
    summed = math.sqrt(sum(value ** 2 for value in devices.values()))
    if abs(summed - total) > 0.01 * total:
        raise MeasureError(f"{path}: device shares add to {summed:.4g} V, not the total {total:.4g} V")
    return total, devices


def block_of(device):
    """Block of the core that holds a device, or None for the bench around it."""
    fields = device.split(".")
    for index, field in enumerate(fields[:-1]):
        if re.fullmatch(r"xcore\d+", field):
            return fields[index + 1]
    return None


def split_shares(devices):
    """Root-sum-square of the amplifier's shares (every core device but the switches) and of the switches'."""
    amplifier = switches = 0.0
    for device, value in devices.items():
        block = block_of(device)
        if block is None:
            continue
        if block in SWITCH_BLOCKS:
            switches += value ** 2
        else:
            amplifier += value ** 2
    return math.sqrt(amplifier), math.sqrt(switches)


def read_values(path, names):
    """Named values of an ngspice print, each one finite."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    values = {}
    for line in lines:
        match = VALUE.match(line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise MeasureError(f"{path}: cannot parse '{line.strip()}'") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasureError(f"{path}: non-finite values in {values}")
    return values


def read_constants(path):
    values = read_values(path, CONSTANTS)
    if not all(value > 0 for value in values.values()):
        raise MeasureError(f"{path}: constants must be positive, got {values}")
    return values


def in_band_factor(pole, fclock, fband):
    """In-band power of a white per-cycle error through the lossy integrator, per unit of its variance.

    v[n+1] = p v[n] + e[n] turns a white e of variance s2 into a spectrum s2 / fclock / |1 - p exp(-j w)|^2,
    whose integral over |f| < fband is this factor times s2.
    """
    if not 0 < pole < 1:
        raise MeasureError(f"pole {pole} is not a stable low-pass")
    angle = math.atan((1 + pole) / (1 - pole) * math.tan(math.pi * fband / fclock))
    return 2 / (math.pi * (1 - pole ** 2)) * angle


def estimate(constants, band_ph2, sum_ph2, band_ph1, cd_ph1):
    """Figures of the estimate, in V rms, from the four runs' amplifier and switch shares."""
    cu, cd, ci, cpar = (constants[name] for name in ("cu", "cd", "ci", "cpar"))
    pole = 1 - cd / ci
    factor = in_band_factor(pole, constants["fclock"], constants["fband"])
    sampled_cap = UNITS_A_SIDE * cu + cd

    # Sampled kT/C: every unit and each Cd, sampled in both phases
    ktc_var = 2 * constants["kt"] * (2 * UNITS_A_SIDE * cu + 2 * cd) / ci ** 2
    ktc = math.sqrt(ktc_var * factor)

    # Amplifier noise that the switches sample to 1 GHz, once a cycle in each phase
    sum_amp, _ = split_shares(sum_ph2)
    cd_amp, _ = split_shares(cd_ph1)
    sampled = math.sqrt(((sampled_cap * sum_amp) ** 2 + (cd * cd_amp) ** 2) / ci ** 2 * factor)

    # Low-frequency amplifier noise, from held phase 2 at the gain of the switched circuit
    band_amp, _ = split_shares(band_ph2)
    held_gain = (ci + sampled_cap + cpar) / ci
    switched_gain = sampled_cap / cd
    low = band_amp * switched_gain / held_gain

    return {
        "noise_ktc_uvrms": ktc,
        "noise_sampled_uvrms": sampled,
        "noise_low_uvrms": low,
        "noise_sum_ph2_amp_uv": sum_amp,
        "noise_cd_ph1_amp_uv": cd_amp,
        "noise_band_ph2_amp_uvrms": band_amp,
        "noise_band_ph1_amp_uvrms": split_shares(band_ph1)[0],
        "noise_low_scale": switched_gain / held_gain,
        "noise_uvrms": math.sqrt(ktc ** 2 + sampled ** 2 + low ** 2),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        folder = Path(folder)
        print(f"noise: reading the .noise runs in {folder}", flush=True)
        constants = read_constants(folder / "noise_capacitors.txt")
        runs = []
        for name in ("noise_band_ph2", "noise_sum_ph2", "noise_band_ph1", "noise_cd_ph1"):
            total, devices = read_contributions(folder / f"{name}.txt")
            amplifier, switches = split_shares(devices)
            print(f"noise: {name}: {total * 1e6:.2f} uV, amplifier {amplifier * 1e6:.2f}, "
                  f"switches {switches * 1e6:.2f}", flush=True)
            runs.append(devices)
        figures = estimate(constants, *runs)
    except MeasureError as error:
        print(f"noise: estimate failed: {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in figures.items():
        report(name, value if name == "noise_low_scale" else value * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
