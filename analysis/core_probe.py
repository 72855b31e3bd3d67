"""Figures from the short whole-core probes"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_")
PERIOD_S = 325.52e-9
FIRST_EDGE_S = 10e-9


class ProbeError(Exception):
    pass


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ProbeError("SIGNOFF_DIR is not set")
    return Path(folder)


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def rusage_counts(text):
    """Newton iterations and time points of the last transient in an ngspice log."""
    counts = {}
    for key, label in (("iterations", "Transient iterations"), ("points", "Transient timepoints")):
        found = re.findall(rf"{label}\s*=\s*([0-9]+)", text)
        if not found:
            raise ProbeError(f"no '{label}' line in the log")
        counts[key] = int(found[-1])
    return counts


def netlist_lines(paths):
    """Logical lines of SPICE files: comments dropped, continuations joined, lower case."""
    lines = []
    for path in paths:
        for raw in Path(path).read_text(errors="replace").splitlines():
            text = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:].strip()
            else:
                lines.append(text)
    return [line.lower() for line in lines]


def parse_netlist(lines):
    """Subcircuit definitions and top-level instances; only X instances are kept."""
    subcircuits = {}
    top = []
    current = None
    skipping = False
    for line in lines:
        words = line.split()
        if words[0] == ".control":
            skipping = True
        elif words[0] == ".endc":
            skipping = False
        elif skipping:
            continue
        elif words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = subcircuits.setdefault(words[1], {"ports": ports, "instances": []})
        elif words[0] == ".ends":
            current = None
        elif words[0].startswith("x"):
            nodes = []
            for word in words[1:]:
                if "=" in word:
                    break
                nodes.append(word)
            instance = {"name": words[0], "nodes": nodes[:-1], "cell": nodes[-1]}
            (current["instances"] if current is not None else top).append(instance)
    return subcircuits, top


def flatten_mos(subcircuits, instances, prefix="", mapping=None):
    """Every kit MOS under the given instances, with flat node names for d, g, s and b."""
    mapping = mapping or {}
    devices = []
    for instance in instances:
        nodes = [mapping.get(node, prefix + node if node != "0" else "0") for node in instance["nodes"]]
        path = prefix + instance["name"]
        if MOS_MODEL.match(instance["cell"]):
            devices.append({"name": path, "nodes": nodes[:4]})
        elif instance["cell"] in subcircuits:
            cell = subcircuits[instance["cell"]]
            inner = dict(zip(cell["ports"], nodes))
            devices += flatten_mos(subcircuits, cell["instances"], path + ".", inner)
    return devices


def read_raw(path):
    """Real transient data of an ngspice binary raw file, keyed by lower-case node name."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ProbeError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
    start = header.index("Variables:") + 1
    names = [header[start + index].split()[1].lower() for index in range(count)]
    values = np.frombuffer(data, dtype="<f8", count=count * points, offset=marker + 8)
    values = values.reshape(points, count).T
    record = {}
    for name, column in zip(names, values):
        match = re.fullmatch(r"v\((.*)\)", name)
        record[match.group(1) if match else name] = column
    return record


def terminal_stress(devices, record, start_s):
    """Largest gate-source, gate-drain and drain-source voltage of each device after start_s."""
    time = record["time"]
    window = time >= start_s
    zero = np.zeros(int(window.sum()))
    results = []
    for device in devices:
        try:
            drain, gate, source, bulk = (zero if node == "0" else record[node][window] for node in device["nodes"])
        except KeyError as error:
            raise ProbeError(f"node {error} of {device['name']} was not saved") from error
        pairs = {"gs": gate - source, "gd": gate - drain, "ds": drain - source, "gb": gate - bulk}
        peaks = {pair: float(np.max(np.abs(value))) for pair, value in pairs.items()}
        worst = max(("gs", "gd", "ds"), key=peaks.get)
        index = int(np.argmax(np.abs(pairs[worst])))
        results.append({"name": device["name"], "pair": worst, "volts": peaks[worst],
                        "time": float(time[window][index]), "gate_bulk": peaks["gb"]})
    return results


def cost(folder, args):
    log = folder / "run.log"
    print(f"cost: reading {log}", flush=True)
    counts = rusage_counts(log.read_text(errors="replace"))
    report("tran_iterations", counts["iterations"])
    report("tran_points", counts["points"])
    report("iterations_per_point", counts["iterations"] / counts["points"])


