"""Code-step probe of the whole core"""

import argparse
import math
import sys

import numpy as np

from analysis import measure, post

PERIOD_S = 325.52e-9
FIRST_EDGE_S = 10e-9
START_CYCLES = 16
SWEEP_CYCLES = 160
TAIL_CYCLES = 8
CYCLES = START_CYCLES + SWEEP_CYCLES + TAIL_CYCLES
PEAK_INPUT = 0.85
ELEMENT_DELAY_S = 8e-9
EDGE_S = 1e-9
SETTLED_V_PER_LEVEL = 0.1
COLUMNS = ("vd", "vs", "idp", "idn")


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def sweep_codes():
    """Codes of the bench modulator on one sine period, after a start at code 4."""
    codes = [4] * START_CYCLES
    error_1 = error_2 = 0.0
    for cycle in range(SWEEP_CYCLES + TAIL_CYCLES):
        target = PEAK_INPUT * math.sin(2 * math.pi * cycle / SWEEP_CYCLES) - 2.0 * error_1 + error_2
        code = min(8, max(0, math.floor((target * 8.0 + 8.0) / 2.0 + 0.5)))
        error_2, error_1 = error_1, (2.0 * code - 8.0) / 8.0 - target
        codes.append(code)
    return np.array(codes, dtype=int)


def element_bits(codes):
    """Element bits of each cycle's code under data-weighted averaging from pointer 0."""
    pointer = 0
    bits = np.zeros((len(codes), 8), dtype=int)
    for cycle, code in enumerate(codes):
        for offset in range(code):
            bits[cycle, (pointer + offset) % 8] = 1
        pointer = (pointer + code) % 8
    return bits


def driver_sources(codes):
    """PWL lines for the bench inverters in front of ELEM: low input for a selected element.

    The code dumped in phase 2 of cycle k must be on ELEM while PH1 of cycle k is high, so it is launched in
    phase 2 of cycle k - 1, 8 ns after the clock's falling edge, about where the selector's outputs move.
    """
    bits = element_bits(codes)
    lines = []
    for element in range(8):
        points = [(0.0, 1 - bits[0, element])]
        for cycle in range(1, len(codes)):
            old, new = 1 - bits[cycle - 1, element], 1 - bits[cycle, element]
            if old == new:
                continue
            edge = FIRST_EDGE_S + (cycle - 1) * PERIOD_S + PERIOD_S / 2 + ELEMENT_DELAY_S
            points += [(edge, old), (edge + EDGE_S, new)]
        text = " ".join(f"{time * 1e9:.3f}n {{{value}*vdd}}" for time, value in points)
        lines.append(f"Vb{element} B{element} 0 pwl({text})")
    return lines


def step_table(time, columns, cycles):
    """Cycle means, settled ends and the phase-2 glitch of every cycle."""
    vd, vs, idp, idn = columns
    means = measure.cycle_means(time, vd, PERIOD_S, FIRST_EDGE_S, cycles)
    starts = FIRST_EDGE_S + PERIOD_S * np.arange(cycles)
    ends = measure.samples_at(time, vd, starts + PERIOD_S - 2e-9)
    held = measure.samples_at(time, vs, starts + PERIOD_S - 2e-9)
    rows = []
    for cycle in range(1, cycles):
        before, after = ends[cycle - 1], ends[cycle]

        # Read the phase-1 dip, while Cd is connected to the held output
        held_phase = (time >= starts[cycle]) & (time <= starts[cycle] + PERIOD_S / 2)
        if np.count_nonzero(held_phase) < 4:
            raise measure.MeasureError(f"cycle {cycle} holds {np.count_nonzero(held_phase)} points in phase 1")
        grid = np.linspace(starts[cycle], starts[cycle] + PERIOD_S / 2, 801)
        excess = np.interp(grid, time, vd) - before
        hold_area = 0.5 * np.sum(excess[1:] + excess[:-1]) * (grid[1] - grid[0]) / PERIOD_S
        dip = vd[held_phase] - before
        total = idp[held_phase] + idn[held_phase]
        if np.any(np.abs(total) < 1e-9):
            raise measure.MeasureError(f"cycle {cycle}: input pair carries no current")
        hold_steering = np.max(np.abs(idp[held_phase] - idn[held_phase]) / np.abs(total))

        # Read the phase-2 glitch
        start = starts[cycle] + PERIOD_S / 2
        stop = starts[cycle] + PERIOD_S
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 4:
            raise measure.MeasureError(f"cycle {cycle} holds {np.count_nonzero(inside)} points in phase 2")
        step = after - before
        sign = 1.0 if step >= 0 else -1.0
        wrong_way = np.max(-sign * (vd[inside] - before))
        grid = np.linspace(start, stop, 801)
        excess = np.interp(grid, time, vd) - after
        area = 0.5 * np.sum(excess[1:] + excess[:-1]) * (grid[1] - grid[0]) / PERIOD_S
        kick = vs[inside] - held[cycle - 1]
        total = idp[inside] + idn[inside]
        if np.any(np.abs(total) < 1e-9):
            raise measure.MeasureError(f"cycle {cycle}: input pair carries no current")
        steering = np.max(np.abs(idp[inside] - idn[inside]) / np.abs(total))
        rows.append((cycle, before, after, step, means[cycle] - 0.5 * (before + after), area, wrong_way,
                     kick[np.argmax(np.abs(kick))], steering, hold_area, dip[np.argmax(np.abs(dip))], hold_steering))
    names = ("cycle", "before", "after", "step", "mean_excess", "area", "wrong_way", "kick", "steering",
             "hold_area", "dip", "hold_steering")
    table = np.array(rows, dtype=float)
    return {name: table[:, k] for k, name in enumerate(names)}, means


