"""Figures from the lightstepdac bench records"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from analysis import measure

PERIOD_S = 325.52e-9
FIRST_EDGE_S = 10e-9


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply_volts():
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise measure.MeasureError("SIGNOFF_VDD is not set") from error
    if not 0 < supply < 5:
        raise measure.MeasureError(f"SIGNOFF_VDD of {supply} V is not a supply")
    return supply


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def check_span(path, time, end_s):
    """Refuse a record that starts late or ends before the deck's stop time."""
    if time[0] > 1e-12 or time[-1] < end_s * (1 - 1e-9):
        raise measure.MeasureError(f"{path} runs from {time[0]:.6g} to {time[-1]:.6g} s, "
                                   f"and the deck ran from 0 to {end_s:.6g} s")


def deck_end(cycles):
    return FIRST_EDGE_S + cycles * PERIOD_S


def cycle_record(path, cycles, columns=1, ran=None):
    time, values = measure.read_columns(path, columns)
    check_span(path, time, deck_end(cycles if ran is None else ran))
    means = [measure.cycle_means(time, value, PERIOD_S, FIRST_EDGE_S, cycles) for value in values]
    return time, values, means


def tone(folder, args):
    print(f"tone: reading {folder / 'tone.txt'}", flush=True)
    _, _, (vd, vc) = cycle_record(folder / "tone.txt", args.start + args.record, columns=2, ran=args.deck_cycles)
    codes = measure.modulator_codes(args.start + args.record, args.bin, args.modulator_record)

    # Fit the ideal response to the same codes and count the rest of the band as error
    print(f"tone: fitting {args.record} cycle means from cycle {args.start}", flush=True)
    result = measure.tone_sndr(vd[args.start:], codes, args.start, args.bin, args.modulator_record)
    for name in ("sndr_db", "sndr_spread_db", "error_uvrms", "lines_uvrms", "density_uv", "error_dof",
                 "quantisation_db", "pole", "gain", "offset_v", "delay_cycles"):
        report(name, result[name])
    print(f"tone: SNDR {result['sndr_db']:.2f} dB +/- {result['sndr_spread_db']:.2f} dB (one sigma of a single "
          f"record, {result['error_dof']:.1f} degrees of freedom of the broadband error)", flush=True)

    # Mean error of the cycles at each code
    errors = result["code_errors_v"]
    for code in range(9):
        if code in errors:
            report(f"code_error_{code}_uv", 1e6 * errors[code])
        else:
            print(f"tone: code {code} does not occur in the record, so it has no error figure", flush=True)
    for name, group in (("extreme_code_error_uv", (0, 8)), ("inner_code_error_uv", range(1, 8))):
        present = [abs(errors[code]) for code in group if code in errors]
        if present:
            report(name, 1e6 * max(present))
        else:
            print(f"tone: no cycle at codes {list(group)}, so {name} is not printed", flush=True)
    report("f3db_khz", measure.corner_khz(result["pole"]))
    report("out_cm_v", float(np.mean(vc[args.start:])))
    report("out_peak_v", float(np.max(np.abs(vd[args.start:]))))
    seconds = analysis_seconds(folder / "run.log")
    if seconds is not None:
        report("seconds_per_cycle", seconds / (args.start + args.record + 1))


def analysis_seconds(log):
    """Transient time that ngspice's rusage printed, if the log has it."""
    try:
        text = log.read_text(errors="replace")
    except OSError:
        return None
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
    return float(found[-1]) if found else None


def test_mode(folder, args):
    print(f"test_mode: reading {folder / 'test_mode.txt'}", flush=True)
    cycles = args.settle + 2 + 7 * args.hold
    _, _, (vd,) = cycle_record(folder / "test_mode.txt", cycles, ran=args.deck_cycles)

    # Average the last whole cycles of each selection
    readings = []
    for element in range(8):
        end = args.settle + 2 + args.hold * element
        readings.append(float(np.mean(vd[end - args.window:end])))
    readings = np.array(readings)
    for element, reading in enumerate(readings):
        report(f"reading_{element}_v", reading)
    nominal = -0.6
    if np.any(np.abs(readings - nominal) > 0.2 * abs(nominal)):
        raise measure.MeasureError(f"test-mode readings {readings} are not near {nominal} V")
    errors = measure.element_errors_pct(readings)
    report("element_error_pct", float(np.max(np.abs(errors))))