def stress(folder, args):
    netlists = [folder / "run.sp", folder / "cells.spice"]
    print(f"stress: reading {', '.join(str(path) for path in netlists)}", flush=True)
    subcircuits, top = parse_netlist(netlist_lines(path for path in netlists if path.exists()))
    devices = [device for device in flatten_mos(subcircuits, top) if device["name"].startswith(args.under)]
    if not devices:
        raise ProbeError(f"no MOS devices under {args.under} in the netlist")
    print(f"stress: {len(devices)} MOS devices, reading {folder / args.raw}", flush=True)
    results = terminal_stress(devices, read_raw(folder / args.raw), args.from_s)

    # Name the worst devices
    results.sort(key=lambda result: result["volts"], reverse=True)
    for result in results[:args.show]:
        print(f"stress: {result['name']} {result['pair']} {result['volts']:.4f} V at {result['time'] * 1e9:.2f} ns",
              flush=True)

    # Report gate to bulk apart, since a bootstrapped switch's channel shields its oxide from the bulk
    boosted = max(results, key=lambda result: result["gate_bulk"])
    print(f"stress: largest gate-bulk voltage {boosted['gate_bulk']:.4f} V at {boosted['name']}", flush=True)
    report("max_terminal_v", results[0]["volts"])
    report("max_gate_bulk_v", boosted["gate_bulk"])


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, by linear interpolation."""
    above = value > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def element_charges(record, skip, before_s=0.3e-9):
    """Settled plate-voltage error of each element in each cycle, in percent of the reference difference."""
    time = record["time"]
    supply = float(np.median(record["vdd"]))
    half = supply / 2
    node = "xbench.xcore."

    def at(name, instant):
        return float(np.interp(instant, time, record[name]))

    # End of each phase: just before its top-plate switch opens
    ends_1 = crossings(time, record[node + "ph1e"], half, rising=False) - before_s
    ends_2 = crossings(time, record[node + "ph2e"], half, rising=False) - before_s
    ends_2 = np.array([next((end for end in ends_2 if end > first), np.nan) for first in ends_1])
    cycles = [(first, second) for first, second in zip(ends_1[skip:], ends_2[skip:]) if np.isfinite(second)]
    if len(cycles) < 8:
        raise ProbeError(f"only {len(cycles)} whole cycles after the first {skip}")

    results = []
    for element in range(8):
        bits = []
        errors = []
        for first, second in cycles:
            bit = at(f"{node}xselect.bit{element}", first) > half
            swing = at("xbench.vrefp", first) - at("xbench.vrefn", first)
            worst = 0.0
            for side, summing, high in (("p", "sumn", bit), ("n", "sump", not bit)):
                top = f"{node}xarray.top_{side}{element}"
                bottom = f"{node}xarray.bot_{side}{element}"
                sampled_ref = "xbench.vrefp" if high else "xbench.vrefn"
                dumped_ref = "xbench.vrefn" if high else "xbench.vrefp"
                actual = (at(bottom, first) - at(top, first)) - (at(bottom, second) - at(top, second))
                ideal = (at(sampled_ref, first) - at("xbench.vcmi", first)) - (
                    at(dumped_ref, second) - at(node + summing, second))
                worst = max(worst, abs(actual - ideal) / swing * 100)
            bits.append(bit)
            errors.append(worst)
        toggled = [error for index, error in enumerate(errors) if index > 0 and bits[index] != bits[index - 1]]
        results.append({"element": element, "worst": max(errors), "toggles": len(toggled),
                         "worst_toggled": max(toggled) if toggled else float("nan")})
    return results, len(cycles)


def latch_gaps(record, start_s):
    """Time from each latched-bit change to the nearest reference-switch edge, PH1D rising or PH2D falling."""
    time = record["time"]
    half = float(np.median(record["vdd"])) / 2
    rises = crossings(time, record["xbench.xcore.ph1d"], half, rising=True)
    falls = crossings(time, record["xbench.xcore.ph2d"], half, rising=False)
    gaps = []
    for element in range(8):
        value = record[f"xbench.xcore.xselect.bit{element}"]
        changes = np.concatenate((crossings(time, value, half, True), crossings(time, value, half, False)))
        for change in changes[changes > start_s]:
            after = rises[rises > change]
            before = falls[falls < change]
            if after.size == 0 or before.size == 0:
                continue
            gaps.append(min(after[0] - change, change - before[-1]))
    if not gaps:
        raise ProbeError("no latched bit changed after the start")
    return gaps


def charge(folder, args):
    path = folder / args.raw
    print(f"charge: reading {path}", flush=True)
    record = read_raw(path)
    results, cycles = element_charges(record, args.skip)
    print(f"charge: {cycles} cycles after {args.skip} of start", flush=True)
    for result in results:
        print(f"charge: element {result['element']} worst {result['worst']:.4f}% of a unit's swing, "
              f"{result['toggles']} toggles, worst toggled {result['worst_toggled']:.4f}%", flush=True)
    gaps = latch_gaps(record, FIRST_EDGE_S + args.skip * PERIOD_S)
    print(f"charge: {len(gaps)} latched-bit changes", flush=True)
    report("charge_error_max_pct", max(result["worst"] for result in results))
    report("charge_error_toggled_max_pct", max(result["worst_toggled"] for result in results
                                               if result["toggles"]))
    report("latch_to_switch_ns", min(gaps) * 1e9)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="probe", required=True)

    command = commands.add_parser("cost")
    command.set_defaults(handler=cost)

    command = commands.add_parser("stress")
    command.add_argument("--raw", default="device_stress.raw")
    command.add_argument("--from-s", type=float, default=335.52e-9)
    command.add_argument("--show", type=int, default=10)
    command.add_argument("--under", default="xbench.xcore.", help="instance path of the core; bench parts are not counted")
    command.set_defaults(handler=stress)

    command = commands.add_parser("charge")
    command.add_argument("--raw", default="element_charge.raw")
    command.add_argument("--skip", type=int, default=8)
    command.set_defaults(handler=charge)

    args = parser.parse_args(argv)
    try:
        args.handler(run_dir(), args)
    except (ProbeError, OSError) as error:
        print(f"{args.probe}: measurement failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