def least_squares(columns, target):
    basis = np.column_stack(columns)
    weights, *_ = np.linalg.lstsq(basis, target, rcond=None)
    return weights, target - basis @ weights


def glitch_fits(table, codes):
    """Kick and glitch area against the code and the previous end, then with cubic terms in kick and step."""
    levels = 2 * codes[table["cycle"].astype(int)] - 8
    linear = [np.ones(levels.size), levels, table["before"]]
    kick_weights, kick_residual = least_squares(linear, table["kick"])
    _, area_residual = least_squares(linear, table["area"])
    cubic_weights, cubic_residual = least_squares(linear + [table["kick"] ** 3, table["step"] ** 3], table["area"])
    hold_weights, hold_residual = least_squares([np.ones(levels.size), table["before"], table["before"] ** 3],
                                                table["hold_area"])
    dip_weights, _ = least_squares([np.ones(levels.size), table["before"]], table["dip"])
    return {
        "hold_weights": hold_weights,
        "hold_residual": hold_residual,
        "dip_weights": dip_weights,
        "kick_weights": kick_weights,
        "kick_residual": kick_residual,
        "area_residual": area_residual,
        "cubic_weights": cubic_weights[3:],
        "cubic_residual": cubic_residual,
    }


def probe(folder, args):
    path = folder / "code_steps.txt"
    print(f"code_steps: reading {path}", flush=True)
    time, columns = measure.read_columns(path, len(COLUMNS))
    end = FIRST_EDGE_S + CYCLES * PERIOD_S
    if time[0] > 1e-12 or time[-1] < end * (1 - 1e-9):
        raise measure.MeasureError(f"{path} runs from {time[0]:.6g} to {time[-1]:.6g} s, not to {end:.6g} s")
    codes = sweep_codes()
    table, means = step_table(time, columns, CYCLES)
    used = table["cycle"] >= args.skip
    table = {name: value[used] for name, value in table.items()}
    cycle_codes = codes[table["cycle"].astype(int)]

    # Fit the cycle means as the tone's post does
    fit = measure.aligned_fit(means[args.skip:], codes, args.skip)
    report("fit_delay_cycles", fit.delay)
    report("fit_pole", fit.pole)
    report("fit_residual_rms_uv", 1e6 * math.sqrt(np.mean(fit.error ** 2)))
    for code in range(9):
        chosen = fit.codes == code
        if np.any(chosen):
            report(f"code_error_{code}_uv", 1e6 * fit.error[chosen].mean())
            report(f"code_cycles_{code}", np.count_nonzero(chosen))

    # Read the glitch by code
    for code in range(9):
        chosen = cycle_codes == code
        if not np.any(chosen):
            continue
        report(f"wrong_way_{code}_mv", 1e3 * table["wrong_way"][chosen].max())
        report(f"kick_{code}_mv", 1e3 * table["kick"][chosen].mean())
        report(f"steering_{code}", table["steering"][chosen].max())

    # Read the kick and the area per volt of step
    large = np.abs(table["step"]) > 0.01
    ratio = table["area"][large] / table["step"][large]
    report("area_per_step_mean", ratio.mean())
    report("area_per_step_spread", ratio.std())
    fits = glitch_fits(table, codes)
    report("kick_per_level_mv", 1e3 * fits["kick_weights"][1])
    report("kick_per_volt_before", fits["kick_weights"][2])
    report("kick_fit_rms_mv", 1e3 * math.sqrt(np.mean(fits["kick_residual"] ** 2)))

    # Fit the non-linear part of the glitch area
    report("area_fit_rms_uv", 1e6 * math.sqrt(np.mean(fits["area_residual"] ** 2)))
    report("area_kick_cubic", fits["cubic_weights"][0])
    report("area_step_cubic", fits["cubic_weights"][1])
    report("area_cubic_fit_rms_uv", 1e6 * math.sqrt(np.mean(fits["cubic_residual"] ** 2)))
    for code in range(9):
        chosen = cycle_codes == code
        if np.any(chosen):
            report(f"area_residual_{code}_uv", 1e6 * fits["area_residual"][chosen].mean())

    # Fit the phase-1 part against the held level
    report("hold_dip_per_volt", fits["dip_weights"][1])
    report("hold_area_per_volt", fits["hold_weights"][1])
    report("hold_area_cubic", fits["hold_weights"][2])
    report("hold_area_fit_rms_uv", 1e6 * math.sqrt(np.mean(fits["hold_residual"] ** 2)))
    report("largest_hold_steering", table["hold_steering"].max())
    report("largest_step_mv", 1e3 * np.abs(table["step"]).max())
    report("largest_kick_mv", 1e3 * np.abs(table["kick"]).max())
    report("largest_wrong_way_mv", 1e3 * table["wrong_way"].max())
    report("largest_steering", table["steering"].max())

    # Write the per-cycle table for reading by hand
    header = "cycle code " + " ".join(name for name in table if name != "cycle")
    rows = np.column_stack([table["cycle"], cycle_codes] + [table[name] for name in table if name != "cycle"])
    np.savetxt(folder / "code_steps_table.txt", rows, header=header, fmt="%.9g")


def deck(args):
    for line in driver_sources(sweep_codes()):
        print(line)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("probe")
    # Skip 24 cycles: the start from .ic leaves about 12 mV that decays with the integrator's pole.
    command.add_argument("--skip", type=int, default=24)
    command.set_defaults(handler=probe)
    command = commands.add_parser("deck")
    command.set_defaults(handler=deck)
    args = parser.parse_args(argv)
    if args.command == "deck":
        deck(args)
        return 0
    try:
        probe(post.run_dir(), args)
    except measure.MeasureError as error:
        print(f"code_steps: measurement failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
