"""layout/lvsnet.py: the LVS reference of a drawn integrator."""
import importlib.util
import pathlib

import pytest

spec = importlib.util.spec_from_file_location(
    "lvsnet", pathlib.Path(__file__).resolve().parents[1] / "layout" / "lvsnet.py")
lvsnet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lvsnet)

LEAF = """** sch_path: x
**.subckt muntjac_sw a b en enb vdd vss
*.iopin a
XMN a en b vss sg13_lv_nmos w=24u l=0.4u ng=8 m=1
XCw a vss cparasitic C=5f
**.ends
.end
"""
TOP = """* top
.subckt muntjac_int1 a b
Xs a b e eb vdd vss muntjac_sw
.ends muntjac_int1
"""


def test_leaf_renamed_and_wire_loads_dropped(tmp_path):
    leaf = tmp_path / "sw.spice"
    leaf.write_text(LEAF)
    body = lvsnet.leaf_body(leaf, "muntjac_int1")
    assert body[0] == ".subckt muntjac_int1_sw a b en enb vdd vss"
    assert body[-1] == ".ends"
    assert not any("cparasitic" in line for line in body)
    assert any(line.startswith("XMN a en b vss sg13_lv_nmos") for line in body)


def test_top_uses_renamed_leaf(tmp_path, capsys):
    leaf = tmp_path / "sw.spice"
    leaf.write_text(LEAF)
    top = tmp_path / "int1.spice"
    top.write_text(TOP)
    lvsnet.main(str(top), [str(leaf)])
    out = capsys.readouterr().out
    assert "Xs a b e eb vdd vss muntjac_int1_sw" in out
    assert ".subckt muntjac_int1 a b" in out


def test_garbled_leaf_fails(tmp_path):
    leaf = tmp_path / "sw.spice"
    leaf.write_text("XMN a en b vss sg13_lv_nmos w=1u l=1u\n")
    with pytest.raises(SystemExit):
        lvsnet.leaf_body(leaf, "muntjac_int1")


def test_top_without_int1_fails(tmp_path):
    leaf = tmp_path / "sw.spice"
    leaf.write_text(LEAF)
    top = tmp_path / "int1.spice"
    top.write_text(".subckt other a\n.ends\n")
    with pytest.raises(SystemExit):
        lvsnet.main(str(top), [str(leaf)])


def test_int2_names_its_own_leaves(tmp_path, capsys):
    leaf = tmp_path / "sw.spice"
    leaf.write_text(LEAF)
    top = tmp_path / "int2.spice"
    top.write_text(TOP.replace("muntjac_int1", "muntjac_int2"))
    lvsnet.main(str(top), [str(leaf)])
    out = capsys.readouterr().out
    assert ".subckt muntjac_int2_sw a b en enb vdd vss" in out
    assert "Xs a b e eb vdd vss muntjac_int2_sw" in out
    assert "muntjac_int1" not in out
