# muntjac-biquad

A fully differential switched-capacitor band-pass biquad on IHP SG13G2, transistor level:
fo 2.0 MHz, Q 1.0, 0 dB midband gain, clocked at fs = 20 MHz, for 1.08 to 1.32 V and 0 to 85 C.
It is the receive-channel filter of a wearable ultrasound patch chip. At 1.2 V the only fast
amplifier is a single-stage folded-cascode OTA (about 56 dB here at typical, 40 dB planned), so both
integrators are finite-gain-insensitive, offset-compensated integrators (the revised Nagaraj
integrator): each stores its OTA's error voltage on a capacitor C3 in one phase and cancels it in
the next. What that buys here: Q (the integrators' phase error falls as 1/A^2), the midband gain
and the OTA's offset. What it does not buy: fo, which still moves by about 5/A as built (the
magnitude error does not cancel), and which the ratios' predistortion for the OTA's typical gain
and the OTA's 54 to 57 dB over the corners hold instead (design notes below). The switches are
complementary transmission gates, with bottom-plate (early-phase) switches at the summing nodes,
and anti-slew capacitors hold the OTAs between phases. Both integrators (each with its OTA, CMFB
and switch and capacitor array) and the arrays' switch are drawn (Magic Tcl), and the whole
biquad's rows are judged with their extracted netlists in place; the bias and the phase generator
are still schematics. A Python error model reads the circuit from the same netlists, takes the
OTA's gain, the integrators' settling and the input sampling from benches at each corner, and
gives fo and Q (the specification's model rows), checked against its own short transistor run.
The noise row is not met: the complete noise estimate gives 245 uVrms against 200 (design notes).

## Block diagram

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

## Results

The transistor rows are ngspice simulations with the kit's models; the five rows of bench `model`
(centre_frequency, q and the three agreements) are the error model's figures (its parameters from
benches at the corner, both integrators extracted); noise is an estimate from .noise and kT/C. The
datasheet, [doc/datasheet.md](doc/datasheet.md), is generated from the same run, with its curves.

Figures from the sign-off run of bd4ae13 in CI on a clean clone (.ci/run, 2026-12-23).

