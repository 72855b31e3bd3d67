"""Tests of the whole-core probe measurements"""

import numpy as np
import pytest

from analysis import core_probe
from conftest import parse_figures

NETLIST = """* two levels of subcircuits
.subckt inverter VDD VSS IN OUT
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1
+ l=0.15 $ continued line
.ends inverter
.subckt buffer VDD VSS IN OUT
X1 VDD VSS IN MID inverter
X2 VDD VSS MID OUT inverter
XC MID VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends buffer
Xtop VDD 0 A Y buffer
.control
Xignored a b c d sky130_fd_pr__nfet_01v8
.endc
"""


def write_raw(path, names, columns):
    """Binary ngspice raw file of real transient data."""
    values = np.column_stack(columns).astype("<f8")
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {values.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.tobytes())


def test_rusage_counts_take_the_last_run():
    text = "Transient iterations = 10\nTransient timepoints = 5\n" \
           "Transient iterations = 6420\nTransient timepoints = 2206\n"
    assert core_probe.rusage_counts(text) == {"iterations": 6420, "points": 2206}


def test_rusage_counts_fail_without_a_transient():
    with pytest.raises(core_probe.ProbeError):
        core_probe.rusage_counts("Total analysis time (seconds) = 1.0\n")


def test_flatten_names_nodes_as_ngspice_does(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text(NETLIST)
    subcircuits, top = core_probe.parse_netlist(core_probe.netlist_lines([path]))
    devices = {device["name"]: device["nodes"] for device in core_probe.flatten_mos(subcircuits, top)}
    assert sorted(devices) == ["xtop.x1.xn", "xtop.x1.xp", "xtop.x2.xn", "xtop.x2.xp"]
    assert devices["xtop.x1.xp"] == ["xtop.mid", "a", "vdd", "vdd"]
    assert devices["xtop.x2.xn"] == ["y", "xtop.mid", "0", "0"]


def test_stress_finds_the_largest_pair_after_the_start(tmp_path):
    time = np.linspace(0, 10e-9, 11)
    drain = np.full(11, 1.8)
    gate = np.zeros(11)
    gate[1] = 5.0
    gate[7] = 2.5
    source = np.zeros(11)
    path = tmp_path / "probe.raw"
    write_raw(path, ["time", "v(d)", "v(g)", "v(s)"], [time, drain, gate, source])
    record = core_probe.read_raw(path)
    assert np.allclose(record["g"], gate)

    devices = [{"name": "xm", "nodes": ["d", "g", "s", "0"]}]
    result = core_probe.terminal_stress(devices, record, 2e-9)[0]
    assert result["pair"] == "gs"
    assert result["volts"] == pytest.approx(2.5)
    assert result["time"] == pytest.approx(7e-9)
    assert result["gate_bulk"] == pytest.approx(2.5)


def test_stress_reports_a_node_that_was_not_saved(tmp_path):
    path = tmp_path / "probe.raw"
    write_raw(path, ["time", "v(d)"], [np.array([0.0, 1e-9]), np.array([0.0, 1.0])])
    devices = [{"name": "xm", "nodes": ["d", "g", "0", "0"]}]
    with pytest.raises(core_probe.ProbeError):
        core_probe.terminal_stress(devices, core_probe.read_raw(path), 0.0)


# Post steps run on made-up folders

PERIOD = core_probe.PERIOD_S
FIRST = core_probe.FIRST_EDGE_S
SUPPLY = 1.8

LOG = """Total iterations = 6650
Transient iterations = 6420
Transient timepoints = 2206
Accepted timepoints = 1800
Rejected timepoints = 406
Transient iterations for the last time point = 0
"""


def run_probe(monkeypatch, capsys, folder, argv):
    """Run a probe on folder; its exit code, figures, and its output and error text."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = core_probe.main(argv)
    captured = capsys.readouterr()
    figures = parse_figures(captured.out)
    print(captured.out + captured.err)
    return code, figures, captured.out, captured.err


def assert_fails(monkeypatch, capsys, folder, argv):
    code, _, _, error = run_probe(monkeypatch, capsys, folder, argv)
    assert code != 0
    assert "measurement failed" in error and len(error.strip().splitlines()) == 1


def test_cost_reads_a_known_log(monkeypatch, capsys, tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    code, figures, *_ = run_probe(monkeypatch, capsys, tmp_path, ["cost"])
    assert code == 0
    assert figures["tran_iterations"] == 6420
    assert figures["iterations_per_point"] == pytest.approx(6420 / 2206, rel=1e-5)


@pytest.mark.parametrize("case", ["missing", "empty", "short", "nan", "aborted"])
def test_cost_refuses_bad_logs(monkeypatch, capsys, tmp_path, case):
    texts = {"empty": "", "short": LOG.replace("= 1800", "= 300"),
             "nan": LOG.replace("= 6420", "= nan"), "aborted": LOG + "run simulation(s) aborted\n"}
    if case in texts:
        (tmp_path / "run.log").write_text(texts[case])
    assert_fails(monkeypatch, capsys, tmp_path, ["cost"])


# Device stress

INVERTER = """.subckt inverter VDD VSS IN OUT
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends inverter
"""
CORE = """.subckt core VDD VSS IN OUT
X1 VDD VSS IN MID inverter
X2 VDD VSS MID OUT inverter
XC MID VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends core
"""
STRESS_ARGS = ["stress", "--under", "xbench.", "--core", "core", "--deck-cycles", "2", "--from-s", "20e-9"]


def stress_folder(tmp_path, core=CORE, cells=INVERTER, end_s=FIRST + 2 * PERIOD, spoil=None):
    """A run folder of two inverters in a core, its schematics beside it, and a record with known peaks."""
    schematics = tmp_path / "circuits"
    schematics.mkdir(parents=True)
    (schematics / "inverter.spice").write_text(INVERTER)
    (schematics / "core.spice").write_text(CORE)
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.sp").write_text("* made-up run\n.include cells.spice\n" + core + "Xbench VDD 0 A Y core\n.end\n")
    (run / "cells.spice").write_text(cells)

    # A square wave at the input, with a 3 V spike before the start and a 2.2 V spike after it
    time = np.linspace(0, end_s, 661)
    a = np.where(np.floor(time / 50e-9) % 2 == 0, 0.0, SUPPLY)
    a[np.argmin(np.abs(time - 10e-9))] = 3.0
    spike = int(np.argmin(np.abs(time - 401e-9)))
    a[spike] = 2.2
    mid = SUPPLY - np.where(np.arange(time.size) == spike, 0.0, a)
    columns = [time, np.full(time.size, SUPPLY), a, mid, a.copy()]
    if spoil is not None:
        columns[3][spoil] = np.nan
    write_raw(run / "device_stress.raw", ["time", "v(vdd)", "v(a)", "v(xbench.mid)", "v(y)"], columns)
    return run, ["--schematics", str(schematics)], float(time[spike])


def test_stress_reads_a_known_peak(monkeypatch, capsys, tmp_path):
    run, schematics, spike_s = stress_folder(tmp_path)
    code, figures, output, _ = run_probe(monkeypatch, capsys, run, STRESS_ARGS + schematics)
    assert code == 0
    assert figures["max_terminal_v"] == pytest.approx(2.2)
    assert figures["max_gate_bulk_v"] == pytest.approx(2.2)
    assert f"stress: xbench.x1.xn gs 2.2000 V at {spike_s * 1e9:.2f} ns" in output


def test_stress_refuses_an_unknown_subcircuit(monkeypatch, capsys, tmp_path):
    core = CORE.replace(".ends core", "X3 VDD VSS MID OUT2 mystery\n.ends core")
    run, schematics, _ = stress_folder(tmp_path, core=core)
    assert_fails(monkeypatch, capsys, run, STRESS_ARGS + schematics)


def test_stress_refuses_another_device_count(monkeypatch, capsys, tmp_path):
    run, schematics, _ = stress_folder(tmp_path, cells=INVERTER.replace("XN OUT IN VSS VSS", "CN OUT VSS"))
    assert_fails(monkeypatch, capsys, run, STRESS_ARGS + schematics)
    run, schematics, _ = stress_folder(tmp_path / "given")
    assert_fails(monkeypatch, capsys, run, STRESS_ARGS + schematics + ["--mos", "6"])


@pytest.mark.parametrize("case", ["missing", "empty", "short", "nan"])
def test_stress_refuses_bad_records(monkeypatch, capsys, tmp_path, case):
    end_s = FIRST + 1.5 * PERIOD if case == "short" else FIRST + 2 * PERIOD
    run, schematics, _ = stress_folder(tmp_path, end_s=end_s, spoil=300 if case == "nan" else None)
    if case == "missing":
        (run / "device_stress.raw").unlink()
    if case == "empty":
        (run / "device_stress.raw").write_bytes(b"")
    assert_fails(monkeypatch, capsys, run, STRESS_ARGS + schematics)


# Element charge

CHARGE_ARGS = ["charge", "--deck-cycles", "16", "--skip", "2"]


def charge_record(path, cycles=16, error_cycle=None, error_v=0.0, stuck=None, spoil=False, seed=4):
    """Plates of eight ideal elements over a tone, with one plate error and chosen faults; the error cycle."""
    rng = np.random.default_rng(seed)
    bits = rng.integers(0, 2, size=(cycles + 1, 8)).astype(bool)
    if stuck is not None:
        bits[:, stuck] = False
    if error_cycle is None:
        error_cycle = next(k for k in range(4, cycles) if bits[k, 3] != bits[k - 1, 3])

    # Phase edges of each cycle, with a sample on either side
    ns = 1e-9
    half = PERIOD / 2
    offsets = np.array([0, 2 * ns, 3 * ns, half - 3 * ns, half - 2 * ns, half, half + 2 * ns, half + 3 * ns,
                        PERIOD - 2 * ns, PERIOD - ns])
    edges = (FIRST + PERIOD * np.arange(cycles)[:, None] + offsets[None, :]).ravel()
    time = np.unique(np.concatenate(([0.0], edges - 0.05 * ns, edges + 0.05 * ns, [FIRST + cycles * PERIOD])))
    started = time >= FIRST
    cycle = np.clip(np.floor((time - FIRST) / PERIOD).astype(int), 0, cycles)
    phase = np.where(started, time - FIRST - cycle * PERIOD, 0.0)
    first_phase = phase < half

    def high(low_s, high_s):
        return SUPPLY * (started & (phase >= low_s) & (phase < high_s))

    vrefp, vrefn, vcmi, summing = 1.3, 0.5, 0.4, 0.45
    nodes = {"vdd": np.full(time.size, SUPPLY), "xbench.vrefp": np.full(time.size, vrefp),
             "xbench.vrefn": np.full(time.size, vrefn), "xbench.vcmi": np.full(time.size, vcmi),
             "xbench.xcore.sump": np.full(time.size, summing), "xbench.xcore.sumn": np.full(time.size, summing),
             "xbench.xcore.ph1e": high(2 * ns, half - 2 * ns), "xbench.xcore.ph2e": high(half + 2 * ns, PERIOD - 2 * ns),
             "xbench.xcore.ph1d": high(3 * ns, half - 3 * ns), "xbench.xcore.ph2d": high(half + 3 * ns, PERIOD - ns)}
    for element in range(8):
        bit = bits[cycle, element]
        nodes[f"xbench.xcore.xselect.bit{element}"] = SUPPLY * bit
        for side, sampled_high in (("p", bit), ("n", ~bit)):
            sampled = np.where(sampled_high, vrefp, vrefn)
            dumped = np.where(sampled_high, vrefn, vrefp)
            nodes[f"xbench.xcore.xarray.top_{side}{element}"] = np.where(first_phase, vcmi, summing)
            nodes[f"xbench.xcore.xarray.bot_{side}{element}"] = np.where(first_phase, sampled, dumped)
    nodes["xbench.xcore.xarray.bot_p3"] = nodes["xbench.xcore.xarray.bot_p3"] + error_v * (
        (cycle == error_cycle) & ~first_phase & started)
    if spoil:
        nodes["xbench.xcore.xarray.top_n5"][time.size // 2] = np.nan
    names = ["time"] + [f"v({name})" for name in nodes]
    write_raw(path / "element_charge.raw", names, [time] + list(nodes.values()))
    return error_cycle


def test_charge_reads_a_known_plate_error(monkeypatch, capsys, tmp_path):
    charge_record(tmp_path, error_v=0.8e-3)
    code, figures, *_ = run_probe(monkeypatch, capsys, tmp_path, CHARGE_ARGS)
    assert code == 0
    assert figures["charge_error_max_pct"] == pytest.approx(0.1, rel=1e-3)
    assert figures["charge_error_toggled_max_pct"] == pytest.approx(0.1, rel=1e-3)
    assert figures["latch_to_switch_ns"] == pytest.approx(1.0, abs=0.01)


def test_charge_refuses_an_element_that_never_toggles(monkeypatch, capsys, tmp_path):
    charge_record(tmp_path, stuck=6)
    assert_fails(monkeypatch, capsys, tmp_path, CHARGE_ARGS)


@pytest.mark.parametrize("case", ["missing", "empty", "short", "nan"])
def test_charge_refuses_bad_records(monkeypatch, capsys, tmp_path, case):
    charge_record(tmp_path, cycles=12 if case == "short" else 16, spoil=case == "nan")
    if case == "missing":
        (tmp_path / "element_charge.raw").unlink()
    if case == "empty":
        (tmp_path / "element_charge.raw").write_bytes(b"")
    assert_fails(monkeypatch, capsys, tmp_path, CHARGE_ARGS)
