"""Figures from the short whole-core probes"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

MOS_MODEL = re.compile(r"^sky130_fd_pr__(special_)?[np]fet_")
PASSIVE_MODEL = re.compile(r"^sky130_fd_pr__(cap_|res_|diode_)")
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


def log_count(text, label):
    """Last count that an ngspice log prints under label."""
    found = re.findall(rf"^{label}\s*=\s*(\S+)\s*$", text, flags=re.M)
    if not found:
        raise ProbeError(f"no '{label}' line in the log")
    if not found[-1].isdigit():
        raise ProbeError(f"'{label}' reads {found[-1]}")
    return int(found[-1])


def rusage_counts(text):
    """Newton iterations and time points of the last transient in an ngspice log."""
    for message in ("simulation(s) aborted", "Timestep too small", "time reversal"):
        if message.lower() in text.lower():
            raise ProbeError(f"the log reports '{message}'")
    counts = {"iterations": log_count(text, "Transient iterations"), "points": log_count(text, "Transient timepoints")}
    if counts["points"] < 1 or counts["iterations"] < counts["points"]:
        raise ProbeError(f"{counts['iterations']} iterations over {counts['points']} time points")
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
            if len(nodes) != 4:
                raise ProbeError(f"{path} has {len(nodes)} terminals, not four")
            devices.append({"name": path, "nodes": nodes})
        elif instance["cell"] in subcircuits:
            cell = subcircuits[instance["cell"]]
            if len(nodes) != len(cell["ports"]):
                raise ProbeError(f"{path} connects {len(nodes)} nodes to {instance['cell']}, "
                                 f"which has {len(cell['ports'])} ports")
            inner = dict(zip(cell["ports"], nodes))
            devices += flatten_mos(subcircuits, cell["instances"], path + ".", inner)
        elif not PASSIVE_MODEL.match(instance["cell"]):
            raise ProbeError(f"{path} is an instance of {instance['cell']}, which the netlist does not define")
    return devices


def schematic_mos_count(folder, cell):
    """MOS count of a cell flattened from the project's own schematics."""
    paths = sorted(Path(folder).glob("*.spice"))
    if not paths:
        raise ProbeError(f"no schematics in {folder}")
    subcircuits, _ = parse_netlist(netlist_lines(paths))
    if cell not in subcircuits:
        raise ProbeError(f"no subcircuit {cell} in {folder}")
    return len(flatten_mos(subcircuits, [{"name": "x", "nodes": subcircuits[cell]["ports"], "cell": cell}]))


def read_raw(path, end_s=None):
    """Real transient data of an ngspice binary raw file, keyed by lower-case node name.

    The record must be finite, start at 0 and, when end_s is given, reach the deck's stop time.
    """
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ProbeError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    try:
        flags = next(line for line in header if line.startswith("Flags:"))
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        start = header.index("Variables:") + 1
        names = [header[start + index].split()[1].lower() for index in range(count)]
    except (StopIteration, ValueError, IndexError) as error:
        raise ProbeError(f"{path}: unreadable header ({error})") from error
    if "real" not in flags or names[0] != "time":
        raise ProbeError(f"{path} is not a real transient record")
    if points < 2 or len(data) - marker - 8 < count * points * 8:
        raise ProbeError(f"{path} holds fewer than the {points} points its header gives")
    values = np.frombuffer(data, dtype="<f8", count=count * points, offset=marker + 8)
    values = values.reshape(points, count).T
    if not np.all(np.isfinite(values)):
        bad = sorted({names[index] for index in np.nonzero(~np.isfinite(values).all(axis=1))[0]})
        raise ProbeError(f"{path}: non-finite values in {', '.join(bad[:5])}")
    time = values[0]
    if np.any(np.diff(time) < 0) or time[0] > 1e-12:
        raise ProbeError(f"{path}: time does not run forward from 0")
    if end_s is not None and time[-1] < end_s * (1 - 1e-9):
        raise ProbeError(f"{path} ends at {time[-1]:.6g} s, before the deck's stop at {end_s:.6g} s")
    record = {}
    for name, column in zip(names, values):
        match = re.fullmatch(r"v\((.*)\)", name)
        record[match.group(1) if match else name] = column
    return record


