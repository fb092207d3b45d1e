# muntjac-biquad datasheet

Generated on 2026-12-23 by `python3 -m muntjac.datasheet build/signoff/muntjac build/signoff/muntjac_int1 build/signoff/muntjac_int2 build/signoff/muntjac_sw --run "signoff run in CI (.ci/run) on a clean clone of bd4ae13, 2026-12-23" --out doc` (muntjac/datasheet.py; not edited by hand) from the sign-off run: signoff run in CI (.ci/run) on a clean clone of bd4ae13, 2026-12-23. The error model's and the noise estimate's records name the sources that made them: commit bd4ae13, the same as muntjac/ holds now.

- `build/signoff/muntjac` (signoff 1.6c, `signoff/muntjac.toml`): verdict **OPEN**; rows not passed in it: noise.
- `build/signoff/muntjac_int1` (signoff 1.6c, `signoff/muntjac_int1.toml`): verdict **OPEN**; rows not passed in it: int1_settling.
- `build/signoff/muntjac_int2` (signoff 1.6c, `signoff/muntjac_int2.toml`): verdict **OPEN**; rows not passed in it: int2_settling.
- `build/signoff/muntjac_sw` (signoff 1.6c, `signoff/muntjac_sw.toml`): verdict **PASS**.

Only SIGNOFF PASS is signed off. Each figure below says what it is from: the error model, the schematic, or transistors with the drawn blocks extracted; the noise is an estimate.

## 1. The IP

A fully differential switched-capacitor band-pass biquad on IHP SG13G2: fo 2.0 MHz, Q 1.0, 0 dB midband gain, clocked at fs = 20 MHz (fs/fo = 10), for a supply of 1.08 to 1.32 V and 0 to 85 C, untrimmed. Both integrators are finite-gain-insensitive, offset-compensated integrators: each stores its OTA's error voltage on a capacitor in one phase and cancels it in the next, so Q, the midband gain and the output offset rest on capacitor ratios rather than on the single-stage OTA's gain and offset. Both integrators (each with its OTA, CMFB and switch and capacitor array) and the arrays' switch are drawn; the bias and the phase generator are schematic.

## 2. Block diagram

