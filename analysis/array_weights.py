"""Element weights of the extracted DAC array"""

import argparse
import math
import os
import re
import sys
from collections import defaultdict

from analysis.core_probe import netlist_lines

ELEMENTS = 8
SIDES = ("p", "n")
SUMMING = ("sumn", "sump")
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
SWITCH_MODEL = re.compile(r"^sky130_fd_pr__nfet_")

# Kit MIM at typical: camimc, cpmimc and m3_dw of the tt corner
MIM_AREA_F_PER_UM2 = 2.0e-15
MIM_EDGE_F_PER_UM = 0.19e-15
MIM_SHRINK_UM = 0.025

SUFFIXES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")


class WeightError(ValueError):
    """A netlist that cannot give the element weights."""


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def spice_number(text):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise WeightError(f"'{text}' is not a SPICE number")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise WeightError(f"'{text}' is not finite")
    return value


def mim_farads(width_um, length_um):
    """Capacitance of one kit MIM unit at typical."""
    width = width_um - MIM_SHRINK_UM
    length = length_um - MIM_SHRINK_UM
    return MIM_AREA_F_PER_UM2 * width * length + MIM_EDGE_F_PER_UM * 2 * (width + length)


def read_netlist(path):
    """Capacitance between each pair of nets, the MIM units, and the summing net of each top plate."""
    try:
        lines = netlist_lines([path])
    except OSError as error:
        raise WeightError(f"cannot read {path}: {error}") from error
    couplings = defaultdict(float)
    units = set()
    summing = defaultdict(set)
    for line in lines:
        words = line.split()
        if words[0].startswith("."):
            continue

        # Add a wiring capacitor
        if words[0].startswith("c"):
            if len(words) < 4 or "=" in words[3]:
                raise WeightError(f"{path}: cannot read capacitor '{line}'")
            couplings[frozenset(words[1:3])] += spice_number(words[3])
            continue
        if not words[0].startswith("x"):
            continue

        # Add a MIM unit at its typical value, or note a top-plate switch onto a summing net
        nodes = [word for word in words[1:] if "=" not in word]
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if not nodes:
            raise WeightError(f"{path}: cannot read instance '{line}'")
        model = nodes[-1]
        if model == MIM_MODEL:
            if len(nodes) != 3 or "w" not in values or "l" not in values:
                raise WeightError(f"{path}: MIM unit without two plates, w and l: '{line}'")
            top, bottom = nodes[0], nodes[1]
            couplings[frozenset((top, bottom))] += mim_farads(spice_number(values["w"]), spice_number(values["l"]))
            units.add((top, bottom))
        elif SWITCH_MODEL.match(model):
            if len(nodes) != 5:
                raise WeightError(f"{path}: MOS without four terminals: '{line}'")
            drain, source = nodes[0], nodes[2]
            for plate, other in ((drain, source), (source, drain)):
                if other in SUMMING:
                    summing[plate].add(other)
    if not couplings:
        raise WeightError(f"{path}: no capacitors")
    return couplings, units, summing


def weights(couplings, units, summing):
    """Weight of each half of each element, in farads, keyed by (side, element)."""
    landing = {net: {net} for net in SUMMING}
    for plate, nets in summing.items():
        if len(nets) != 1:
            raise WeightError(f"{plate} switches onto both summing nets")
        landing[next(iter(nets))].add(plate)

    # Sum the capacitance from each bottom plate onto its own summing side, less that onto the other side
    result = {}
    for side in SIDES:
        for element in range(ELEMENTS):
            top = f"top_{side}{element}"
            bottom = f"bot_{side}{element}"
            if (top, bottom) not in units:
                raise WeightError(f"element {element} has no {side.upper()} unit from {top} to {bottom}")
            if top not in summing:
                raise WeightError(f"{top} has no switch onto a summing net")
            own = next(iter(summing[top]))
            other = SUMMING[1 - SUMMING.index(own)]
            result[side, element] = (sum(couplings.get(frozenset((bottom, net)), 0.0) for net in landing[own])
                                     - sum(couplings.get(frozenset((bottom, net)), 0.0) for net in landing[other]))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted dac_array netlist (default: $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    if not args.netlist:
        print("array_weights: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1

    try:
        print(f"array_weights: reading {args.netlist}", flush=True)
        halves = weights(*read_netlist(args.netlist))
    except WeightError as error:
        print(f"array_weights: {error}", file=sys.stderr)
        return 1
    print("array_weights: a half's weight is the kit MIM at typical plus the extracted capacitance from its "
          "bottom plate onto its summing net and the top plates switched there, less that onto the other side",
          flush=True)

    # Print each element and the spreads
    print("element  P (fF)     N (fF)     element (fF)", flush=True)
    elements = []
    for element in range(ELEMENTS):
        positive, negative = halves["p", element], halves["n", element]
        elements.append(positive + negative)
        print(f"{element:7d}  {positive * 1e15:9.4f}  {negative * 1e15:9.4f}  {elements[-1] * 1e15:9.4f}", flush=True)
    unit = sum(halves.values()) / len(halves)
    spread = max(elements) - min(elements)
    for element, weight in enumerate(elements):
        report(f"weight_{element}_ff", weight * 1e15)
    for side in SIDES:
        side_halves = [halves[side, element] for element in range(ELEMENTS)]
        report(f"{side}_spread_ff", (max(side_halves) - min(side_halves)) * 1e15)
    report("unit_ff", unit * 1e15)
    report("spread_ff", spread * 1e15)
    report("spread_unit_pct", 100 * spread / unit)
    report("spread_element_pct", 100 * spread / (2 * unit))
    return 0


if __name__ == "__main__":
    sys.exit(main())
