"""Transient check of the sampled-noise estimate"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from analysis import noise
from analysis.measure import MeasureError, read_columns, samples_at

HELD_CONSTANTS = ("kt", "cu", "cd", "ci", "gx", "rx")
SOURCE_CONSTANTS = ("period", "start", "cycles", "gx", "rx", "hold", "sigma", "injection")
HELD_RUNS = ("sum_ph2", "cd_ph1", "state_ph1", "out_ph1")
GENERATORS = {"sum_ph2": "rx2", "cd_ph1": "rx1", "state_ph1": "rx1", "out_ph1": "rx1"}
UNITS_A_SIDE = 8

# Sample 110 ns after the clock's rising edge: mid phase 1, after Cd has taken the output and well before
# PH1D opens, so the white part left in the state is independent of the charge that Cd carries away.
SAMPLE_OFFSET_S = 110e-9
MIN_SAMPLES = 32


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def hold_weight(frequency, density, hold):
    """Share of a node's noise power that a source held for `hold` seconds keeps, against a white one.

    A sample-and-hold sequence has the one-sided density 2 sigma^2 hold sinc^2(pi f hold), so each
    frequency of the node's spectrum is weighted by that sinc^2.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.size < 2 or not np.all(np.isfinite(power)) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("spectrum is short, not finite or not ascending")
    total = np.trapezoid(power, frequency)
    if not total > 0:
        raise MeasureError("spectrum holds no noise")
    return float(np.trapezoid(power * np.sinc(frequency * hold) ** 2, frequency) / total)


def read_held(folder):
    """Constants, each run's generator share and amplifier share, and the generator's spectrum."""
    folder = Path(folder)
    constants = noise.read_values(folder / "noise_check_constants.txt", HELD_CONSTANTS)
    if not all(constants[name] > 0 for name in HELD_CONSTANTS):
        raise MeasureError(f"constants must be positive, got {constants}")
    runs = {}
    for name in HELD_RUNS:
        total, devices = noise.read_contributions(folder / f"noise_check_{name}.txt")
        generator = devices.get(GENERATORS[name])
        if generator is None or not generator > 0:
            raise MeasureError(f"noise_check_{name}.txt: no share of {GENERATORS[name]}")
        amplifier, _ = noise.split_shares(devices)
        frequency, (spectrum, _) = read_columns(folder / f"noise_check_{name}_spectrum.txt", 2)
        runs[name] = {"total": total, "generator": generator, "amplifier": amplifier,
                      "frequency": frequency, "spectrum": spectrum}
    return constants, runs


def predict(constants, runs, source=None):
    """Predicted per-cycle innovation variance of the generator's response and the white part of the state.

    Without a source the generator is white at 4 k T Rx; with one, its density is 2 sigma^2 hold with the
    hold's sinc^2 weighted into each node's spectrum.
    """
    cu, cd, ci = constants["cu"], constants["cd"], constants["ci"]
    sampled_cap = UNITS_A_SIDE * cu + cd
    held_density = 4 * constants["kt"] * constants["rx"]
    scale = {name: 1.0 for name in runs}
    if source is not None:
        if abs(source["gx"] / constants["gx"] - 1) > 1e-6 or abs(source["rx"] / constants["rx"] - 1) > 1e-6:
            raise MeasureError(f"generator differs between the decks: gx {source['gx']} against {constants['gx']}, "
                               f"rx {source['rx']} against {constants['rx']}")
        density = 2 * source["sigma"] ** 2 * source["hold"]
        for name, run in runs.items():
            scale[name] = density / held_density * hold_weight(run["frequency"], run["spectrum"], source["hold"])
    share = {name: run["generator"] * math.sqrt(scale[name]) for name, run in runs.items()}
    innovation = ((sampled_cap * share["sum_ph2"]) ** 2 + (cd * share["cd_ph1"]) ** 2) / ci ** 2
    return {
        "pole": 1 - cd / ci,
        "innovation_var": innovation,
        "state_white_var": share["state_ph1"] ** 2,
        "output_white_var": share["out_ph1"] ** 2,
        "sum_ph2": share["sum_ph2"],
        "cd_ph1": share["cd_ph1"],
        "scale": scale,
    }