| row | figure | limit | unit | typical | slow_hot | slow_cold | fast_cold | simulated on | drawn blocks in the bench | met |
|---|---|---|---|---|---|---|---|---|---|---|
| gain_midband | tb_biquad_tone.gain_db | >= -0.5 and <= 0.5 | dB | -0.06512 | -0.04772 | -0.04296 | -0.07468 | schematic | muntjac_int1, muntjac_int2 | met |
| settling | tb_int_settle.settle_ns | >= 0 and <= 22 | ns |  | 16.11 | 17.45 |  | schematic | muntjac_int1, muntjac_int2 | met |
| offset | tb_biquad_offset.offset_mv | >= -10 and <= 10 | mV | -0.8157 / 0.6415 (3sigma of 30 samples) |  |  |  | schematic | muntjac_int1, muntjac_int2 | met |
| thd | tb_biquad_tone.thd_db | <= -50 | dB | -91.46 | -82.39 | -71.49 | -94.84 | schematic | muntjac_int1, muntjac_int2 | met |
| noise | noise.noise_uvrms | >= 0 and <= 200 | uVrms | 244 (missed) |  |  |  | schematic | muntjac_int1, muntjac_int2, muntjac_sw | missed |
| centre_frequency | model.fo_mhz | >= 1.98 and <= 2.02 | MHz | 2.003 | 1.998 | 2.005 | 2.004 | schematic | muntjac_int1, muntjac_int2, muntjac_sw | met |
| q | model.q | >= 0.95 and <= 1.05 |  | 0.9817 | 0.9826 | 0.9817 | 0.9815 | schematic | muntjac_int1, muntjac_int2, muntjac_sw | met |
| power | tb_biquad_tone.power_mw | >= 0 and <= 4 | mW | 3.403 |  |  |  | schematic | muntjac_int1, muntjac_int2 | met |
| thd_stretch | tb_biquad_tone.thd_db | <= -60 (stretch) | dB | -91.46 |  |  |  | schematic | muntjac_int1, muntjac_int2 | met |
| settling_stretch | tb_int_settle.settle01_ns | >= 0 and <= 22 (stretch) | ns |  | 17.74 | 19.19 |  | schematic | muntjac_int1, muntjac_int2 | met |
| function_typical | tb_biquad_tone.gain_db | >= -0.5 and <= 0.5 | dB | -0.06512 |  |  |  | schematic | muntjac_int1, muntjac_int2 | met |
| function_skirts | tb_biquad_response.skirt_db | >= 4 | dB | 4.767 | 4.774 | 4.746 | 4.755 | schematic | muntjac_int1, muntjac_int2 | met |
| ota_stability | tb_ota_loop.pm_deg | >= 60 | deg | 71.17 to 86.92 (8 cases) | 70.58 to 87.19 (8 cases) | 71 to 88.4 (8 cases) | 69.35 to 86.67 (8 cases) | schematic | none | met |
| cmfb_stability | tb_cmfb_loop.pm_deg | >= 45 | deg | 87.52 / 87.53 | 86.31 / 86.32 | 84.65 / 84.66 | 88.2 / 88.2 | schematic | none | met |
| bias_startup | tb_bias_startup.start_us | >= 0 and <= 5 | us | 0.02402 / 0 | 0.164 / 0 | 0.48 / 0 | 0 | schematic | none | met |
| model_agreement | model.gain_agree_db | >= 0 and <= 0.3 | dB | 0.009517 | 0.02893 | 0.02939 | 0.0007058 | schematic | muntjac_int1, muntjac_int2, muntjac_sw | met |
| powerup_wake | tb_biquad_powerup.wake_us | >= 0 and <= 2 | us | 0.2517 | 0.6018 | 0.652 | 0.05192 | schematic | muntjac_int1, muntjac_int2 | met |
| output_cm | tb_biquad_powerup.end_cm_mv | >= -10 and <= 10 | mV | -3.959 | -4.835 | -4.451 | 0.6236 | schematic | muntjac_int1, muntjac_int2 | met |
| int2_settling | tb_int_settle.settle_int2_ns | >= 0 and <= 22 | ns |  | 17.84 | 19.67 |  | schematic | muntjac_int1, muntjac_int2 | met |
| model_phase_agreement | model.phase_agree_deg | >= 0 and <= 0.5 | deg | 0.1484 | 0.2736 | 0.3337 | 0.001809 | schematic | muntjac_int1, muntjac_int2, muntjac_sw | met |
| model_edge_agreement | model.edge_agree_db | >= 0 and <= 0.1 | dB | 0.02891 | 0.05801 | 0.04963 | 0.02558 | schematic | muntjac_int1, muntjac_int2, muntjac_sw | met |
| ota_swing_gain | tb_ota_swing.gain_change_pct | >= 0 and <= 10 | % | 1.16 | 3.312 | 2.518 | 0.843 | schematic | none | met |
| switch_ron | tb_tg_ron.ron_sw_worst_ohm | >= 0 and <= 400 | Ohm | 143.5 | 282.9 | 380.2 | 81.46 | schematic | muntjac_sw | met |
| phase_nonoverlap | tb_phasegen.nonoverlap_ns | >= 0.3 | ns | 0.6307 | 0.9886 | 0.947 | 0.44 | schematic | none | met |
| phase_gap | tb_phasegen.gap_ns | >= 0 and <= 3 | ns | 1.221 | 1.88 | 1.741 | 0.8775 | schematic | none | met |
| phase_lead | tb_phasegen.lead_ns | >= 0.2 | ns | 0.4777 | 0.705 | 0.6115 | 0.3651 | schematic | none | met |
| phase_read_margin | tb_phasegen.read_margin_ns | >= 0.3 | ns | 0.5908 | 0.917 | 0.9132 | 0.4089 | schematic | none | met |
| int1_settling | tb_int1_settle.settle_ns | >= 0 and <= 22 | ns |  | 14.87 | 16 |  | schematic | muntjac_int1, muntjac_sw | met |
| int2_settling | tb_int2_settle.settle_ns | >= 0 and <= 22 | ns |  | 8.043 | 8.842 |  | schematic | muntjac_int2, muntjac_sw | met |
| switch_ron | tb_sw_ron.ron_sw_worst_ohm | >= 0 and <= 400 | Ohm | 143.5 | 282.9 | 380.2 | 81.46 | layout | muntjac_sw | met |

