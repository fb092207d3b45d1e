# muntjac-biquad datasheet

Generated on 2026-12-22 by `python3 -m muntjac.datasheet build/signoff/muntjac build/signoff/muntjac_int1 --run "signoff run on a clean clone of e4653cd (.ci/run, empty HOME, 2026-12-22)" --out doc` (muntjac/datasheet.py; not edited by hand) from the sign-off run: signoff run on a clean clone of e4653cd (.ci/run, empty HOME, 2026-12-22).

- `build/signoff/muntjac` (signoff 1.6c, `signoff/muntjac.toml`): verdict **PASS**.
- `build/signoff/muntjac_int1` (signoff 1.6c, `signoff/muntjac_int1.toml`): verdict **OPEN**; rows not passed in it: int1_settling.

Only SIGNOFF PASS is signed off. Each figure below says what it is from: the error model, the schematic, or transistors with the drawn INT1 extracted; the noise is an estimate.

## 1. The IP

A fully differential switched-capacitor band-pass biquad on IHP SG13G2: fo 2.0 MHz, Q 1.0, 0 dB midband gain, clocked at fs = 20 MHz (fs/fo = 10), for a supply of 1.08 to 1.32 V and 0 to 85 C, untrimmed. Both integrators are finite-gain-insensitive, offset-compensated integrators: each stores its OTA's error voltage on a capacitor in one phase and cancels it in the next, so Q, the midband gain and the output offset rest on capacitor ratios rather than on the single-stage OTA's gain and offset. The band-pass integrator INT1 (with its OTA, CMFB and switch and capacitor array) is drawn; the rest is schematic.

## 2. Block diagram

```
            1 kOhm                muntjac_int1 (band-pass, drawn)                voutp/voutn
 vinp/vinn --/\/\-- Cin --+--> [ sc1: C2, C3, Cd, C21, Cm | OTA | CMFB ] --+--> valid at the rising
                          ^ Cd (damping, cross-coupled)                    |    edge of clk
                          +-- C21 <-- [ sc2: C2, C3, C12, Cm | OTA | CMFB ] <-- C12 (cross-coupled)
                                        muntjac_int2 (low-pass, swapped phases)
 clk --> muntjac_phasegen --> p1 p1b p2 p2b p1e p2e (non-overlapping, early copies) --> every switch
 muntjac_bias (constant-gm, start-up) --> vbp vbn (OTAs, CMFBs) and vsum (summing-node level)
 vcm (0.6 V pin) --> output common mode, every bottom plate's reference; 20 pF on chip
```

H(z) = kin z^-1 (1 - z^-1) / (1 - (2 - kd - k) z^-1 + (1 - kd) z^-2), input sampled at the end
of phase 2, output read at the end of phase 2 one cycle later; kin = Cin/C2, kd = Cd/C2,
k = C21 C12 / C2^2, predistorted for the OTA's finite gain by `python3 -m muntjac.ratios`.
The phase table, with the phase in which each OTA's error shows at its output and why the read
edge is offset-free, is written at the head of `xschem/muntjac_sc1.sch`, `xschem/muntjac_sc2.sch`
and `spice/muntjac_int1.spice`.

## 3. Pins and operating conditions

