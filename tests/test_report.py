"""The README's results tables mark each corner's value against the row's limits."""

import pytest

from muntjac import report


def files(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "gain"\nfigure = "b.gain_db"\nmin = -0.5\nmax = 0.5\nunit = "dB"\n')
    (tmp_path / "top.spice").write_text("Xa 1 2 drawn_a\nXb 3 4 re_drawn_b\n* drawn_b in a comment\n")
    deck = tmp_path / "b.sp"
    deck.write_text("title\n* plain in a comment\n.include top.spice ; plain again\n.end\n")
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{limits}"\n[[spec]]\nname = "noise"\nfigure = "n.uv"\nmax = 200\n'
                      '[library]\ncells = ["drawn_a", "drawn_b", "plain"]\n'
                      '[[cell]]\nname = "drawn_a"\nlayout = "a.gds"\n'
                      '[[cell]]\nname = "drawn_b"\nlayout = "b.gds"\n'
                      f'[[bench]]\nname = "b"\ndeck = "{deck}"\n'
                      '[[bench]]\nname = "n"\ncommand = "true"\n'
                      '[[bench]]\nname = "m"\ncommand = "true"\ncell = ["plain", "drawn_b"]\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ngain,typical,0.1,dB,extracted\ngain,slow_hot,0.7,dB,extracted\n")
    return config, values


def test_table_marks_values_against_limits_and_rows_without_values(tmp_path):
    config, values = files(tmp_path)
    text = report.table([(config, values)], "a test run")
    gain = next(line for line in text.splitlines() if line.startswith("| gain "))
    noise = next(line for line in text.splitlines() if line.startswith("| noise "))
    # drawn_a stands in the included file; drawn_b only in a comment and as part of a longer name;
    # plain has no layout
    assert "| 0.1 |" in gain and "0.7 (missed)" in gain and gain.endswith("| extracted | drawn_a | missed |")
    assert noise.endswith("| none | no value |")
    assert report.drawn_in_benches(config)["m"] == ["drawn_b"]  # a command's listed cells
    assert "a test run" in text


def test_compare_puts_schematic_and_extracted_side_by_side_in_that_order(tmp_path):
    sch, ext = tmp_path / "s.csv", tmp_path / "e.csv"
    sch.write_text("row,where,value,unit,netlist\ngain,typical,0.25,dB,schematic\n")
    ext.write_text("row,where,value,unit,netlist\ngain,typical,0.75,dB,extracted\ngain,fast_cold,0.5,dB,extracted\n")
    lines = report.compare(sch, ext, ["gain"], "runs").splitlines()
    assert "| gain | typical | 0.25 | 0.75 |" in lines
    assert "| gain | fast_cold | not run | 0.5 |" in lines


def test_garbled_or_missing_values_fail(tmp_path):
    config, _ = files(tmp_path)
    bad = tmp_path / "bad.csv"
    bad.write_text("a,b\n1,2\n")
    with pytest.raises(ValueError):
        report.table([(config, bad)], "run")
    assert report.main(["report", "table", "run", f"{config}:{tmp_path / 'none.csv'}"]) == 1
    assert report.main(["report", "table", "run", "no-colon"]) == 1
    # a deck that includes a file that is not there: its drawn blocks can't be told
    _, values = files(tmp_path)
    (tmp_path / "b.sp").write_text("title\n.include gone.spice\n.end\n")
    with pytest.raises(ValueError):
        report.table([(config, values)], "run")
    assert report.main(["report"]) == 2