"simulated on" is signoff's own record (spec/values.csv), which says schematic for a bench in
which any block is still a schematic, and for the project's commands; "drawn blocks in the bench"
names the drawn cells that the bench holds (for a command, those in its cell list), which a
sign-off run simulates from their extracted netlists (capacitance only). So gain, settling, THD,
offset, power, the skirts and the power-up rows are judged with INT1, INT2 and the switch
extracted and the bias and the phase generator as schematics; the model and the noise estimate
read the same netlist; the block rows (OTA, CMFB, bias, phases) are schematic. The offset row's
words ask for schematic transistors; it is run with the drawn integrators in place. int1_settling
and int2_settling are the drawn integrators' own rows: signoff holds them as schematic while the
bias and the phase generator are not drawn (the 'tool:' items of signoff/pending), and `make
int1-alone` and `make int2-alone` stand in for them with the same benches (16.0 and 14.9 ns for
INT1, 8.8 and 8.0 ns for INT2, at slow_cold and slow_hot, in the same CI run). switch_ron appears
twice: on the arrays' switch in the CMFB's bench (muntjac.toml) and on the drawn switch alone
(muntjac_sw.toml, SIGNOFF PASS).

The margins asked of this step, with both integrators drawn: settling at most 20 ns at both slow
corners (INT1 17.45 ns, INT2 19.67 ns worst, met); power at most 3.8 mW (3.40 mW, met); the noise
estimate at most 190 uVrms (244.0, missed with the row itself, design notes).