| pin | direction | what it is | limits and conditions |
|---|---|---|---|
| vdd | supply | supply | 1.08 to 1.32 V (1.20 V typical) |
| vss | supply | ground | 0 V |
| clk | input | sampling clock: phase 1 while high, phase 2 while low; 50 % duty | 0 to vdd, 20 MHz, 200 ps edges; driven through 100 Ohm in the benches |
| vcm | input | reference: the output common mode and every bottom plate's level; 20 pF on chip | 0.6 V, through 1 kOhm in the benches |
| vinp | input | differential input, positive side, common mode vcm | 400 mVpp differential at most (the THD row's tone); 1 kOhm source each side |
| vinn | input | differential input, negative side | as vinp |
| voutp | output | band-pass output, positive side, common mode vcm | valid at the rising edge of clk (the end of phase 2); 2 pF load a side |
| voutn | output | band-pass output, negative side | as voutp |

| condition | value |
|---|---|
| supply vdd | 1.08 to 1.32 V, 1.20 V typical |
| temperature | 0 to 85 C, 27 C typical |
| sampling clock fs | 20 MHz, 0 to vdd, 200 ps edges, through 100 Ohm |
| output load | 2 pF from each output to ground |
| source | 1 kOhm in series with each input; vcm 0.6 V through 1 kOhm |
| input | 400 mVpp differential at most (the THD rows) |

The corners (the [[corner]] entries of `signoff/muntjac.toml` and the file it includes):

| corner | MOS | vdd (V) | temperature (C) | resistors | capacitors | HBT |
|---|---|---|---|---|---|---|
| typical | tt | 1.20 | 27 | typical | typical | typical |
| slow_hot | ss | 1.08 | 85 | wcs | wcs | wcs |
| slow_cold | ss | 1.08 | 0 | wcs | wcs | wcs |
| fast_cold | ff | 1.32 | 0 | bcs | bcs | bcs |

## 4. Figures over the corners

min, typical and max are over the corners at which the row is set (typical: the value at the typical corner, both ends of the 3 sigma interval for a sampled row, the range of a row with several cases); worst is the value nearest a limit (the largest, where a lower limit of 0 only marks a broken measurement); met: every value within the limit; signoff: the row's item in the run's report.json (or its note, for a stretch row); from: the model, the schematic, transistors with the drawn INT1 extracted (the bench holds it and the run simulated its extracted netlist), or the noise estimate.

### muntjac (`signoff/muntjac.toml`, run folder `build/signoff/muntjac`)

| row | what | limit | unit | min | typical | max | worst | stretch | met | signoff | from |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gain_midband | midband gain at 2.0 MHz, source EMF to differential output, extracted integrator | >= -0.5 and <= 0.5 | dB | 0.04994 | 0.04994 | 0.0676 | 0.0676 at slow_cold |  | met | pass | extracted INT1, rest schematic |
| settling | integrator output settles to 0.2% from the phase edge, extracted integrator | >= 0 and <= 22 | ns | 17.38 | not set | 18.58 | 18.58 at slow_cold |  | met | pass | extracted INT1, rest schematic |
| offset | differential output offset, untrimmed, mean +/- 3 sigma over the mismatch run, schematic | >= -10 and <= 10 | mV | -1.028 | -1.028 / 1.058 (3sigma of 30 samples) | 1.058 | 1.058 at typical |  | met | pass | extracted INT1, rest schematic |
| thd | THD of a 400 mVpp differential 2 MHz tone, extracted integrator | <= -50 | dB | -88.85 | -82.27 | -68.89 | -68.89 at slow_cold |  | met | pass | extracted INT1, rest schematic |
| noise | input-referred noise 1 to 3 MHz: an estimate from .noise and kT/C, not a periodic noise analysis | >= 0 and <= 200 | uVrms | 196.7 | 196.7 | 196.7 | 196.7 at typical |  | met | pass | estimate (.noise and kT/C) |
| centre_frequency | centre frequency, from the error model with block parameters at the corner | >= 1.98 and <= 2.02 | MHz | 1.987 | 1.996 | 1.997 | 1.987 at slow_hot |  | met | pass | model |
| q | quality factor, from the error model with block parameters at the corner | >= 0.95 and <= 1.05 |  | 1.007 | 1.007 | 1.008 | 1.008 at slow_hot |  | met | pass | model |
| power | supply power of the whole IP with the tone running, transistors | >= 0 and <= 4 | mW | 3.416 | 3.416 | 3.416 | 3.416 at typical |  | met | pass | extracted INT1, rest schematic |
| thd_stretch | THD of the 400 mVpp tone at typical (stretch) | <= -60 | dB | -82.27 | -82.27 | -82.27 | -82.27 at typical | stretch | met | stretch, met | extracted INT1, rest schematic |
| settling_stretch | integrator output settles to 0.1% from the phase edge (stretch) | >= 0 and <= 22 | ns | 18.89 | not set | 20.1 | 20.1 at slow_cold | stretch | met | stretch, met | extracted INT1, rest schematic |
| function_typical | the whole biquad passes the 2 MHz tone at 0 dB at typical, transistors | >= -0.5 and <= 0.5 | dB | 0.04994 | 0.04994 | 0.04994 | 0.04994 at typical |  | met | pass | extracted INT1, rest schematic |
| function_skirts | band-pass shape on transistors: 1 MHz and 4 MHz each at least 4 dB below 2 MHz | >= 4 | dB | 4.926 | 4.944 | 4.954 | 4.926 at slow_cold |  | met | pass | extracted INT1, rest schematic |
| ota_stability | differential loop phase margin of each OTA in its feedback phases and loads, worst | >= 60 | deg | 73.15 | 76.59 to 88.45 (8 cases) | 92.6 | 73.15 at fast_cold |  | met | pass | schematic |
| cmfb_stability | common-mode loop phase margin of each OTA with its switched-capacitor CMFB, worst | >= 45 | deg | 85.86 | 87.74 | 88.29 | 85.86 at slow_cold |  | met | pass | schematic |
| bias_startup | constant-gm bias: time from the supply ramp's end to its current within 2% of final | >= 0 and <= 5 | us | 0 | 0.01201 / 0 | 0.4621 | 0.4621 at slow_cold |  | met | pass | schematic |
| model_agreement | \|model - transistors\| on midband gain at the same corner | >= 0 and <= 0.3 | dB | 0.007575 | 0.009008 | 0.02898 | 0.02898 at slow_cold |  | met | pass | model |
| powerup_wake | from the end of a 2 us supply ramp (clock and 400 mVpp tone running) until the tone's gain and the output common mode hold their final values, printed only if those are 0 dB and vcm, INT1 extracted | >= 0 and <= 2 | us | 0.3018 | 0.5518 | 0.8021 | 0.8021 at slow_cold |  | met | pass | extracted INT1, rest schematic |
| output_cm | output common mode minus vcm at the rising clk edge, with the 400 mVpp tone, over the power-up run's last windows, INT1 extracted | >= -10 and <= 10 | mV | -4.62 | -4.049 | 2.254 | -4.62 at slow_cold |  | met | pass | extracted INT1, rest schematic |
| int2_settling | INT2's output settles to 0.2 % of its step within its phases, INT1 (extracted) as its source and load | >= 0 and <= 22 | ns | 19.51 | not set | 21.24 | 21.24 at slow_cold |  | met | pass | extracted INT1, rest schematic |
| model_phase_agreement | \|model - transistors\| on the 2 MHz phase (1.15 deg for each 1 % of fo) | >= 0 and <= 0.5 | deg | 0.2351 | 0.2351 | 0.3412 | 0.3412 at slow_cold |  | met | pass | model |
| model_edge_agreement | \|model - transistors\| on the gains at 1.25 and 3.33 MHz, the worse (Q and fo errors) | >= 0 and <= 0.1 | dB | 0.01095 | 0.02296 | 0.06437 | 0.06437 at slow_hot |  | met | pass | model |
| ota_swing_gain | OTA gain at +/-120 mV per side against its gain at 0 V, the larger change either way (THD budget) | >= 0 and <= 10 | % | 0.7327 | 0.8946 | 6.407 | 6.407 at slow_hot |  | met | pass | schematic |
| switch_ron | worst on-resistance of the arrays' switch muntjac_sw (eight muntjac_tg units as one fingered gate) at 0.5, 0.6 and 0.7 V, schematic | >= 0 and <= 400 | Ohm | 81.46 | 143.5 | 380.2 | 380.2 at slow_cold |  | met | pass | schematic |
| phase_nonoverlap | non-overlap of the two phases, p2 falling to p1 and p1e rising and the mirror case, smallest, into the biquad's switch gates, schematic | >= 0.3 | ns | 0.4247 | 0.6058 | 0.9434 | 0.4247 at fast_cold |  | met | pass | schematic |
| phase_gap | early phase falling to the next phase rising (lead plus non-overlap), largest: time taken from settling, schematic | >= 0 and <= 3 | ns | 0.8194 | 1.125 | 1.708 | 1.708 at slow_hot |  | met | pass | schematic |
| phase_lead | early phase falls before its late phase (bottom-plate sampling: summing-node switches open first), smallest, schematic | >= 0.2 | ns | 0.3495 | 0.4533 | 0.6624 | 0.3495 at fast_cold |  | met | pass | schematic |
| phase_read_margin | phase 2 (p2e) still high after clk crosses vdd/2 rising, when the output is read; negative if it fell before, schematic | >= 0.3 | ns | 0.4062 | 0.5866 | 0.9098 | 0.4062 at fast_cold |  | met | pass | schematic |

### muntjac_int1 (`signoff/muntjac_int1.toml`, run folder `build/signoff/muntjac_int1`)

| row | what | limit | unit | min | typical | max | worst | stretch | met | signoff | from |
|---|---|---|---|---|---|---|---|---|---|---|---|
| int1_settling | the drawn integrator alone, loaded by its next stage: output settles to 0.2% from the phase edge, extracted | >= 0 and <= 22 | ns | 16.75 | not set | 18.1 | 18.1 at slow_cold |  | met | fail (open item) | extracted INT1, rest schematic |


The error model at each corner (spec/model/CORNER/model.json):

| corner | netlist of its parameters | OTA gain (V/V) | OTA input C (fF) | worst settling residual | sample delay (ns) | input RC (ns) | fo (MHz) | Q | gain (dB) | agreement: gain (dB), phase (deg), edges (dB) | OTA offset to output, read edge (OTA1, OTA2) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | INT1 extracted, the other blocks schematic | 660.4 | 759.2 | 0.0001378 (int2_1) | 0.5896 | 1.254 | 1.996 | 1.007 | 0.04105 | 0.009008, 0.2351, 0.02296 | 1.01e-06, -0.003247 V/V |
| slow_hot | INT1 extracted, the other blocks schematic | 424.3 | 718.5 | 0.0002821 (int1_1) | 0.9125 | 1.397 | 1.987 | 1.008 | 0.03443 | 0.02386, 0.2493, 0.06437 | 2.425e-06, -0.004906 V/V |
| slow_cold | INT1 extracted, the other blocks schematic | 613.4 | 687.6 | -0.0008299 (int2_2) | 0.9093 | 1.51 | 1.995 | 1.007 | 0.03994 | 0.02898, 0.3412, 0.05562 | 1.113e-06, -0.003319 V/V |
| fast_cold | INT1 extracted, the other blocks schematic | 743.8 | 837.4 | -0.0003227 (int1_1) | 0.4077 | 1.187 | 1.997 | 1.007 | 0.04221 | 0.007575, 0.261, 0.01095 | 8.359e-07, -0.003036 V/V |

## 5. Noise

Input-referred noise from 1 to 3 MHz at typical. It is an ESTIMATE from .noise (the OTAs, through each phase's closed loop) and kT/C (every switched capacitor, through the charge equations), not a periodic noise analysis: ngspice has none, and its devices are silent in transient. Shares add in power.

| source | estimate, noise bench (uVrms) | error model (uVrms) |
|---|---|---|
| cin | 43.89 | 43.89 |
| cd | 44.98 | 44.98 |
| c21 | 48.57 | 48.57 |
| c12 | 48.06 | 48.06 |
| node_b1 | 27.29 | 27.29 |
| node_b2 | 28.54 | 28.54 |
| ota1 | 125 | 125 |
| ota2 | 113.5 | 113.5 |
| cmfb | 0 | not listed |
| total | 196.7 | 196.7 |

From `build/signoff/muntjac/spec/noise/typical/command.log` and the model's model.json at typical.

## 6. Crossings and mismatch

[The crossings' record](crossings.md): Generated by `make crossings` (crossings/run.sh) on 2026-12-22 15:10 UTC from commit 1880c84. Status lines of its tables:

- ff_hot_low (ff, 1.08 V, 85 C, bcs passives): 8 of 9 rows met; not met: ota_swing_gain (missed on the schematic).
- ss_cold_high (ss, 1.32 V, 0 C, wcs passives): 9 of 9 rows met.
- ss_hot_lowrc (ss, 1.08 V, 85 C, bcs passives): 8 of 9 rows met; not met: ota_swing_gain (missed on the schematic).
- ff_cold_highrc (ff, 1.32 V, 0 C, wcs passives): 9 of 9 rows met.

[The mismatch record](mismatch.md).

The error model's 3 sigma spreads from capacitor mismatch:

| corner | samples | seed | unit capacitor sigma (%) | fo 3 sigma (%) | Q 3 sigma (%) | gain 3 sigma (dB) |
|---|---|---|---|---|---|---|
| typical | 200 | 1 | 0.1 | 0.07999 | 0.1365 | 0.01025 |
| slow_hot | 200 | 1 | 0.1 | 0.07985 | 0.1361 | 0.01023 |
| slow_cold | 200 | 1 | 0.1 | 0.08007 | 0.1364 | 0.01025 |
| fast_cold | 200 | 1 | 0.1 | 0.07991 | 0.1366 | 0.01026 |

## 7. Curves

(a) Response over the four corners. Lines: the error model's |H| (model.json); circles: the model's own short transistor run's three tones (INT1 extracted, the other blocks schematic). Crosses: tb_biquad_response's nine tones (extracted INT1, rest schematic), from response.txt by muntjac.response.gains. Run: signoff run on a clean clone of e4653cd (.ci/run, empty HOME, 2026-12-22).

![response](datasheet_response.png)

tb_biquad_response's own biquad fit to its nine tones (fo the peak of the fitted |H|, Q = fo over the -3 dB bandwidth; printed by muntjac.response in post.log and judged by no row; transistors, extracted INT1, rest schematic):

| corner | fo (MHz) | Q |
|---|---|---|
| typical | 1.996 | 1.008 |
| slow_hot | 1.99 | 1.005 |
| slow_cold | 1.996 | 1.006 |
| fast_cold | 1.995 | 1.01 |

(b) Output spectrum at typical: tb_biquad_tone's tone.txt, 40 once-a-cycle samples at the rising clk edge from 2 us (4 periods), as muntjac.tone takes them; DFT in dB against the tone (extracted INT1, rest schematic). Run: signoff run on a clean clone of e4653cd (.ci/run, empty HOME, 2026-12-22).

![spectrum](datasheet_spectrum.png)

(c) Settling at slow_cold: INT1's differential output in tb_int_settle (settle_fast.txt) against the 4x slower run's value (settle_slow.txt) at the end of each phase, in % of the transfer's 129.7 mV step, as muntjac.settle measures it, with the 0.2 % band (extracted INT1, rest schematic). Run: signoff run on a clean clone of e4653cd (.ci/run, empty HOME, 2026-12-22).

![settling](datasheet_settling.png)

(d) fo and Q against the OTA's gain, as built (finite-gain-insensitive integrators) and for a conventional LDI biquad with the same capacitor ratios: the error model (model.json at typical, gain_sweep); dotted lines: the OTA's gain at each corner (params.ota_gain_vv), coloured as in (a). Run: signoff run on a clean clone of e4653cd (.ci/run, empty HOME, 2026-12-22).

![gain sweep](datasheet_gain_sweep.png)

(e) The drawn INT1 (doc/layout.png, made by layout/layout_png.py):

![INT1 layout](layout.png)

## 8. Limits of the models

- The kit's MIM capacitor model has no voltage coefficient, so no THD figure here can show that source of distortion; the THD rows see the transistors and switches only.
- The noise is an estimate from .noise and kT/C, not a periodic noise analysis (section 5).
- Extracted: the benches tb_biquad_offset, tb_biquad_powerup, tb_biquad_response, tb_biquad_tone, tb_int1_settle, tb_int_settle simulate the drawn INT1 from its extracted netlist (capacitance only; each transistor's fingers merged back into one device) with every other block from its schematic. Schematic: tb_bias_startup, tb_cmfb_loop, tb_ota_loop, tb_ota_swing, tb_phasegen, tb_tg_ron (schematics carry junction areas and estimated wire loads).
- The error model takes its parameters from block benches at each corner (INT1 extracted, the other blocks schematic); its fo and Q rows are the model's, not a transistor measurement.