def innovation_estimate(samples, pole, white_var=0.0):
    """Innovation variance of s[n] = x[n] + w[n], x[n+1] = p x[n] + u[n], with w white of known variance.

    d[n] = s[n+1] - p s[n] = u[n] + w[n+1] - p w[n], so var(d) = var(u) + (1 + p^2) var(w). The spread of
    var(d) over the record comes from d's own autocovariance, which is MA(1).
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < MIN_SAMPLES:
        raise MeasureError(f"need at least {MIN_SAMPLES} samples, got {samples.size}")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("samples are not finite")
    if not 0 < pole < 1:
        raise MeasureError(f"pole {pole} is not a stable low-pass")
    if not white_var >= 0:
        raise MeasureError(f"white variance {white_var} is negative or NaN")
    steps = samples[1:] - pole * samples[:-1]
    count = steps.size
    step_var = float(np.var(steps, ddof=1))
    innovation = step_var - (1 + pole ** 2) * white_var
    if not innovation > 0:
        raise MeasureError(f"innovation variance {innovation:.4g} is not positive after the white part")
    lag1 = -pole * white_var
    spread = math.sqrt(2 / count * (step_var ** 2 + 2 * lag1 ** 2))
    return innovation, spread


def autocovariance_estimate(samples):
    """Pole and innovation variance from the lag-1 and lag-2 autocovariances, which white noise leaves alone."""
    samples = np.asarray(samples, dtype=float) - np.mean(samples)
    lag1 = float(np.mean(samples[1:] * samples[:-1]))
    lag2 = float(np.mean(samples[2:] * samples[:-2]))
    if not lag1 > 0 or not lag2 > 0:
        raise MeasureError(f"autocovariances {lag1:.4g}, {lag2:.4g} are not those of a low-pass state")
    pole = lag2 / lag1
    return pole, lag1 * (1 - pole ** 2) / pole


def read_record(folder):
    """Source settings and the sampled state and output of one transient run."""
    folder = Path(folder)
    source = noise.read_values(folder / "noise_check_source.txt", SOURCE_CONSTANTS)
    cycles = int(round(source["cycles"]))
    if cycles < MIN_SAMPLES or not source["period"] > 0 or not source["hold"] > 0:
        raise MeasureError(f"source settings out of range: {source}")
    time, (output, state, generator) = read_columns(folder / "noise_check_record.txt", 3)
    instants = source["start"] + SAMPLE_OFFSET_S + source["period"] * np.arange(cycles)
    if instants[-1] > time[-1]:
        raise MeasureError(f"record ends at {time[-1]:.4g} s, before the last sample at {instants[-1]:.4g} s")

    # Check the source: silent before its start, and at its set level after it
    before = np.abs(generator[time < source["start"] - source["hold"]])
    if before.size == 0 or before.max() > 0:
        raise MeasureError("the generator is not silent before its start")
    after = time >= source["start"]
    span = time[after][-1] - time[after][0] if np.count_nonzero(after) > 1 else 0.0
    level = math.sqrt(float(np.trapezoid(generator[after] ** 2, time[after])) / span) if span > 0 else math.nan
    if source["sigma"] == 0:
        if level != 0:
            raise MeasureError(f"the generator is set to zero but reads {level:.4g} V rms")
    elif not abs(level / source["sigma"] - 1) < 0.1:
        raise MeasureError(f"the generator reads {level:.4g} V rms against its setting {source['sigma']:.4g} V")
    return source, samples_at(time, state, instants), samples_at(time, output, instants), level


def compare(held, with_source, without_source):
    constants, runs = read_held(held)
    source_on, state_on, output_on, level = read_record(with_source)
    source_off, state_off, output_off, _ = read_record(without_source)
    if not source_on["sigma"] > 0 or source_off["sigma"] != 0:
        raise MeasureError("the first record must carry the generator and the second must not")
    for name in ("period", "start", "cycles", "gx", "rx", "hold"):
        if source_on[name] != source_off[name]:
            raise MeasureError(f"records differ in {name}: {source_on[name]} against {source_off[name]}")

    expected = predict(constants, runs, source_on)
    pole = expected["pole"]
    state = state_on - state_off
    output = output_on - output_off
    innovation, spread = innovation_estimate(state, pole, expected["state_white_var"])
    output_innovation, output_spread = innovation_estimate(output, pole, expected["output_white_var"])
    fitted_pole, lag_innovation = autocovariance_estimate(state)

    sigma = math.sqrt(innovation)
    predicted = math.sqrt(expected["innovation_var"])
    return {
        "noise_check_cycles": state.size,
        "noise_check_pole": pole,
        "noise_check_fitted_pole": fitted_pole,
        "noise_check_source_level_ratio": level / source_on["sigma"],
        "noise_check_hold_weight_sum": expected["scale"]["sum_ph2"],
        "noise_check_sum_ph2_uv": expected["sum_ph2"] * 1e6,
        "noise_check_cd_ph1_uv": expected["cd_ph1"] * 1e6,
        "noise_check_state_white_uv": math.sqrt(expected["state_white_var"]) * 1e6,
        "noise_check_predicted_uv": predicted * 1e6,
        "noise_check_measured_uv": sigma * 1e6,
        "noise_check_measured_spread_uv": spread / (2 * sigma) * 1e6,
        "noise_check_ratio": sigma / predicted,
        "noise_check_lag_measured_uv": math.sqrt(lag_innovation) * 1e6 if lag_innovation > 0 else math.nan,
        "noise_check_output_measured_uv": math.sqrt(output_innovation) * 1e6,
        "noise_check_output_spread_uv": output_spread / (2 * math.sqrt(output_innovation)) * 1e6,
        "noise_check_output_white_uv": math.sqrt(expected["output_white_var"]) * 1e6,
    }


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("predict", help="post step of the held deck")
    commands.add_parser("record", help="post step of the transient deck")
    both = commands.add_parser("compare", help="held runs against the transient pair")
    both.add_argument("held")
    both.add_argument("with_source")
    both.add_argument("without_source")
    args = parser.parse_args(argv)
    try:
        if args.command == "predict":
            folder = run_folder()
            print(f"noise_check: reading the held runs in {folder}", flush=True)
            constants, runs = read_held(folder)
            for name, run in runs.items():
                print(f"noise_check: {name}: generator {run['generator'] * 1e6:.2f} uV, "
                      f"amplifier {run['amplifier'] * 1e6:.2f} uV", flush=True)
            expected = predict(constants, runs)
            report("noise_check_held_predicted_uv", math.sqrt(expected["innovation_var"]) * 1e6)
            report("noise_check_held_state_white_uv", math.sqrt(expected["state_white_var"]) * 1e6)
            report("noise_check_held_output_white_uv", math.sqrt(expected["output_white_var"]) * 1e6)
        elif args.command == "record":
            folder = run_folder()
            print(f"noise_check: reading the record in {folder}", flush=True)
            source, state, _, level = read_record(folder)
            report("noise_check_samples", state.size)
            report("noise_check_source_uv", level * 1e6)
        else:
            print(f"noise_check: held {args.held}, with {args.with_source}, without {args.without_source}",
                  flush=True)
            for name, value in compare(args.held, args.with_source, args.without_source).items():
                report(name, value)
    except MeasureError as error:
        print(f"noise_check: failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