def bit_probe(folder, args):
    path = folder / "bit_probe.txt"
    print(f"bit_probe: reading {path}", flush=True)
    time, columns = measure.read_columns(path, 21)
    check_span(path, time, deck_end(args.deck_cycles))
    elements, bits = columns[5:13], columns[13:21]
    supply = supply_volts()
    if args.deck_cycles <= args.skip + 1:
        raise measure.MeasureError(f"{args.deck_cycles} cycles leave none after the {args.skip} skipped")

    # Sample ELEM at the end of phase 1 and the latched bit late in phase 2
    cycles = np.arange(args.skip, args.deck_cycles)
    sampled = FIRST_EDGE_S + cycles * PERIOD_S + PERIOD_S / 2 - 8e-9
    held = FIRST_EDGE_S + cycles * PERIOD_S + 0.8 * PERIOD_S
    wanted_v = np.array([measure.samples_at(time, element, sampled) for element in elements])
    latched_v = np.array([measure.samples_at(time, bit, held) for bit in bits])

    # ELEM comes from the bench, so a level between the rails means the record is wrong
    between = np.abs(wanted_v - supply / 2) < 0.4 * supply
    if between.any():
        element, index = np.argwhere(between)[0]
        raise measure.MeasureError(f"ELEM{element} sits at {wanted_v[element, index]:.3f} V in cycle "
                                   f"{cycles[index]}, between the rails of {supply} V")
    wanted = wanted_v > supply / 2
    latched = latched_v > supply / 2

    # Every ELEM must toggle, or the record tests nothing. A latched bit that never toggles while its ELEM
    # does is a circuit fault, which the comparison below counts, not a bad record.
    still = [index for index in range(8) if wanted[index].all() or not wanted[index].any()]
    if still:
        raise measure.MeasureError(f"ELEM {still} never toggled in cycles {cycles[0]} to {cycles[-1]}")
    for index in range(8):
        if latched[index].all() or not latched[index].any():
            print(f"bit_probe: latched bit {index} never toggled in cycles {cycles[0]} to {cycles[-1]}", flush=True)

    # A latched bit between the rails counts as wrong
    undefined = np.abs(latched_v - supply / 2) < 0.4 * supply
    wrong = (wanted != latched) | undefined
    for index in np.nonzero(wrong.any(axis=0))[0]:
        print(f"bit_probe: cycle {cycles[index]}: ELEM {wanted[:, index].astype(int).tolist()} latched "
              f"{latched_v[:, index].round(3).tolist()} V", flush=True)
    report("cycles_checked", cycles.size)
    report("bit_errors", int(wrong.any(axis=0).sum()))


def filter_step(folder, args):
    print(f"filter_step: reading {folder / 'filter_step.txt'}", flush=True)
    cycles = args.step + args.after
    _, _, (vd,) = cycle_record(folder / "filter_step.txt", cycles, ran=args.deck_cycles)
    pole = measure.pole_from_step(vd[args.step:])
    report("pole", pole)
    report("f3db_khz", measure.corner_khz(pole))