def terminal_stress(devices, record, start_s):
    """Largest gate-source, gate-drain and drain-source voltage of each device after start_s."""
    time = record["time"]
    window = time >= start_s
    if window.sum() < 2:
        raise ProbeError(f"the record ends at {time[-1]:.6g} s, before the start at {start_s:.6g} s")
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
    text = log.read_text(errors="replace")
    counts = rusage_counts(text)

    # Every accepted step is at most the deck's step limit, so a run that stopped early has too few
    accepted = log_count(text, "Accepted timepoints")
    least = int((FIRST_EDGE_S + args.deck_cycles * PERIOD_S) / args.max_step_s)
    if accepted < least:
        raise ProbeError(f"{accepted} accepted time points cannot cover {args.deck_cycles} cycles "
                         f"in steps of at most {args.max_step_s:.3g} s")
    report("tran_iterations", counts["iterations"])
    report("tran_points", counts["points"])
    report("iterations_per_point", counts["iterations"] / counts["points"])


def stress(folder, args):
    netlists = [folder / "run.sp", folder / "cells.spice"]
    print(f"stress: reading {', '.join(str(path) for path in netlists)}", flush=True)
    subcircuits, top = parse_netlist(netlist_lines(netlists))
    devices = [device for device in flatten_mos(subcircuits, top) if device["name"].startswith(args.under)]

    # The core must hold as many MOS as its schematics, so that no device is left out
    expected = args.mos if args.mos is not None else schematic_mos_count(args.schematics, args.core)
    if len(devices) != expected:
        raise ProbeError(f"{len(devices)} MOS devices under {args.under} in the netlist, and the core has {expected}")
    print(f"stress: {len(devices)} MOS devices, reading {folder / args.raw}", flush=True)
    record = read_raw(folder / args.raw, FIRST_EDGE_S + args.deck_cycles * PERIOD_S)
    results = terminal_stress(devices, record, args.from_s)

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
        if name not in record:
            raise ProbeError(f"node {name} was not saved")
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
            if not swing > 0.1 * supply:
                raise ProbeError(f"reference difference of {swing:.4g} V at {first:.6g} s")
            sides = []
            for side, summing, high in (("p", "sumn", bit), ("n", "sump", not bit)):
                top = f"{node}xarray.top_{side}{element}"
                bottom = f"{node}xarray.bot_{side}{element}"
                sampled_ref = "xbench.vrefp" if high else "xbench.vrefn"
                dumped_ref = "xbench.vrefn" if high else "xbench.vrefp"
                actual = (at(bottom, first) - at(top, first)) - (at(bottom, second) - at(top, second))
                ideal = (at(sampled_ref, first) - at("xbench.vcmi", first)) - (
                    at(dumped_ref, second) - at(node + summing, second))
                sides.append(abs(actual - ideal) / swing * 100)
            worst = float(np.max(sides))
            if not np.isfinite(worst):
                raise ProbeError(f"element {element}: no finite plate error at {first:.6g} s")
            bits.append(bit)
            errors.append(worst)
        toggled = [error for index, error in enumerate(errors) if index > 0 and bits[index] != bits[index - 1]]
        if not toggled:
            raise ProbeError(f"element {element} never toggled in {len(cycles)} cycles")
        results.append({"element": element, "worst": max(errors), "toggles": len(toggled),
                         "worst_toggled": max(toggled)})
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
    record = read_raw(path, FIRST_EDGE_S + args.deck_cycles * PERIOD_S)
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
    command.add_argument("--deck-cycles", type=int, default=10, help="cycles the deck ran")
    command.add_argument("--max-step-s", type=float, default=5e-9, help="step limit of the deck's .tran")
    command.set_defaults(handler=cost)

    command = commands.add_parser("stress")
    command.add_argument("--raw", default="device_stress.raw")
    command.add_argument("--from-s", type=float, default=335.52e-9)
    command.add_argument("--show", type=int, default=10)
    command.add_argument("--under", default="xbench.xcore.", help="instance path of the core; bench parts are not counted")
    command.add_argument("--deck-cycles", type=int, default=24, help="cycles the deck ran")
    command.add_argument("--mos", type=int, default=None, help="MOS count of the core; default: from the schematics")
    command.add_argument("--schematics", default="circuits", help="folder of the project's schematics")
    command.add_argument("--core", default="dac_core", help="subcircuit of the core")
    command.set_defaults(handler=stress)

    command = commands.add_parser("charge")
    command.add_argument("--raw", default="element_charge.raw")
    command.add_argument("--skip", type=int, default=8)
    command.add_argument("--deck-cycles", type=int, default=40, help="cycles the deck ran")
    command.set_defaults(handler=charge)

    args = parser.parse_args(argv)
    try:
        args.handler(run_dir(), args)
    except KeyError as error:
        print(f"{args.probe}: measurement failed: {error} is not in the record", file=sys.stderr, flush=True)
        return 1
    except (ProbeError, OSError, ValueError) as error:
        print(f"{args.probe}: measurement failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
