"""Tests of the whole-core probe measurements"""

import numpy as np
import pytest

from analysis import core_probe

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