def settling(folder, args):
    print(f"settling: reading {folder / 'settling.txt'}", flush=True)
    time, (vd, ph2) = measure.read_columns(folder / "settling.txt", 2)
    check_span(folder / "settling.txt", time, args.until_s)
    if args.half is None:
        args.half = supply_volts() / 2
    if not time[0] < args.from_s < time[-1] - 200e-9:
        raise measure.MeasureError(f"step search from {args.from_s:.6g} s is not inside the record")

    # Find the stretched phase 2 from the 50% point of its rising edge
    window = time >= args.from_s
    rising = np.nonzero(window[1:] & (ph2[:-1] < args.half) & (ph2[1:] >= args.half))[0]
    if rising.size == 0:
        raise measure.MeasureError("no rising edge of PH2 after the step")
    edge = rising[0]
    start = time[edge] + (args.half - ph2[edge]) * (time[edge + 1] - time[edge]) / (ph2[edge + 1] - ph2[edge])
    tail = (time > time[-1] - 100e-9)
    final = float(np.mean(vd[tail]))
    initial = float(measure.samples_at(time, vd, [start])[0])
    step = final - initial
    if abs(step) < 0.1:
        raise measure.MeasureError(f"step of {step:.4f} V is too small for a full-scale code change")
    report("step_v", step)
    report("settle_ns", measure.settle_time(time, vd, start, final, 1e-3 * abs(step)) * 1e9)


def startup(folder, args):
    level = 0.1 * (2 * args.code - 8)
    if level == 0:
        raise measure.MeasureError("code 4 leaves no differential level to check the final state against")
    if not FIRST_EDGE_S < args.release_s < FIRST_EDGE_S + PERIOD_S * (args.cycles - args.final_cycles):
        raise measure.MeasureError(f"release at {args.release_s:.4g} s is not inside the record before its final window")
    vdd = supply_volts()
    ends = FIRST_EDGE_S + PERIOD_S * (np.arange(args.cycles) + 1)

    times = {}
    for side, start in (("low", 0.0), ("high", args.release_s)):
        path = folder / f"startup_{side}.txt"
        print(f"startup: reading {path}", flush=True)
        time, (_, vc_record), (vd, vc) = cycle_record(path, args.cycles, columns=2)
        final_vd = float(np.mean(vd[-args.final_cycles:]))
        final_vc = float(np.mean(vc[-args.final_cycles:]))
        report(f"final_cm_{side}_v", final_vc)
        report(f"final_diff_{side}_v", final_vd)

        # Refuse a wrong final state, which can look settled
        if abs(final_vc - 0.9) > 0.05:
            raise measure.MeasureError(f"{side}: final common mode {final_vc:.4f} V is not within 50 mV of 0.9 V")
        if abs(final_vd - level) > 0.1 * abs(level):
            raise measure.MeasureError(
                f"{side}: final differential {final_vd:.4f} V is not within 10% of {level:.1f} V for code {args.code}")

        # Check that the clamped core really starts from its supply
        if side == "high":
            held = float(measure.samples_at(time, vc_record, [args.release_s])[0])
            report("held_cm_high_v", held)
            if held < vdd - 0.1:
                raise measure.MeasureError(f"high: common mode {held:.4f} V at the release is not at the {vdd} V supply")

        # Time both outputs into their bands around the run's own final values
        outside = (np.abs(vd - final_vd) > 0.01 * measure.FULL_SCALE_V) | (np.abs(vc - final_vc) > 10e-3)
        outside &= ends > start
        times[side] = settle_from(ends, outside, start, args.final_cycles)
        print(f"startup: {side} core settles {times[side] * 1e6:.3f} us after {start * 1e6:.3f} us", flush=True)
        report(f"settle_{side}_us", times[side] * 1e6)
    report("settle_us", max(times.values()) * 1e6)

    reference_error(folder / "startup_reference.txt", args.vrefp, vdd, ends[-args.final_cycles - 1], args.final_cycles)


def settle_from(ends, outside, start, final_cycles):
    """Time from start to the end of the last cycle outside the bands."""
    if not outside.any():
        return float(ends[ends > start][0] - start)
    last = np.nonzero(outside)[0][-1]
    if last >= len(ends) - final_cycles:
        raise measure.MeasureError(f"output does not settle before the final {final_cycles} cycles of the record")
    return float(ends[last] - start)