```
            1 kOhm                muntjac_int1 (band-pass, drawn)                voutp/voutn
 vinp/vinn --/\/\-- Cin --+--> [ sc1: C2, C3, Cd, C21, Cm | OTA | CMFB ] --+--> valid at the rising
                          ^ Cd (damping, cross-coupled)                    |    edge of clk
                          +-- C21 <-- [ sc2: C2, C3, C12, Cm | OTA | CMFB ] <-- C12 (cross-coupled)
                                        muntjac_int2 (low-pass, swapped phases, drawn)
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

min, typical and max are over the corners at which the row is set (typical: the value at the typical corner, both ends of the 3 sigma interval for a sampled row, the range of a row with several cases); worst is the value nearest a limit (the largest, where a lower limit of 0 only marks a broken measurement); met: every value within the limit; signoff: the row's item in the run's report.json (or its note, for a stretch row); from: the model, the schematic, transistors with drawn blocks extracted (the bench holds them and the run simulated their extracted netlists), or the noise estimate.

### muntjac (`signoff/muntjac.toml`, run folder `build/signoff/muntjac`)

| row | what | limit | unit | min | typical | max | worst | stretch | met | signoff | from |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gain_midband | midband gain at 2.0 MHz, source EMF to differential output, extracted integrator | >= -0.5 and <= 0.5 | dB | -0.07468 | -0.06512 | -0.04296 | -0.07468 at fast_cold |  | met | pass | extracted INT1, INT2, rest schematic |
| settling | integrator output settles to 0.2% from the phase edge, extracted integrator | >= 0 and <= 22 | ns | 16.11 | not set | 17.45 | 17.45 at slow_cold |  | met | pass | extracted INT1, INT2, rest schematic |
| offset | differential output offset, untrimmed, mean +/- 3 sigma over the mismatch run, schematic | >= -10 and <= 10 | mV | -0.8157 | -0.8157 / 0.6415 (3sigma of 30 samples) | 0.6415 | -0.8157 at typical |  | met | pass | extracted INT1, INT2, rest schematic (the row asks for schematic) |
| thd | THD of a 400 mVpp differential 2 MHz tone, extracted integrator | <= -50 | dB | -94.84 | -91.46 | -71.49 | -71.49 at slow_cold |  | met | pass | extracted INT1, INT2, rest schematic |
| noise | input-referred noise 1 to 3 MHz: an estimate from .noise and kT/C, not a periodic noise analysis | >= 0 and <= 200 | uVrms | 244 | 244 | 244 | 244 at typical |  | missed | fail (open item) | estimate (.noise and kT/C), on INT1 and INT2 and SW extracted, the other blocks schematic |
| centre_frequency | centre frequency, from the error model with block parameters at the corner | >= 1.98 and <= 2.02 | MHz | 1.998 | 2.003 | 2.005 | 2.005 at slow_cold |  | met | pass | model, on INT1 and INT2 and SW extracted, the other blocks schematic |
| q | quality factor, from the error model with block parameters at the corner | >= 0.95 and <= 1.05 |  | 0.9815 | 0.9817 | 0.9826 | 0.9815 at fast_cold |  | met | pass | model, on INT1 and INT2 and SW extracted, the other blocks schematic |
| power | supply power of the whole IP with the tone running, transistors | >= 0 and <= 4 | mW | 3.403 | 3.403 | 3.403 | 3.403 at typical |  | met | pass | extracted INT1, INT2, rest schematic |
| thd_stretch | THD of the 400 mVpp tone at typical (stretch) | <= -60 | dB | -91.46 | -91.46 | -91.46 | -91.46 at typical | stretch | met | stretch, met | extracted INT1, INT2, rest schematic |
| settling_stretch | integrator output settles to 0.1% from the phase edge (stretch) | >= 0 and <= 22 | ns | 17.74 | not set | 19.19 | 19.19 at slow_cold | stretch | met | stretch, met | extracted INT1, INT2, rest schematic |
| function_typical | the whole biquad passes the 2 MHz tone at 0 dB at typical, transistors | >= -0.5 and <= 0.5 | dB | -0.06512 | -0.06512 | -0.06512 | -0.06512 at typical |  | met | pass | extracted INT1, INT2, rest schematic |
| function_skirts | band-pass shape on transistors: 1 MHz and 4 MHz each at least 4 dB below 2 MHz | >= 4 | dB | 4.746 | 4.767 | 4.774 | 4.746 at slow_cold |  | met | pass | extracted INT1, INT2, rest schematic |
| ota_stability | differential loop phase margin of each OTA in its feedback phases and loads, worst | >= 60 | deg | 69.35 | 71.17 to 86.92 (8 cases) | 88.4 | 69.35 at fast_cold |  | met | pass | schematic |
| cmfb_stability | common-mode loop phase margin of each OTA with its switched-capacitor CMFB, worst | >= 45 | deg | 84.65 | 87.52 / 87.53 | 88.2 | 84.65 at slow_cold |  | met | pass | schematic |
| bias_startup | constant-gm bias: time from the supply ramp's end to its current within 2% of final | >= 0 and <= 5 | us | 0 | 0.02402 / 0 | 0.48 | 0.48 at slow_cold |  | met | pass | schematic |
| model_agreement | \|model - transistors\| on midband gain at the same corner | >= 0 and <= 0.3 | dB | 0.0007058 | 0.009517 | 0.02939 | 0.02939 at slow_cold |  | met | pass | model, on INT1 and INT2 and SW extracted, the other blocks schematic |
| powerup_wake | from the end of a 2 us supply ramp (clock and 400 mVpp tone running) until the tone's gain and the output common mode hold their final values, printed only if those are 0 dB and vcm, INT1 and INT2 extracted | >= 0 and <= 2 | us | 0.05192 | 0.2517 | 0.652 | 0.652 at slow_cold |  | met | pass | extracted INT1, INT2, rest schematic |
| output_cm | output common mode minus vcm at the rising clk edge, with the 400 mVpp tone, over the power-up run's last windows, INT1 and INT2 extracted | >= -10 and <= 10 | mV | -4.835 | -3.959 | 0.6236 | -4.835 at slow_hot |  | met | pass | extracted INT1, INT2, rest schematic |
| int2_settling | INT2's output settles to 0.2 % of its step within its phases, INT1 as its source and load, both extracted | >= 0 and <= 22 | ns | 17.84 | not set | 19.67 | 19.67 at slow_cold |  | met | pass | extracted INT1, INT2, rest schematic |
| model_phase_agreement | \|model - transistors\| on the 2 MHz phase (1.15 deg for each 1 % of fo) | >= 0 and <= 0.5 | deg | 0.001809 | 0.1484 | 0.3337 | 0.3337 at slow_cold |  | met | pass | model, on INT1 and INT2 and SW extracted, the other blocks schematic |
| model_edge_agreement | \|model - transistors\| on the gains at 1.25 and 3.33 MHz, the worse (Q and fo errors) | >= 0 and <= 0.1 | dB | 0.02558 | 0.02891 | 0.05801 | 0.05801 at slow_hot |  | met | pass | model, on INT1 and INT2 and SW extracted, the other blocks schematic |
| ota_swing_gain | OTA gain at +/-120 mV per side against its gain at 0 V, the larger change either way (THD budget) | >= 0 and <= 10 | % | 0.843 | 1.16 | 3.312 | 3.312 at slow_hot |  | met | pass | schematic |
| switch_ron | worst on-resistance of the arrays' switch muntjac_sw (eight muntjac_tg units as one fingered gate) at 0.5, 0.6 and 0.7 V, schematic | >= 0 and <= 400 | Ohm | 81.46 | 143.5 | 380.2 | 380.2 at slow_cold |  | met | pass | extracted SW, rest schematic (the row asks for schematic) |
| phase_nonoverlap | non-overlap of the two phases, p2 falling to p1 and p1e rising and the mirror case, smallest, into the biquad's switch gates, schematic | >= 0.3 | ns | 0.44 | 0.6307 | 0.9886 | 0.44 at fast_cold |  | met | pass | schematic |
| phase_gap | early phase falling to the next phase rising (lead plus non-overlap), largest: time taken from settling, schematic | >= 0 and <= 3 | ns | 0.8775 | 1.221 | 1.88 | 1.88 at slow_hot |  | met | pass | schematic |
| phase_lead | early phase falls before its late phase (bottom-plate sampling: summing-node switches open first), smallest, schematic | >= 0.2 | ns | 0.3651 | 0.4777 | 0.705 | 0.3651 at fast_cold |  | met | pass | schematic |
| phase_read_margin | phase 2 (p2e) still high after clk crosses vdd/2 rising, when the output is read; negative if it fell before, schematic | >= 0.3 | ns | 0.4089 | 0.5908 | 0.917 | 0.4089 at fast_cold |  | met | pass | schematic |

### muntjac_int1 (`signoff/muntjac_int1.toml`, run folder `build/signoff/muntjac_int1`)

| row | what | limit | unit | min | typical | max | worst | stretch | met | signoff | from |
|---|---|---|---|---|---|---|---|---|---|---|---|
| int1_settling | the drawn integrator alone, loaded by its next stage: output settles to 0.2% from the phase edge, extracted | >= 0 and <= 22 | ns | 14.87 | not set | 16 | 16 at slow_cold |  | met | fail (open item) | extracted INT1, SW, rest schematic |

### muntjac_int2 (`signoff/muntjac_int2.toml`, run folder `build/signoff/muntjac_int2`)

| row | what | limit | unit | min | typical | max | worst | stretch | met | signoff | from |
|---|---|---|---|---|---|---|---|---|---|---|---|
| int2_settling | the drawn low-pass integrator alone, loaded by its next stage: output settles to 0.2% from the phase edge, extracted | >= 0 and <= 22 | ns | 8.043 | not set | 8.842 | 8.842 at slow_cold |  | met | fail (open item) | extracted INT2, SW, rest schematic |

### muntjac_sw (`signoff/muntjac_sw.toml`, run folder `build/signoff/muntjac_sw`)

| row | what | limit | unit | min | typical | max | worst | stretch | met | signoff | from |
|---|---|---|---|---|---|---|---|---|---|---|---|
| switch_ron | worst on-resistance of the drawn switch at 0.5, 0.6 and 0.7 V, its gates at the supply's rails, extracted | >= 0 and <= 400 | Ohm | 81.46 | 143.5 | 380.2 | 380.2 at slow_cold |  | met | pass | extracted SW, rest schematic |

- offset: the row asks for schematic; this run simulated extracted INT1, INT2, rest schematic.
- switch_ron: the row asks for schematic; this run simulated extracted SW, rest schematic.

The error model at each corner (spec/model/CORNER/model.json):

| corner | netlist of its parameters | OTA gain (V/V) | OTA input C (fF) | worst settling residual | sample delay (ns) | input RC (ns) | fo (MHz) | Q | gain (dB) | agreement: gain (dB), phase (deg), edges (dB) | OTA offset to output, read edge (OTA1, OTA2) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | INT1 and INT2 and SW extracted, the other blocks schematic | 655.3 | 744.1 | -5.273e-05 (int2_2) | 0.5854 | 1.144 | 2.003 | 0.9817 | -0.07518 | 0.009517, 0.1484, 0.02891 | -8.227e-05, -0.02993 V/V |
| slow_hot | INT1 and INT2 and SW extracted, the other blocks schematic | 501.6 | 717.6 | -0.0002397 (int2_2) | 0.9065 | 1.276 | 1.998 | 0.9826 | -0.07653 | 0.02893, 0.2736, 0.05801 | -4.298e-05, -0.03109 V/V |
| slow_cold | INT1 and INT2 and SW extracted, the other blocks schematic | 744.5 | 685.8 | -0.0006082 (int2_2) | 0.9011 | 1.38 | 2.005 | 0.9817 | -0.07148 | 0.02939, 0.3337, 0.04963 | 1.465e-05, -0.02982 V/V |
| fast_cold | INT1 and INT2 and SW extracted, the other blocks schematic | 720.7 | 792.9 | -1.457e-05 (int1_2) | 0.4046 | 1.083 | 2.004 | 0.9815 | -0.07471 | 0.0007058, 0.001809, 0.02558 | -8.826e-05, -0.02969 V/V |

## 5. Noise

Input-referred noise from 1 to 3 MHz at typical. It is an ESTIMATE from .noise (the OTAs, through each phase's network) and kT/C (each switch's thermal noise as the capacitors freeze it, through the charge equations), not a periodic noise analysis: ngspice has none, and its devices are silent in transient. The estimate ran on INT1 and INT2 and SW extracted, the other blocks schematic. Shares add in power; a share named INTk_A_B is the switches between nets A and B of integrator k (both halves), cmfbK those of its common-mode loop.

| source | estimate, noise bench (uVrms) | error model (uVrms) |
|---|---|---|
| ota1 | 148 | 148 |
| int1_l1_x | 109.8 | 109.8 |
| ota2 | 97.54 | 97.54 |
| int2_l2_x | 50.21 | 50.21 |
| int2_b2_vsum | 45.87 | 45.87 |
| int1_b1_vsum | 40.95 | 40.95 |
| int1_c21l_vcm | 38.04 | 38.04 |
| input_source | 37.76 | 37.76 |
| int1_cdl_vout | 36.31 | 36.31 |
| int2_c12l_vout | 34.06 | 34.06 |
| int2_c12l_vcm | 31.78 | 31.78 |
| int1_b1_l1 | 31.75 | 31.75 |
| int2_b2_l2 | 29.17 | 29.17 |
| int1_c21l_o2 | 21.62 | 21.62 |
| cmfb1 | 16 | 16 |
| int1_cdl_vcm | 15.88 | 15.88 |
| int1_cinl_vcm | 15.65 | 15.65 |
| int1_cinl_vin | 14.31 | 14.31 |
| cmfb2 | 12.26 | 12.26 |
| other | 0 | 0 |
| total | 244 | 244 |

From `build/signoff/muntjac/spec/noise/typical/command.log` and the model's model.json at typical.

## 6. Crossings and mismatch

[The crossings' record](crossings.md): Generated by `make crossings` (crossings/run.sh) on 2026-12-23 00:53 UTC from commit 1b69ecf. Status lines of its tables:

- ff_hot_low (ff, 1.08 V, 85 C, bcs passives): 9 of 9 rows met.
- ss_cold_high (ss, 1.32 V, 0 C, wcs passives): 9 of 9 rows met.
- ss_hot_lowrc (ss, 1.08 V, 85 C, bcs passives): 9 of 9 rows met.
- ff_cold_highrc (ff, 1.32 V, 0 C, wcs passives): 9 of 9 rows met.

[The mismatch record](mismatch.md).

The error model's 3 sigma spreads from capacitor mismatch:

| corner | samples | seed | unit capacitor sigma (%) | fo 3 sigma (%) | Q 3 sigma (%) | gain 3 sigma (dB) |
|---|---|---|---|---|---|---|
| typical | 200 | 1 | 0.1 | 0.08084 | 0.1219 | 0.009781 |
| slow_hot | 200 | 1 | 0.1 | 0.08063 | 0.1218 | 0.009779 |
| slow_cold | 200 | 1 | 0.1 | 0.08069 | 0.122 | 0.009784 |
| fast_cold | 200 | 1 | 0.1 | 0.08075 | 0.122 | 0.009782 |

## 7. Curves

(a) Response over the four corners. Lines: the error model's |H| (model.json); circles: the model's own short transistor run's three tones (INT1 and INT2 and SW extracted, the other blocks schematic). Crosses: tb_biquad_response's nine tones (extracted INT1, INT2, rest schematic), from response.txt by muntjac.response.gains. Run: signoff run in CI (.ci/run) on a clean clone of bd4ae13, 2026-12-23.

![response](datasheet_response.png)

tb_biquad_response's own biquad fit to its nine tones (fo the peak of the fitted |H|, Q = fo over the -3 dB bandwidth; printed by muntjac.response in post.log and judged by no row; transistors, extracted INT1, INT2, rest schematic):

| corner | fo (MHz) | Q |
|---|---|---|
| typical | 2.004 | 0.9823 |
| slow_hot | 2 | 0.9803 |
| slow_cold | 2.006 | 0.9804 |
| fast_cold | 2.007 | 0.9822 |

(b) Output spectrum at typical: tb_biquad_tone's tone.txt, 40 once-a-cycle samples at the rising clk edge from 2 us (4 periods), as muntjac.tone takes them; DFT in dB against the tone (extracted INT1, INT2, rest schematic). Run: signoff run in CI (.ci/run) on a clean clone of bd4ae13, 2026-12-23.

![spectrum](datasheet_spectrum.png)

(c) Settling at slow_cold: INT1's differential output in tb_int_settle (settle_fast.txt) against the 4x slower run's value (settle_slow.txt) at the end of each phase, in % of the transfer's 131.4 mV step, as muntjac.settle measures it, with the 0.2 % band (extracted INT1, INT2, rest schematic). Run: signoff run in CI (.ci/run) on a clean clone of bd4ae13, 2026-12-23.

![settling](datasheet_settling.png)

(d) fo and Q against the OTA's gain, as built (finite-gain-insensitive integrators) and for a conventional LDI biquad with the same capacitor ratios: the error model (model.json at typical, gain_sweep); dotted lines: the OTA's gain at each corner (params.ota_gain_vv), coloured as in (a). Run: signoff run in CI (.ci/run) on a clean clone of bd4ae13, 2026-12-23.

![gain sweep](datasheet_gain_sweep.png)

(e) The drawn INT1; INT2 is drawn with the same procedures (doc/layout.png, made by layout/layout_png.py):

![INT1 layout](layout.png)

## 8. Limits of the models

- The kit's MIM capacitor model has no voltage coefficient, so no THD figure here can show that source of distortion; the THD rows see the transistors and switches only.
- The noise is an estimate from .noise and kT/C, not a periodic noise analysis (section 5).
- Extracted: the benches tb_biquad_offset, tb_biquad_powerup, tb_biquad_response, tb_biquad_tone, tb_int1_settle, tb_int2_settle, tb_int_settle, tb_sw_ron, tb_tg_ron simulate their drawn blocks (the from column names them) from extracted netlists (capacitance only; each transistor's fingers merged back into one device) with every other block from its schematic. Schematic: tb_bias_startup, tb_cmfb_loop, tb_ota_loop, tb_ota_swing, tb_phasegen (schematics carry junction areas and estimated wire loads).
- The error model's fo and Q rows are the model's, not a transistor measurement. It takes its parameters at each corner from these runs (model.json at typical, parameters_from):
  - the OTA's gain, input capacitance and noise: the OTA alone on the bias (noise_ota.sp), schematic.
  - the integrators' settling residuals and the sampling instant: the whole biquad, a step at fs and with the clock four times slower (step_fast.sp, step_slow.sp), INT1 and INT2 and SW extracted, the other blocks schematic.
  - the input switch's on-resistance: muntjac_sw alone (ron.sp), SW extracted, the other blocks schematic.
  - each switch device's on-resistance (noise): each device alone at its level (noise_ron.sp), INT1 and INT2 and SW extracted, the other blocks schematic.
  - the agreement rows' transistor figures: the whole biquad, three small tones (tones.sp), INT1 and INT2 and SW extracted, the other blocks schematic.
