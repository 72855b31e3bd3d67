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
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise measure.MeasureError("SIGNOFF_VDD is not set") from error


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def cycle_record(path, cycles, columns=1):
    time, values = measure.read_columns(path, columns)
    means = [measure.cycle_means(time, value, PERIOD_S, FIRST_EDGE_S, cycles) for value in values]
    return time, values, means


def tone(folder, args):
    print(f"tone: reading {folder / 'tone.txt'}", flush=True)
    _, _, (vd, vc) = cycle_record(folder / "tone.txt", args.start + args.record, columns=2)
    codes = measure.modulator_codes(args.start + args.record, args.bin, args.modulator_record)

    # Fit the ideal response to the same codes and count the rest of the band as error
    print(f"tone: fitting {args.record} cycle means from cycle {args.start}", flush=True)
    result = measure.tone_sndr(vd[args.start:], codes, args.start, args.bin, args.modulator_record)
    for name in ("sndr_db", "error_uvrms", "quantisation_db", "pole", "gain", "offset_v", "delay_cycles"):
        report(name, result[name])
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
    _, _, (vd,) = cycle_record(folder / "test_mode.txt", cycles)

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
    print(f"bit_probe: reading {folder / 'bit_probe.txt'}", flush=True)
    time, columns = measure.read_columns(folder / "bit_probe.txt", 21)
    elements, bits = columns[5:13], columns[13:21]
    half = supply_volts() / 2
    cycles = int((time[-1] - FIRST_EDGE_S) / PERIOD_S) - 1
    if cycles <= args.skip:
        raise measure.MeasureError(f"record of {cycles} cycles is shorter than the {args.skip} skipped")

    # Compare ELEM at the end of phase 1 with the latched bit late in phase 2
    errors = 0
    for cycle in range(args.skip, cycles):
        sampled = FIRST_EDGE_S + cycle * PERIOD_S + PERIOD_S / 2 - 8e-9
        held = FIRST_EDGE_S + cycle * PERIOD_S + 0.8 * PERIOD_S
        wanted = [measure.samples_at(time, element, [sampled])[0] > half for element in elements]
        latched = [measure.samples_at(time, bit, [held])[0] > half for bit in bits]
        if wanted != latched:
            errors += 1
            print(f"bit_probe: cycle {cycle}: ELEM {wanted} latched {latched}", flush=True)
    report("cycles_checked", cycles - args.skip)
    report("bit_errors", errors)


def filter_step(folder, args):
    print(f"filter_step: reading {folder / 'filter_step.txt'}", flush=True)
    cycles = args.step + args.after
    _, _, (vd,) = cycle_record(folder / "filter_step.txt", cycles)
    pole = measure.pole_from_step(vd[args.step:])
    report("pole", pole)
    report("f3db_khz", measure.corner_khz(pole))


def settling(folder, args):
    print(f"settling: reading {folder / 'settling.txt'}", flush=True)
    time, (vd, ph2) = measure.read_columns(folder / "settling.txt", 2)
    if args.half is None:
        args.half = supply_volts() / 2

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
    for side in ("low", "high"):
        path = folder / f"startup_{side}.txt"
        print(f"startup: reading {path}", flush=True)
        _, _, (vd, vc) = cycle_record(path, args.cycles, columns=2)
        last = int(round(10e-6 / PERIOD_S))
        final_vd = float(np.mean(vd[-last:]))
        final_vc = float(np.mean(vc[-last:]))
        report(f"final_cm_{side}_v", final_vc)
        report(f"final_diff_{side}_v", final_vd)

        # A core that latched up can look settled, so hold the final values to their targets
        if abs(final_vc - 0.9) > 0.05:
            raise measure.MeasureError(f"{side}: final common mode {final_vc:.4f} V is not within 50 mV of 0.9 V")
        if abs(final_vd - args.expect) > 0.01 * measure.FULL_SCALE_V:
            raise measure.MeasureError(f"{side}: final differential {final_vd:.4f} V is not {args.expect} V")
        centres = FIRST_EDGE_S + PERIOD_S * (np.arange(args.cycles) + 1)
        cm_time = cycle_settle(centres, vc, final_vc, 10e-3)
        diff_time = cycle_settle(centres, vd, final_vd, 0.01 * measure.FULL_SCALE_V)
        report(f"settle_{side}_us", max(cm_time, diff_time) * 1e6)
        args.results.append(max(cm_time, diff_time))
    report("settle_us", max(args.results) * 1e6)


def cycle_settle(ends, means, final, tolerance):
    """End of the last cycle whose mean lies outside the band."""
    outside = np.nonzero(np.abs(np.asarray(means) - final) > tolerance)[0]
    if outside.size == 0:
        return float(ends[0])
    if outside[-1] + 1 >= len(means):
        raise measure.MeasureError("output never settles inside the record")
    return float(ends[outside[-1]])


def power(folder, args):
    print(f"power: reading {folder / 'power.txt'}", flush=True)
    time, (current,) = measure.read_columns(folder / "power.txt", 1)
    start = FIRST_EDGE_S + args.skip * PERIOD_S
    mean_current = measure.cycle_means(time, current, PERIOD_S, start, args.cycles - args.skip).mean()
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
    command.set_defaults(handler=tone)

    command = commands.add_parser("test_mode")
    command.add_argument("--settle", type=int, default=48)
    command.add_argument("--hold", type=int, default=24)
    command.add_argument("--window", type=int, default=8)
    command.set_defaults(handler=test_mode)

    command = commands.add_parser("bit_probe")
    command.add_argument("--skip", type=int, default=5)
    command.set_defaults(handler=bit_probe)

    command = commands.add_parser("filter_step")
    command.add_argument("--step", type=int, default=32)
    command.add_argument("--after", type=int, default=28)
    command.set_defaults(handler=filter_step)

    command = commands.add_parser("settling")
    command.add_argument("--from-s", type=float, required=True)
    command.add_argument("--half", type=float, default=None)
    command.set_defaults(handler=settling)

    command = commands.add_parser("startup")
    command.add_argument("--cycles", type=int, default=120)
    command.add_argument("--expect", type=float, default=0.4)
    command.set_defaults(handler=startup, results=[])

    command = commands.add_parser("power")
    command.add_argument("--cycles", type=int, default=100)
    command.add_argument("--skip", type=int, default=36)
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