def reference_error(path, source_v, vdd, window_start, final_cycles):
    """VREFP less its source just before each fall of PH1E in the final window."""
    print(f"startup: reading {path}", flush=True)
    time, (vrefp, ph1e) = measure.read_columns(path, 2)
    half = vdd / 2
    falling = np.nonzero((time[:-1] >= window_start) & (ph1e[:-1] >= half) & (ph1e[1:] < half))[0]
    if falling.size < final_cycles - 1:
        raise measure.MeasureError(f"{path}: {falling.size} falls of PH1E in the final window, {final_cycles} expected")
    falls = time[falling] + (ph1e[falling] - half) * (time[falling + 1] - time[falling]) / (ph1e[falling] - ph1e[falling + 1])

    # Read 1 ns ahead of each fall, because the edge itself kicks the pin through the top plates by
    # about 0.14 mV, which is the same for every history and so only a gain term
    errors = measure.samples_at(time, vrefp, falls - 1e-9) - source_v
    report("reference_error_uv", float(np.max(np.abs(errors))) * 1e6)


def power(folder, args):
    print(f"power: reading {folder / 'power.txt'}", flush=True)
    time, (current,) = measure.read_columns(folder / "power.txt", 1)
    check_span(folder / "power.txt", time, deck_end(args.deck_cycles))
    start = FIRST_EDGE_S + args.skip * PERIOD_S
    mean_current = measure.cycle_means(time, current, PERIOD_S, start, args.cycles - args.skip).mean()
    if not mean_current > 0:
        raise measure.MeasureError(f"mean supply current {mean_current:.4g} A does not flow into the core")
    report("supply_ua", mean_current * 1e6)
    report("supply_mw", mean_current * supply_volts() * 1e3)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="bench", required=True)

    command = commands.add_parser("tone")
    command.add_argument("--start", type=int, default=64)
    command.add_argument("--record", type=int, default=512)
    command.add_argument("--bin", type=int, default=4)
    command.add_argument("--modulator-record", type=int, default=2048)
    command.add_argument("--deck-cycles", type=int, default=577, help="cycles the deck ran")
    command.set_defaults(handler=tone)

    command = commands.add_parser("test_mode")
    command.add_argument("--settle", type=int, default=48)
    command.add_argument("--hold", type=int, default=24)
    command.add_argument("--window", type=int, default=8)
    command.add_argument("--deck-cycles", type=int, default=219, help="cycles the deck ran")
    command.set_defaults(handler=test_mode)

    command = commands.add_parser("bit_probe")
    command.add_argument("--skip", type=int, default=5)
    command.add_argument("--deck-cycles", type=int, default=60, help="cycles the deck ran")
    command.set_defaults(handler=bit_probe)

    command = commands.add_parser("filter_step")
    command.add_argument("--step", type=int, default=32)
    command.add_argument("--after", type=int, default=28)
    command.add_argument("--deck-cycles", type=int, default=61, help="cycles the deck ran")
    command.set_defaults(handler=filter_step)

    command = commands.add_parser("settling")
    command.add_argument("--from-s", type=float, required=True)
    command.add_argument("--half", type=float, default=None)
    command.add_argument("--until-s", type=float, default=FIRST_EDGE_S + 38.5 * PERIOD_S + 1e-6,
                         help="stop time of the deck")
    command.set_defaults(handler=settling)

    command = commands.add_parser("startup")
    command.add_argument("--cycles", type=int, default=120)
    command.add_argument("--final-cycles", type=int, default=31)
    command.add_argument("--code", type=int, default=6, choices=range(9))
    command.add_argument("--release-s", type=float, required=True)
    command.add_argument("--vrefp", type=float, default=1.35)
    command.set_defaults(handler=startup)

    command = commands.add_parser("power")
    command.add_argument("--cycles", type=int, default=100)
    command.add_argument("--skip", type=int, default=36)
    command.add_argument("--deck-cycles", type=int, default=101, help="cycles the deck ran")
    command.set_defaults(handler=power)

    args = parser.parse_args(argv)
    try:
        args.handler(run_dir(), args)
    except measure.MeasureError as error:
        print(f"{args.bench}: measurement failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
