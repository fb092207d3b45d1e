"""layout/muntjac_int1.tcl: the route table's resistance, from the script's own procedures in tclsh."""
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "muntjac_int1.tcl"


def tcl(body):
    """Run BODY in tclsh after sourcing the layout script's procedures; its output lines."""
    if shutil.which("tclsh") is None:
        pytest.fail("missing tool: tclsh")
    text = f"set NO_MAIN 1\nsource {SCRIPT}\nif {{[catch {{\n{body}\n}} err]}} {{ puts stderr $err; exit 1 }}\n"
    run = subprocess.run(["tclsh"], input=text, capture_output=True, text=True, timeout=60)
    if run.returncode:
        raise RuntimeError(run.stderr)
    return run.stdout.splitlines()


def test_sheet_and_via_resistance():
    out = tcl("""
        set RNETS {a}
        wire a 4 0 0 0 100 1.0
        wire a 3 0 100 50 100 0.5
        wire a 6 50 100 60 100 2.0
        puts [viar 3 0.2]
        puts [viar 3 0.62]
        puts [viar 3 1.03]
        foreach e $EDGES(a) { puts [lindex $e 2] }
    """)
    # one cut 9 Ohm, four cuts 2.25, nine cuts 1; Metal4 100 um x 1 um is 8.8 Ohm, Metal3 50 x 0.5
    # is 8.8 Ohm, TopMetal1 10 x 2 is 0.09 Ohm
    assert [float(v) for v in out] == pytest.approx([9.0, 2.25, 1.0, 8.8, 8.8, 0.09])


def test_worst_path_takes_the_farther_branch_either_way():
    for order in ("b c", "c b"):
        out = tcl(f"""
            set RNETS {{a}}
            wire a 4 0 0 0 100 1.0
            edge a {{0 100 4}} {{0 100 3}} [viar 3 0.62] via3 0 0.62
            wire a 3 0 100 -20 100 1.0
            wire a 3 0 100 60 100 1.0
            set t(b) {{-20 100 3}}
            set t(c) {{60 100 3}}
            lassign [worst a {{0 0 4}} [list $t({order.split()[0]}) $t({order.split()[1]})]] r path
            puts $r
            puts [llength $path]
        """)
        # 8.8 (Metal4) + 2.25 (four Via3 cuts) + 5.28 (Metal3 60 um x 1 um), three edges
        assert float(out[0]) == pytest.approx(8.8 + 2.25 + 5.28)
        assert out[1] == "3"


def test_a_target_the_route_does_not_reach_fails():
    with pytest.raises(RuntimeError, match="no path"):
        tcl("""
            set RNETS {a}
            wire a 4 0 0 0 100 1.0
            worst a {0 0 4} {{5 5 4}}
        """)


def test_channel_tracks_and_their_widths():
    out = tcl("""
        channel C 10.0 {vss o1p|o1n . x1p}
        puts [ty C vss]
        puts [ty C o1p]
        puts [ty C o1n]
        puts [ty C x1p]
        puts $CHTOP(C)
    """)
    # vss 0.3 um at 10.15; the outputs' shared 1 um slot at 10.7 + 0.5; an empty 0.3 um slot; x1p
    # 0.3 um at 12.8 + 0.15; 0.4 um between slots
    assert [float(v) for v in out] == pytest.approx([10.15, 11.2, 11.2, 12.95, 13.1])
