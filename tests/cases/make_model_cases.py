"""Writes tests/cases/model_CORNER.json: self-made test inputs in the schema of the error model's
per-corner output (spec/model/CORNER/model.json of a sign-off run), for the datasheet's tests.

    python3 tests/cases/make_model_cases.py

They are not the model's output: each response is the ideal charge-transfer band-pass
H(z) = kin z^-1 (1 - z^-1) / (1 - (2 - kd - k) z^-1 + (1 - kd) z^-2) at fs = 20 MHz, with k and kd
solved for a round fo and Q per corner, and every other figure a plausible number typed in here.
"""

import json
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import fsolve

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))  # the project's root, for muntjac
from muntjac.measure import centre_and_q  # noqa: E402

FS = 20e6
GRID = np.linspace(0.2e6, 9.5e6, 18601)
TONES = [1.25e6, 2.0e6, 3.3333333e6]
NOTE = ("self-made test input for tests/test_datasheet.py, written by tests/cases/make_model_cases.py: "
        "an ideal biquad and typed-in numbers, not the error model's output")
# corner: (fo MHz, Q, OTA gain V/V, transistor - model at the three tones in dB, the same in deg)
CORNERS = {
    "typical": (1.996, 1.006, 660.4, (0.010, 0.004, -0.012), (0.10, 0.05, -0.08)),
    "slow_hot": (1.990, 1.005, 427.0, (0.015, 0.006, -0.018), (0.14, 0.07, -0.11)),
    "slow_cold": (1.996, 1.006, 538.0, (0.012, 0.005, -0.015), (0.12, 0.06, -0.09)),
    "fast_cold": (1.997, 1.006, 740.0, (0.008, 0.003, -0.010), (0.08, 0.04, -0.06)),
}


def response(k, kd, f):
    zi = np.exp(-2j * np.pi * np.asarray(f, float) / FS)
    return zi * (1 - zi) / (1 - (2 - kd - k) * zi + (1 - kd) * zi**2)


def solve(fo, q):
    """(kin, k, kd) for peak fo, Q = fo / bandwidth and 0 dB at the peak."""
    def error(x):
        found, qq, _ = centre_and_q(GRID, np.abs(response(x[0], x[1], GRID)))
        return [found / 1e6 - fo, qq - q]
    k, kd = fsolve(error, [0.16, 0.3], xtol=1e-12)
    _, _, peak = centre_and_q(GRID, np.abs(response(k, kd, GRID)))
    return 1 / peak, k, kd


def sweep(a_db):
    """fo, Q and gain against the OTA gain: as built (fo moves by about 5/A less the
    predistortion's 5/A at 660 V/V, Q and gain by 1/A^2) and a conventional LDI biquad (fo by
    about 1/A, damping by about 3.2/A)."""
    a = 10 ** (np.asarray(a_db, float) / 20)
    built = {"fo_mhz": 2.0 * (1 - 5 / a + 5 / 660.4), "q": 1 + 200 / a**2, "gain_db": 20 * np.log10(1 + 200 / a**2)}
    q_conv = 1 / (1 + 3.18 / a)
    conventional = {"fo_mhz": 2.0 * (1 - 1 / a), "q": q_conv, "gain_db": 20 * np.log10(q_conv)}
    return {"a_db": list(map(float, a_db)),
            "built": {key: [round(float(v), 6) for v in value] for key, value in built.items()},
            "conventional": {key: [round(float(v), 6) for v in value] for key, value in conventional.items()}}


def case(corner, fo, q, gain, tone_db, tone_deg):
    kin, k, kd = solve(fo, q)
    f = np.geomspace(0.3e6, 8e6, 240)
    h = kin * response(k, kd, f)
    ht = kin * response(k, kd, TONES)
    model_db, model_deg = 20 * np.log10(np.abs(ht)), np.degrees(np.angle(ht))
    rounded = lambda values: [round(float(v), 5) for v in values]
    return {
        "note": NOTE,
        "corner": corner,
        "netlist": "INT1 extracted, the other blocks schematic",
        # the tests put the digest of muntjac/ as it stands here, as a run of the model would
        "source": {"commit": "abc1234def", "changed": False, "digest": "filled in by the tests"},
        "parameters_from": [
            {"what": "the OTA's gain, input capacitance and noise", "bench": "the OTA alone on the bias", "netlist": "schematic"},
            {"what": "the integrators' settling residuals and the sampling instant", "bench": "the whole biquad, a step",
             "netlist": "INT1 extracted, the other blocks schematic"}],
        "params": {"ota_gain_vv": gain, "ota_cin_ff": 657.4,
                   "settling_residual": {"int1_1": 5e-4, "int1_2": 4e-4, "int2_1": 4e-4, "int2_2": 5e-4},
                   "sample_delay_ns": 0.6, "input_rc_ns": 1.2},
        "fo_mhz": fo, "q": q, "gain_db": round(float(20 * np.log10(np.abs(kin * response(k, kd, [fo * 1e6]))[0])), 5),
        "curve": {"f_hz": rounded(f), "mag_db": rounded(20 * np.log10(np.abs(h))), "phase_deg": rounded(np.degrees(np.angle(h)))},
        "tones": {"f_hz": TONES, "model_db": rounded(model_db), "model_deg": rounded(model_deg),
                  "transistor_db": rounded(model_db + np.array(tone_db)),
                  "transistor_deg": rounded(model_deg + np.array(tone_deg))},
        "agreement": {"gain_agree_db": abs(tone_db[1]), "phase_agree_deg": abs(tone_deg[1]),
                      "edge_agree_db": max(abs(tone_db[0]), abs(tone_db[2]))},
        "mismatch": {"samples": 200, "seed": 1, "unit_sigma_pct": 0.1, "fo_3sigma_pct": 0.05, "q_3sigma_pct": 0.1,
                     "gain_3sigma_db": 0.01},
        "noise": {"noise_uvrms": 196.7, "shares_uvrms": {"cin": 43.9, "cd": 45.0, "c21": 48.6, "c12": 48.1,
                                                         "node_b1": 27.3, "node_b2": 28.5, "ota1": 125.0,
                                                         "ota2": 113.5}},
        "offset": {"ota1_read_vv": 0.0, "ota1_other_vv": 0.998, "ota2_read_vv": 0.0, "ota2_other_vv": 0.0},
        "gain_sweep": sweep(range(30, 75, 5)),
    }


def main():
    here = Path(__file__).parent
    for corner, (fo, q, gain, tone_db, tone_deg) in CORNERS.items():
        path = here / f"model_{corner}.json"
        path.write_text(json.dumps(case(corner, fo, q, gain, tone_db, tone_deg), indent=1) + "\n")
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
