"""muntjac.powerup on synthetic power-up records with known wake times."""

import numpy as np
import pytest

from muntjac import powerup
from muntjac.measure import MeasurementError

VDD, VCM = 1.2, 0.6
T_RAMP = 2e-6


def record(wake, gain_before=0.2, cm_before=0.14, gain_after=1.0, cm_after=VCM, stop=4.5e-6):
    """A supply ramping to VDD by T_RAMP, clk at 20 MHz, a 2 MHz tone of 0.2 V per side; the output
    is the tone times gain_before with common mode cm_before until `wake` (absolute time), then the
    tone times gain_after about cm_after, updated once a cycle, 10 ns before each rising clk edge."""
    t = np.linspace(0, stop, 450001)
    vdd = VDD * np.minimum(t / T_RAMP, 1.0)
    clk = np.where(((t - 0.1e-9) % 50e-9) < 25e-9, vdd, 0.0)
    emf = 0.1 * np.sin(2 * np.pi * 2e6 * t)
    tn = (np.floor((t + 10e-9 - 0.1e-9) / 50e-9)) * 50e-9 + 0.1e-9   # the next read edge's instant
    e_n = 0.1 * np.sin(2 * np.pi * 2e6 * tn)
    awake = tn >= wake
    g = np.where(awake, gain_after, gain_before)
    cm = np.where(awake, cm_after, cm_before)
    return {"time": t, "v(vdd)": vdd, "v(clk)": clk, "v(sp)": VCM + emf, "v(sn)": VCM - emf,
            "v(voutp)": cm + g * e_n, "v(voutn)": cm - g * e_n}


def test_wake_time_is_read_from_the_ramps_end():
    result = powerup.figures(record(wake=2.8e-6), VDD, VCM)
    # the last pre-wake sample is read at 2.7501 us; the last window holding it ends nine samples
    # (0.45 us) later, at 3.2001 us: 1.2 us after the ramp's end (read at 1.998 us, within 1e-3 of vdd)
    assert result["wake_us"] == pytest.approx(1.2021, abs=1e-3)
    assert result["end_gain_db"] == pytest.approx(0.0, abs=0.01)
    assert result["end_cm_mv"] == pytest.approx(0.0, abs=0.01)
    later = powerup.figures(record(wake=3.2e-6), VDD, VCM)
    assert later["wake_us"] - result["wake_us"] == pytest.approx(0.4, abs=1e-3)   # not 0.2 or 0.8


def test_awake_before_the_ramps_end_reads_zero():
    assert powerup.figures(record(wake=1.0e-6), VDD, VCM)["wake_us"] == 0.0


def test_a_locked_filter_prints_nothing():
    with pytest.raises(powerup.Asleep):      # the F6 lock: -14 dB and 0.14 V for good
        powerup.figures(record(wake=9e-6), VDD, VCM)
    with pytest.raises(powerup.Asleep):      # gain right, common mode 30 mV off
        powerup.figures(record(wake=2.5e-6, cm_after=VCM + 0.03), VDD, VCM)
    with pytest.raises(powerup.Asleep):      # still waking in the final windows
        powerup.figures(record(wake=4.4e-6), VDD, VCM)


def test_common_mode_and_gain_each_count():
    both = powerup.figures(record(wake=2.6e-6, gain_before=1.0), VDD, VCM)       # only the CM was off
    only_gain = powerup.figures(record(wake=2.6e-6, cm_before=VCM), VDD, VCM)    # only the gain was off
    assert both["wake_us"] == pytest.approx(only_gain["wake_us"], abs=1e-9)
    assert both["wake_us"] > 0.5


def test_missing_or_garbled_input_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VCM", "0.6")
    assert powerup.main() == 1                      # no file
    (tmp_path / "powerup.txt").write_text("time v(vdd) v(clk) v(sp) v(sn) v(voutp) v(voutn)\n1 2 3\n4 5 x\n")
    assert powerup.main() == 1                      # garbled
    monkeypatch.delenv("SIGNOFF_VCM")
    assert powerup.main() == 1                      # no vcm to judge the final state by
    assert "Error:" in capsys.readouterr().out
    with pytest.raises(MeasurementError):
        powerup.figures({k: v[:1000] for k, v in record(wake=2.5e-6).items()}, VDD, VCM)
