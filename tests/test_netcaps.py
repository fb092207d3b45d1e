"""layout/netcaps.py: each p/n pair's wiring capacitance and mismatch, from an extraction."""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("netcaps", ROOT / "layout" / "netcaps.py")
netcaps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netcaps)
CASE = ROOT / "tests" / "cases" / "netcaps_pairs.spice"


def test_totals_add_every_capacitor_of_a_net():
    total = netcaps.totals(CASE.read_text().splitlines())
    # o1p: 100 to vss, 10 to o1n, 2 to xsc_b1p; o1n: 95, 10, 2; a capacitor from a net to itself counts none
    assert total["o1p"] == pytest.approx(112e-15)
    assert total["o1n"] == pytest.approx(107e-15)
    assert total["vbn"] == pytest.approx(5e-15)


def test_pairs_found_and_bias_nets_left_out():
    total = netcaps.totals(CASE.read_text().splitlines())
    assert netcaps.pairs(total, ["vbp"]) == [("o1p", "o1n"), ("xsc_b1p", "xsc_b1n")]
    assert ("vbp", "vbn") in netcaps.pairs(total)


def test_mismatch_sign_and_size_in_both_orders():
    assert netcaps.mismatch_pct(112.0, 107.0) == pytest.approx(100 * 5 / 109.5)
    assert netcaps.mismatch_pct(107.0, 112.0) == pytest.approx(-100 * 5 / 109.5)
    assert netcaps.mismatch_pct(100.0, 50.0) == pytest.approx(100 * 50 / 75)


def test_printed_table_and_limit(capsys):
    assert netcaps.main([str(CASE), "--not", "vbp", "--show", "vss"]) == 0
    out = capsys.readouterr().out
    assert "o1(p/n)           112.0    107.0        4.57" in out
    assert "xsc_b1(p/n)        42.0     42.0        0.00" in out
    assert "worst pair mismatch = 4.57 %" in out
    # o1 is 4.57 % apart: over a 2 % limit it fails, under 5 % it passes
    assert netcaps.main([str(CASE), "--not", "vbp", "--limit", "2"]) == 1
    assert netcaps.main([str(CASE), "--not", "vbp", "--limit", "5"]) == 0


def test_garbled_or_missing_input_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt c a b\nC0 a b 1.5q\n.ends\n")
    assert netcaps.main([str(bad)]) == 1
    short = tmp_path / "short.spice"
    short.write_text(".subckt c a b\nC0 a b\n.ends\n")
    assert netcaps.main([str(short)]) == 1
    none = tmp_path / "none.spice"
    none.write_text(".subckt c a b\nR0 a b 1k\n.ends\n")
    assert netcaps.main([str(none)]) == 1
    nosub = tmp_path / "nosub.spice"
    nosub.write_text("C0 ap an 1f\n")
    assert netcaps.main([str(nosub)]) == 1
    assert netcaps.main([str(CASE), "--show", "nonet"]) == 1
    assert netcaps.main([str(tmp_path / "absent.spice")]) == 1
