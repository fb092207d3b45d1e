"""layout/merge_fingers.py: the extracted INT1 with each transistor's fingers merged."""
import importlib.util
import pathlib

import pytest

spec = importlib.util.spec_from_file_location(
    "merge_fingers", pathlib.Path(__file__).resolve().parents[1] / "layout" / "merge_fingers.py")
mf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mf)

NET = """.subckt cell a b g vss
X0 a g m vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.4u pre_layout=0
C0 a vss 1.5e-15
X1 b g m vss sg13_lv_nmos ad=3p pd=8u as=2p ps=6u w=2u l=0.4u pre_layout=0
X2 m g a vss sg13_lv_nmos ad=2p pd=6u as=1p ps=4u w=2u l=0.4u pre_layout=0
X3 a b m vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.4u pre_layout=0
X4 a g m vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.2u pre_layout=0
.ends
"""


def test_fingers_in_either_order_merge_with_areas_by_net():
    out = mf.merge(NET.splitlines())
    devices = [line for line in out if line.startswith("X")]
    assert len(devices) == 4                      # X0 and X2 merge; X1 (other drain), X3 (other gate), X4 (other l) stay
    x0 = next(line for line in devices if line.startswith("X0 "))
    assert x0.split()[:6] == ["X0", "a", "g", "m", "vss", "sg13_lv_nmos"]
    assert "w=4u" in x0 and "ng=2" in x0
    assert "ad=2p" in x0 and "as=4p" in x0        # a: 1p (X0's drain) + 1p (X2's source); m: 2p + 2p
    assert "pd=8u" in x0 and "ps=12u" in x0
    assert "C0 a vss 1.5e-15" in out              # every other line kept as written
    assert out.index(x0) < out.index("C0 a vss 1.5e-15")


def test_garbled_or_incomplete_transistors_fail(tmp_path):
    with pytest.raises(ValueError):
        mf.merge(["X0 a g m vss sg13_lv_nmos ad=1q pd=4u as=2p ps=6u w=2u l=0.4u"])   # a unit it does not know
    with pytest.raises(ValueError):
        mf.merge(["X0 a g m vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u l=0.4u"])        # no width
    with pytest.raises(ValueError):
        mf.merge(["X0 a g m vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.4u ng=2"])  # already fingered
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert mf.main(["merge_fingers.py", str(empty)]) == 1
    assert mf.main(["merge_fingers.py"]) == 2
