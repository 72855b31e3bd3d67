"""Tests of the element weights of the extracted array"""

from pathlib import Path

import pytest

from analysis import array_weights

CASE = Path(__file__).parent / "cases" / "array_weights.spice"
UNIT_F = 207.6e-15


def weights_of(text, tmp_path):
    path = tmp_path / "dac_array.spice"
    path.write_text(text)
    return array_weights.weights(*array_weights.read_netlist(path))


def test_mim_unit_at_typical():
    assert array_weights.mim_farads(10.025, 10.025) == pytest.approx(UNIT_F, rel=1e-12)


def test_spice_numbers_with_suffixes():
    assert array_weights.spice_number("0.5f") == pytest.approx(0.5e-15)
    assert array_weights.spice_number("2.5e-16") == pytest.approx(2.5e-16)
    assert array_weights.spice_number("1.2FF") == pytest.approx(1.2e-15)
    assert array_weights.spice_number("3meg") == pytest.approx(3e6)
    assert array_weights.spice_number("3m") == pytest.approx(3e-3)


def test_known_weights_of_the_case():
    halves = array_weights.weights(*array_weights.read_netlist(CASE))
    assert halves["p", 0] == pytest.approx(UNIT_F + (1 + 0.5 - 0.25 + 0.1) * 1e-15, rel=1e-12)
    assert halves["n", 2] == pytest.approx(UNIT_F + (2 - 0.5) * 1e-15, rel=1e-12)
    for key, value in halves.items():
        if key not in (("p", 0), ("n", 2)):
            assert value == pytest.approx(UNIT_F, rel=1e-12), key


def test_main_prints_the_spread(capsys):
    assert array_weights.main([str(CASE)]) == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    unit = UNIT_F * 1e15 + (1.35 + 1.5) / 16
    assert figures["spread_ff"] == pytest.approx(1.5, rel=1e-5)
    assert figures["unit_ff"] == pytest.approx(unit, rel=1e-5)
    assert figures["spread_unit_pct"] == pytest.approx(100 * 1.5 / unit, rel=1e-5)
    assert figures["weight_3_ff"] == pytest.approx(2 * UNIT_F * 1e15, rel=1e-5)


def test_missing_unit_fails(tmp_path):
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("XC5N "))
    with pytest.raises(array_weights.WeightError, match="element 5 has no N unit"):
        weights_of(text, tmp_path)


def test_missing_switch_fails(tmp_path):
    text = CASE.read_text().replace("XT4PS top_p4 PH2E SUMN", "XT4PS top_p4 PH2E VCMI")
    with pytest.raises(array_weights.WeightError, match="top_p4 has no switch"):
        weights_of(text, tmp_path)


@pytest.mark.parametrize("line", ["Cw9 bot_p1 SUMN", "Cw9 bot_p1 SUMN 1.0.2f", "Cw9 bot_p1 SUMN nan",
                                  "XC9P top_p1 bot_p1 sky130_fd_pr__cap_mim_m3_1 l=10"])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(array_weights.WeightError):
        weights_of(CASE.read_text() + line + "\n", tmp_path)


def test_missing_file_fails(tmp_path):
    assert array_weights.main([str(tmp_path / "absent.spice")]) == 1


def test_no_netlist_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert array_weights.main([]) == 1
