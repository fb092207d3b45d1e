"""Tests of muntjac/crossings.py: signoff's row verdicts read as they were printed, never as a pass
when a run failed, a row is missing or a line is garbled."""

import pytest

from muntjac import crossings
from muntjac.measure import MeasurementError

MET = "row phase_gap, met on the schematic: 1.2109 ns (at least 0, at most 3) at ff_hot_low"
MISSED = ("row bias_startup, missed on the schematic: 7.36732 us (at least 0, at most 5) at typical; "
          "2 values from 0 to 7.3673, 1 outside")
NO_VALUE = ("row bias_startup, not measured: 1 of 1 runs gave no value: at ss_hot_lowrc, no line "
            "'start_us = number' was printed")


def test_verdicts_met_missed_and_no_value():
    assert crossings.verdict(MET)[:2] == ("phase_gap", "met")
    assert crossings.verdict(MISSED)[:2] == ("bias_startup", "missed")
    assert crossings.verdict(NO_VALUE)[:2] == ("bias_startup", "no value")


@pytest.mark.parametrize("line", ["row phase_gap met 1.2 ns", "row phase_gap, passed: 1.2 ns (x) at y", ""])
def test_garbled_row_line_fails(line):
    with pytest.raises(MeasurementError):
        crossings.verdict(line)


def test_cell_keeps_the_value_and_the_verdict():
    assert crossings.cell(["met", crossings.verdict(MET)[2]]) == "1.2109 ns, met"
    assert crossings.cell(["missed", crossings.verdict(MISSED)[2]]).startswith("7.36732 us, missed (2 values")


def test_run_that_failed_gives_no_value_even_with_a_met_line():
    record = crossings.read_run(MET, 1, "tb_phasegen", "ff_hot_low", ["phase_gap"])
    assert record["rows"]["phase_gap"][0] == "no value"


def test_missed_row_of_a_run_that_exited_1_stays_missed():
    record = crossings.read_run(MISSED, 1, "tb_bias_startup", "typical", ["bias_startup"])
    assert record["rows"]["bias_startup"][0] == "missed"


def test_row_not_printed_gives_no_value():
    record = crossings.read_run(MET, 0, "tb_phasegen", "ff_hot_low", ["phase_gap", "phase_lead"])
    assert record["rows"]["phase_gap"][0] == "met"
    assert record["rows"]["phase_lead"][0] == "no value"


def test_summary_figures_by_name_and_garbled_summary_fails():
    text = "tb_bias_startup ss_hot_lowrc: vsum_v=0.40836, design_ua=125.52, start_us=0..0.11475\n" + MET
    figures = crossings.summary_figures(text, "tb_bias_startup", "ss_hot_lowrc")
    assert figures == {"vsum_v": "0.40836", "design_ua": "125.52", "start_us": "0..0.11475"}
    assert crossings.summary_figures(text, "tb_bias_startup", "ff_hot_low") == {}
    with pytest.raises(MeasurementError):
        crossings.summary_figures("tb_x c: a=1, b", "tb_x", "c")


def test_document_marks_a_crossing_not_run():
    record = crossings.read_run(MET, 0, "tb_phasegen", "ff_hot_low", ["phase_gap"])
    record.update(cpu_s=100.0, date="2026-12-22 06:00", commit="abc1234")
    text = crossings.document({"tb_phasegen": {"ff_hot_low": record}}, "notes")
    line = next(line for line in text.splitlines() if line.startswith("| phase_gap |"))
    assert "1.2109 ns, met" in line and line.count("not run") == 3
