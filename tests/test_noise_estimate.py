"""Tests of the noise estimate's post step"""

import math

import pytest

from analysis import noise
from analysis.measure import MeasureError

CONSTANTS = {"kt": 5.497e-21, "cu": 0.25e-12, "cd": 4.5e-12, "ci": 24.3e-12, "cpar": 0.92e-12,
             "fclock": 3.072e6, "fband": 20e3}

MOS = "m.xcore{copy}.{block}.{device}.msky130_fd_pr__nfet_01v8"
RES = "r.xref{copy}.rrefp"


def write_run(path, shares, copy=2):
    """A .noise summary as ngspice prints it: the total, each device, and each device's sources."""
    lines = []
    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    lines.append(f"onoise_total = {total:.10e}")
    for (block, device), value in shares.items():
        if block == "bench":
            name = RES.format(copy=copy)
            lines.append(f"onoise_total_{name} = {value:.10e}")
            lines.append(f"onoise_total_{name}_thermal = {value:.10e}")
            lines.append(f"onoise_total_{name}_1overf = 0.0000000000e+00")
            continue
        name = MOS.format(copy=copy, block=block, device=device)
        lines.append(f"onoise_total.{name} = {value:.10e}")
        lines.append(f"onoise_total.{name}.id = {value * 0.8:.10e}")
        lines.append(f"onoise_total.{name}.1overf = {value * 0.6:.10e}")
        lines.append(f"inoise_total.{name} = {value * 3:.10e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def write_constants(path, constants=CONSTANTS):
    path.write_text("".join(f"{name} = {value:.10e}\n" for name, value in constants.items()))
    return path


def test_shares_split_amplifier_switches_and_bench(tmp_path):
    run = write_run(tmp_path / "run.txt", {("xota", "xmsbp"): 3e-5, ("xota", "xminp"): 4e-5,
                                           ("xarray", "x1"): 12e-5, ("bench", ""): 7e-5})
    total, devices = noise.read_contributions(run)
    assert total == pytest.approx(math.sqrt(9 + 16 + 144 + 49) * 1e-5)
    amplifier, switches = noise.split_shares(devices)
    assert amplifier == pytest.approx(5e-5)
    assert switches == pytest.approx(12e-5)


def test_in_band_factor_of_the_lossy_integrator():
    pole = 1 - 4.5 / 24.3
    assert noise.in_band_factor(pole, 3.072e6, 20e3) == pytest.approx(0.3755, abs=0.002)

    # A pole near zero leaves white noise, whose in-band share is 2 fband / fclock
    assert noise.in_band_factor(1e-9, 3.072e6, 20e3) == pytest.approx(2 * 20e3 / 3.072e6, rel=1e-3)


def test_estimate_of_known_shares(tmp_path):
    sampled = {("xota", "xmbsap"): 100e-6}
    band = {("xota", "xmbsap"): 10e-6}
    devices = [noise.read_contributions(write_run(tmp_path / f"{k}.txt", shares))[1]
               for k, shares in enumerate((band, sampled, band, sampled))]
    figures = noise.estimate(CONSTANTS, *devices)

    cu, cd, ci, cpar = 0.25e-12, 4.5e-12, 24.3e-12, 0.92e-12
    factor = noise.in_band_factor(1 - cd / ci, 3.072e6, 20e3)
    cs = 8 * cu + cd
    want_sampled = math.sqrt(((cs * 100e-6) ** 2 + (cd * 100e-6) ** 2) / ci ** 2 * factor)
    want_low = 10e-6 * (cs / cd) / ((ci + cs + cpar) / ci)
    want_ktc = math.sqrt(2 * 5.497e-21 * (16 * cu + 2 * cd) / ci ** 2 * factor)
    assert figures["noise_sampled_uvrms"] == pytest.approx(want_sampled)
    assert figures["noise_low_uvrms"] == pytest.approx(want_low)
    assert figures["noise_ktc_uvrms"] == pytest.approx(want_ktc)
    assert figures["noise_uvrms"] == pytest.approx(math.sqrt(want_sampled ** 2 + want_low ** 2 + want_ktc ** 2))

    # Doubling the sampled shares doubles the sampled term, in both orders of the phases
    doubled = [noise.read_contributions(write_run(tmp_path / f"d{k}.txt", shares))[1]
               for k, shares in enumerate((band, {key: 2 * v for key, v in sampled.items()}, band, sampled))]
    larger = noise.estimate(CONSTANTS, *doubled)
    assert larger["noise_sampled_uvrms"] > figures["noise_sampled_uvrms"] * 1.5


def test_switch_shares_stay_out_of_the_sampled_term(tmp_path):
    quiet = {("xota", "xminp"): 1e-6}
    loud_switch = {("xota", "xminp"): 1e-6, ("xfeedback", "xsbp1"): 500e-6}
    base = [noise.read_contributions(write_run(tmp_path / f"b{k}.txt", quiet))[1] for k in range(4)]
    switched = [noise.read_contributions(write_run(tmp_path / f"s{k}.txt", loud_switch))[1] for k in range(4)]
    assert noise.estimate(CONSTANTS, *switched)["noise_uvrms"] == pytest.approx(
        noise.estimate(CONSTANTS, *base)["noise_uvrms"])


@pytest.mark.parametrize("text", [
    "",
    "onoise_total = 0.0\n",
    "onoise_total = 1e-5\n",
    "onoise_total = nan\nonoise_total.m.xcore2.xota.xminp.m = 1e-5\n",
    "onoise_total = 1e-5\nonoise_total.m.xcore2.xota.xminp.m = 1e-5 garbled\n",
    "onoise_total = 1e-5\nonoise_total.m.xcore2.xota.xminp.m = 2e-5\n",
])
def test_bad_runs_fail(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        noise.read_contributions(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        noise.read_contributions(tmp_path / "absent.txt")
    with pytest.raises(MeasureError):
        noise.read_constants(tmp_path / "absent.txt")


def test_constants_must_be_complete_and_positive(tmp_path):
    assert noise.read_constants(write_constants(tmp_path / "good.txt"))["ci"] == pytest.approx(24.3e-12)
    partial = dict(CONSTANTS)
    del partial["cd"]
    with pytest.raises(MeasureError):
        noise.read_constants(write_constants(tmp_path / "partial.txt", partial))
    negative = dict(CONSTANTS, cu=-1e-13)
    with pytest.raises(MeasureError):
        noise.read_constants(write_constants(tmp_path / "negative.txt", negative))


def test_main_fails_without_its_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main([]) == 1