CI (`.ci/run` on a clean clone of bd4ae13 with a copy of shared/ beside it and an empty HOME, this
machine, 8 cores): 32 min 9 s wall, 127.0 CPU-minutes (126.0 user, 1.0 system), exit 0; pytest
166 passed, 1 listed miss (xfail: the OTA noise's cancellation weight, tests/test_noise.py);
signoff/muntjac.toml SIGNOFF OPEN (lock; spec 24 of 25, the noise row open; faults 3 of 3:
model_c12_units, ota_bias_halved and bias_startup_cut), signoff/muntjac_int1.toml SIGNOFF OPEN
(lock, DRC, LVS, pex, fault 1 of 1 passed; int1_settling open), signoff/muntjac_int2.toml SIGNOFF
OPEN (lock, DRC, LVS, pex passed; int2_settling open), signoff/muntjac_sw.toml **SIGNOFF PASS**;
`make int1-alone` and `make int2-alone` met; `make datasheet` built from the run. The 30-minute aim
is missed by about 2 minutes; on a 2-core machine CI would take about 65 minutes. The open items
are in `signoff/pending`: the noise row, the two settling rows that wait for the drawn bias and
phase generator, and the bias's and the whole IP's configurations, not built yet. No
configuration signs off the biquad while the noise row stands open.

## Design notes

- **Read arrangement and fo (design-review F3).** In INT1's phase 2 C2 is straight across its OTA,
  so the output carries the OTA's error there; the read edge (the end of phase 2) is offset-free
  because INT2 integrates C12's phase-2 sample, and the loop's integral action nulls the DC there
  (`tb_biquad_offset` prints both edges). The charge model (`python3 -m muntjac.ratios
  sensitivity`, ideal ratios, Cp 0.62 pF) gives fo -0.79 % at 56 dB as built and -0.63 % with
  each integrator read in its cancelled phase, whose Q error is larger (1.0042 against 1.0026) and
  whose output would be valid at the other edge; the arrangement was kept. With the ratios
  predistorted at typical, 5 |1/A - 1/A_typ| is the fo spread that the OTA's gain over the corners
  leaves. The drawn wiring beside the capacitors (the output's coupling to C2's plate, C12's plate
  to b2, the MIM fringe) raised k = C21 C12 / C2^2 by about 2 %, so C21 and C12 use a unit 1 %
  smaller in area than the ratio design's (9.915 against 9.963 um).
- **Error model (`muntjac/circuit.py`, `muntjac/model.py`, the command bench `model`).** The
  circuit is read from the netlist under test: every MIM unit, wire load and extracted capacitor,
  every MOS whose gate is a phase as a switch closed in that phase, and the two OTAs, each kept
  whole as V(outp) - V(outn) = A (V(inp) - V(inn) + u) with its input capacitance; every other
  net is AC ground. Its charge equations, fully differential, give H(z) from the sample to the
  read edge. At each corner it takes, from benches it runs through the corner's models and the
  same netlist (figures from the CI run of bd4ae13, both integrators extracted): the OTA's DC gain
  and 1 MHz input capacitance (54.0 to 57.4 dB, 686 to 793 fF); each integrator's residual at the
  end of its transfer and read phases, as one share of its transfer step (a step, against the
  same history with the clock four times slower: at most 0.07 % of the step); the input switch's
  Ron and the p2e fall after the read edge (0.40 to 0.91 ns). Capacitor mismatch (the kit's law,
  one draw a MIM unit, 200 fixed-seed samples): 3 sigma of fo 0.08 %, of Q 0.12 %, of the gain
  0.01 dB. Against its own transistor biquad (three 10 mV tones at 1.25, 2 and 3.33 MHz) it agrees
  within 0.03 dB at 2 MHz, 0.34 deg of phase and 0.06 dB at 1.25 and 3.33 MHz at every corner; the
  switches' junction and overlap capacitance and their charge injection are not in it. fo against
  the OTA's gain, typical (model, the same run):

  | OTA gain | fo, Q, gain as built | fo, Q, gain, conventional LDI with the same ratios |
  |---|---|---|
  | 40 dB | 1.915 MHz, 0.995, -0.15 dB | 1.965 MHz, 0.958, -0.38 dB |
  | 50 dB | 1.985 MHz, 0.984, -0.08 dB | 1.988 MHz, 0.978, -0.13 dB |
  | 56.3 dB (typical) | 2.003 MHz, 0.982, -0.08 dB | |
  | 60 dB | 2.009 MHz, 0.981, -0.07 dB | 1.996 MHz, 0.985, -0.05 dB |
  | 70 dB | 2.016 MHz, 0.979, -0.07 dB | 1.998 MHz, 0.987, -0.03 dB |

  Against a conventional LDI biquad the finite-gain-insensitive integrators hold the gain better
  (-0.15 against -0.38 dB at 40 dB) and Q better (+1.6 % against -2.9 % from 70 to 40 dB), and fo
  worse (-5.0 % against -1.7 % over the same range); the OTA's 54.0 to 57.4 dB keep fo within
  1.998 to 2.005 MHz. A C12 with one unit too many in the schematic and the layout (the planted
  fault model_c12_units) puts fo at 2.161 MHz and Q at 1.059 at typical (`signoff sim` on the
  patched copy of 8f7e176).
- **Noise (F1, M1).** The estimate (the `noise` command) solves each phase's network with every
  switch's thermal noise and the OTAs' .noise spectra, freezes the node charges as the phase ends
  and carries them through the charge equations of the circuit as drawn. It gives 244.0 uVrms at
  typical against the row's 200: **the row is missed** (signoff/pending). The largest shares are
  OTA1 148, INT1's summing-node switch 110 and OTA2 99 uVrms: the charge that the summing-node
  switch leaves on the summing node's island reaches the output about 3.5 times as strongly as
  an input charge. The earlier 196.7 uVrms left the integrating capacitors' switches out. A check
  against an exact solution of an integrator pair over whole cycles agrees within 1 %
  (tests/test_noise.py). What would reach 200, by the estimate on the schematics: every capacitor
  about 1.45 times larger, or 1.2 times with C3 doubled (209 uVrms), each with about the same
  factor of OTA current to hold the settling rows, which the 4 mW row does not leave at 3.40 mW
  now. The capacitor scale, C3 and the OTA's share of the power are to be chosen together.
- **Power-up (F6).** A slow supply ramp once left the output common mode at 0.14 V for good: the
  PMOS input pair starved by a high input common mode, while the bottom sources on the fixed bias
  sank more than the top sources gave. The CMFB drives all but one of the bottom units, so it can
  lift the output from any such state; `tb_biquad_powerup` (2 us ramp, clock and tone running)
  wakes at every corner (row powerup_wake).
- **Output common mode.** The switched-capacitor CMFB puts the output common mode at vcm plus the
  gate offset that balances the OTA's currents: -4.8 to +0.6 mV over the corners (row output_cm).
  The bottom sources' count is half the tail plus a cascode branch (27 units with the tail at 46).
- **Crossings (D4).** `make crossings` runs each block bench at ff 1.08 V 85 C, ss 1.32 V 0 C and
  the passives against the transistors; doc/crossings.md holds signoff's tables of that run
  (1b69ecf, schematic). Every row is met there. The output stacks had run out of room at 1.08 V
  with the hot, low-R bias current (35.6 and 11.2 % gain change over the swing); an NMOS unit of
  W 3 L 1.2 um for vbn, the bottom sources and the CMFB's reference, a NMOS cascode twice as wide,
  and cascode gates from replicas on triode devices that follow Vdsat bring it to 8.4 and 5.9 %.
  `tb_ota_swing` prints each output-stack device's Vds - Vdsat at +/-120 mV.
- **Layout.** `layout/muntjac_int1.tcl` holds the procedures and draws INT1; `muntjac_int2.tcl`
  and `muntjac_sw.tcl` describe INT2 and the switch with them. The halves are mirrored about the
  OTA on the axis, the input pair is common-centroid across it, C3 of each half is a compact block
  beside the summing-node spines, the ratio capacitors of each half a common-centroid array in a
  ring of dummies, and each output rises straight to its array.
  ![INT1 layout](doc/layout.png)
  `make pex` prints each p/n pair's wiring from the extraction and fails over 2 %: the worst pair
  is 0.97 %, the summing nodes carry 74 fF (INT1) and 73 fF (INT2), the outputs 230 and 175 fF
  (179 to 193 fF and 461 to 477 fF in the first INT1). Each route's resistance is computed by the
  script from its own geometry (outputs 45 and 38 Ohm worst path), since extraction is
  capacitance only. The extracted netlists that the benches simulate have each transistor's
  fingers merged back into one device (`layout/merge_fingers.py`). Areas: INT1 1.069e5 um2, INT2
  7.72e4 um2, the switch 258 um2.
- **Mismatch (doc/mismatch.md, `make mismatch` on e1b6374).** That record is of the first drawn
  INT1 and is not rerun here: over 30 fixed-seed samples at typical, gain 0.043 to 0.059 dB, THD
  -85.1 to -79.0 dB, HD2 -87.1 to -79.3 dB, most of the second harmonic then from that layout's
  own asymmetry. With both integrators redrawn, HD2 without mismatch is -101.6 dB at typical.
- **What the kit's models cannot show.** The MIM model has no voltage coefficient, so the THD
  figures do not include that source; the noise is an estimate from .noise and kT/C (ngspice has no
  periodic noise analysis), labelled so.

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind (the EDA tools, ngspice,
xschem, Magic, KLayout and the kit under $PDK_ROOT come with it; the Makefile installs the pinned
Python packages):

    make          # netlists, the drawn cells and their extraction, then the whole biquad at typical (tb_biquad_tone)
    make test     # the project's own tests, `signoff run` on every configuration in signoff/, then the two stand-ins

`make test` is what CI runs (`.ci/run`), followed there by `make datasheet` on the run's own
folders (into build/datasheet, to show that the datasheet builds). The project needs **signoff**, the sign-off tool on this
machine's PATH (`signoff help`): it runs the benches at the specification's corners, checks the
drawn cells (DRC, LVS, extraction) and holds every figure to the locked limits. Its last line is the
verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed
is on the open list, `signoff/pending`, which CI prints. Longer sweeps outside CI: `make crossings`
(the block benches at the crossings, doc/crossings.md) and `make mismatch` (the 2 MHz tone over 30
mismatch samples, doc/mismatch.md). `make datasheet RUN="..."` writes doc/datasheet.md and its
curves from the last sign-off run's folders (build/signoff/), naming that run.

The IP has no synthesised logic (the phase generator is transistor level, drawn in xschem), so
there is no OpenROAD flow and no logic bench.

## Pins

| pin | direction | meaning | min | typ | max |
|---|---|---|---|---|---|
| vdd | supply | supply | 1.08 V | 1.20 V | 1.32 V |
| vss | supply | ground | | 0 V | |
| clk | input | sampling clock, 0 to vdd, 50 % duty; phase 1 while high, phase 2 while low | | 20 MHz | |
| vcm | input | reference: output common mode and bottom plates; decoupled on chip (20 pF) | | 0.6 V | |
| vinp, vinn | input | differential input, common mode vcm (benches: 1 kOhm source each) | | 400 mVpp diff | |
| voutp, voutn | output | band-pass output, common mode vcm; **valid at the rising edge of clk** (the end of phase 2): it holds from the end of settling in phase 2 until phase 1 begins, at least `phase_read_margin` (0.3 ns) after that edge; in phase 1 it is not the filter's output | | | 2 pF load |

## Layout of the repository

- `xschem/` leaf cells (netlisted by `make netlists` into build/xschem, never committed):
  muntjac_ota (folded cascode, used twice), muntjac_cmfb (switched-capacitor CMFB),
  muntjac_bias (constant-gm bias with start-up, and the summing-node level vsum),
  muntjac_phasegen (non-overlapping phases from clk), muntjac_tg (transmission-gate unit, in the
  CMFB), muntjac_sw (the arrays' switch: eight units as one fingered gate),
  muntjac_sc1, muntjac_sc2 (each integrator's switch and capacitor array, its MIM units as
  repeated instances).
- `spice/` hand-written levels above: muntjac_int1, muntjac_int2, muntjac_biquad.
- `layout/` the Magic Tcl scripts of the drawn cells (muntjac_int1.tcl holds the procedures;
  muntjac_int2.tcl and muntjac_sw.tcl describe their cells with them) and their helpers (LVS
  reference, EXTBlock over the rppd, finger merge, each p/n pair's wiring from the extraction,
  layout picture); `make layout`, `make lvsnet`, `make pex`.
- `benches/` ngspice decks, one per figure group; `muntjac/` the measurements (post scripts),
  the noise estimate command, the charge-equation solver (`scnet.py`), the ratio design, the
  error model (`circuit.py` reads the circuit from its netlists, `model.py` is the model and its
  command bench), the datasheet generator, the mismatch record and the README's tables.
- `signoff/muntjac.toml` the configuration of the whole biquad (kind models, includes the locked
  `muntjac.limits.toml`); `signoff/muntjac_int1.toml`, `muntjac_int2.toml` and `muntjac_sw.toml`
  each drawn cell alone (kind analog, on the locked limits files of the integrators and the
  project's own `muntjac_sw.limits.toml`); `signoff/pending` the open items. The locked
  `muntjac_bias.limits.toml` and `muntjac_biquad.limits.toml` wait for their configurations.
- `crossings/` the crossings' configuration, script and notes (`make crossings`); `mismatch/`
  the mismatch record's configuration and script (`make mismatch`).
- `tests/` pytest tests of the project's own code, `tests/cases/` their self-made inputs;
  `tests/faults/` planted faults: in the circuits and in the drawn INT1, run by signoff ([[fault]]
  in the configurations), and one in a copy of the error model, run by `tests/test_model.py`.
- `doc/design_review.rst` every review finding (R1 to R11, S1, S2, F1 to F6, D1 to D5, M1 to M5)
  with its fix and the test or run that covers it; `doc/failures.md` design failures met, with
  cause and fix; `doc/crossings.md` the crossings' record; `doc/mismatch.md` the mismatch record;
  `doc/datasheet.md` and `doc/datasheet_*.png` the datasheet (generated); `doc/layout.png` the
  drawn integrators.
