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
block benches at the corner, INT1 extracted); noise is an estimate from .noise and kT/C. The
datasheet, [doc/datasheet.md](doc/datasheet.md), is generated from the same run, with its curves.

Figures from the sign-off run of e4653cd in CI on a clean clone (.ci/run); the run of c0d9ec7 gave every one of them to the last digit.

| row | figure | limit | unit | typical | slow_hot | slow_cold | fast_cold | simulated on | drawn blocks in the bench | met |
|---|---|---|---|---|---|---|---|---|---|---|
| gain_midband | tb_biquad_tone.gain_db | >= -0.5 and <= 0.5 | dB | 0.04994 | 0.05803 | 0.0676 | 0.05084 | schematic | muntjac_int1 | met |
| settling | tb_int_settle.settle_ns | >= 0 and <= 22 | ns |  | 17.38 | 18.58 |  | schematic | muntjac_int1 | met |
| offset | tb_biquad_offset.offset_mv | >= -10 and <= 10 | mV | -1.028 / 1.058 (3sigma of 30 samples) |  |  |  | schematic | muntjac_int1 | met |
| thd | tb_biquad_tone.thd_db | <= -50 | dB | -82.27 | -73.63 | -68.89 | -88.85 | schematic | muntjac_int1 | met |
| noise | noise.noise_uvrms | >= 0 and <= 200 | uVrms | 196.7 |  |  |  | schematic | none | met |
| centre_frequency | model.fo_mhz | >= 1.98 and <= 2.02 | MHz | 1.996 | 1.987 | 1.995 | 1.997 | schematic | muntjac_int1 | met |
| q | model.q | >= 0.95 and <= 1.05 |  | 1.007 | 1.008 | 1.007 | 1.007 | schematic | muntjac_int1 | met |
| power | tb_biquad_tone.power_mw | >= 0 and <= 4 | mW | 3.416 |  |  |  | schematic | muntjac_int1 | met |
| thd_stretch | tb_biquad_tone.thd_db | <= -60 (stretch) | dB | -82.27 |  |  |  | schematic | muntjac_int1 | met |
| settling_stretch | tb_int_settle.settle01_ns | >= 0 and <= 22 (stretch) | ns |  | 18.89 | 20.1 |  | schematic | muntjac_int1 | met |
| function_typical | tb_biquad_tone.gain_db | >= -0.5 and <= 0.5 | dB | 0.04994 |  |  |  | schematic | muntjac_int1 | met |
| function_skirts | tb_biquad_response.skirt_db | >= 4 | dB | 4.944 | 4.954 | 4.926 | 4.954 | schematic | muntjac_int1 | met |
| ota_stability | tb_ota_loop.pm_deg | >= 60 | deg | 76.59 to 88.45 (8 cases) | 77.77 to 90.21 (8 cases) | 77.89 to 92.6 (8 cases) | 73.15 to 87.91 (8 cases) | schematic | none | met |
| cmfb_stability | tb_cmfb_loop.pm_deg | >= 45 | deg | 87.74 | 87.14 | 85.86 | 88.29 | schematic | none | met |
| bias_startup | tb_bias_startup.start_us | >= 0 and <= 5 | us | 0.01201 / 0 | 0.1487 / 0 | 0.4621 / 0 | 0 | schematic | none | met |
| model_agreement | model.gain_agree_db | >= 0 and <= 0.3 | dB | 0.009008 | 0.02386 | 0.02898 | 0.007575 | schematic | muntjac_int1 | met |
| powerup_wake | tb_biquad_powerup.wake_us | >= 0 and <= 2 | us | 0.5518 | 0.8019 | 0.8021 | 0.3018 | schematic | muntjac_int1 | met |
| output_cm | tb_biquad_powerup.end_cm_mv | >= -10 and <= 10 | mV | -4.049 | -4.013 | -4.62 | 2.254 | schematic | muntjac_int1 | met |
| int2_settling | tb_int_settle.settle_int2_ns | >= 0 and <= 22 | ns |  | 19.51 | 21.24 |  | schematic | muntjac_int1 | met |
| model_phase_agreement | model.phase_agree_deg | >= 0 and <= 0.5 | deg | 0.2351 | 0.2493 | 0.3412 | 0.261 | schematic | muntjac_int1 | met |
| model_edge_agreement | model.edge_agree_db | >= 0 and <= 0.1 | dB | 0.02296 | 0.06437 | 0.05562 | 0.01095 | schematic | muntjac_int1 | met |
| ota_swing_gain | tb_ota_swing.gain_change_pct | >= 0 and <= 10 | % | 0.8946 | 6.407 | 2.86 | 0.7327 | schematic | none | met |
| switch_ron | tb_tg_ron.ron_sw_worst_ohm | >= 0 and <= 400 | Ohm | 143.5 | 282.9 | 380.2 | 81.46 | schematic | none | met |
| phase_nonoverlap | tb_phasegen.nonoverlap_ns | >= 0.3 | ns | 0.6058 | 0.9434 | 0.9026 | 0.4247 | schematic | none | met |
| phase_gap | tb_phasegen.gap_ns | >= 0 and <= 3 | ns | 1.125 | 1.708 | 1.575 | 0.8194 | schematic | none | met |
| phase_lead | tb_phasegen.lead_ns | >= 0.2 | ns | 0.4533 | 0.6624 | 0.5715 | 0.3495 | schematic | none | met |
| phase_read_margin | tb_phasegen.read_margin_ns | >= 0.3 | ns | 0.5866 | 0.9098 | 0.9064 | 0.4062 | schematic | none | met |
| int1_settling | tb_int1_settle.settle_ns | >= 0 and <= 22 | ns |  | 16.75 | 18.1 |  | schematic | muntjac_int1 | met |

"simulated on" is signoff's own record (spec/values.csv), which says schematic for a bench in
which any block is still a schematic, and for the project's commands; "drawn blocks in the bench"
names the drawn cells that the bench holds (for a command, those in its cell list), which a
sign-off run simulates from their extracted netlists (capacitance only). So gain, settling, THD,
offset, power, the skirts and the power-up rows are judged with INT1 extracted and INT2, the bias
and the phase generator as schematics; the model reads the circuit from that same netlist; the
block rows (OTA, CMFB, bias, switches, phases) are schematic. int1_settling is muntjac_int1.toml's
row: signoff does not judge it on the drawn INT1 while the bench's bias, phase generator and C12
switches are not drawn, and holds its item int1_settling/schematic (the figures above); `make
int1-alone` simulates the extracted INT1 in that bench with the other three from their schematics
(18.1 ns at slow_cold, 16.7 ns at slow_hot in the same CI run) and stands in for the row
(signoff/pending).

Schematic against extracted INT1:

Figures from the schematic run (signoff sim signoff/muntjac.toml tb_biquad_tone tb_int_settle --schematic, on 2af0ae3) and the sign-off run of e4653cd in CI, INT1 extracted; the circuits of 2af0ae3, c5b6b76 and e4653cd are the same (e4653cd gives c5b6b76's transistor figures to the last digit).

| row | corner | schematic | extracted |
|---|---|---|---|
| gain_midband | typical | 0.007359 | 0.04994 |
| gain_midband | slow_hot | 0.01865 | 0.05803 |
| gain_midband | slow_cold | 0.02456 | 0.0676 |
| gain_midband | fast_cold | 0.003116 | 0.05084 |
| settling | slow_hot | 16.31 | 17.38 |
| settling | slow_cold | 17.58 | 18.58 |
| int2_settling | slow_hot | 17.82 | 19.51 |
| int2_settling | slow_cold | 19.46 | 21.24 |
| thd | typical | -87.67 | -82.27 |
| thd | slow_hot | -86.61 | -73.63 |
| thd | slow_cold | -72.7 | -68.89 |
| thd | fast_cold | -93.49 | -88.85 |

The drawn INT1 costs 1.0 to 1.8 ns of settling at the slow corners (its summing nodes' and
outputs' wiring) and 4 to 13 dB of THD (the worst, -68.9 dB at slow_cold, is 18.9 dB inside the
limit); the gain moves by 0.04 to 0.05 dB.

CI (`.ci/run` on a clean clone of 5c9513a with an empty HOME, this machine, 8 cores): 25 min 23 s
wall, 113.4 CPU-minutes (112.6 user, 0.8 system), exit 0; pytest 123 passed; signoff/muntjac.toml
**SIGNOFF PASS** (lock; spec 25 of 25; faults 3 of 3: ota_bias_halved, bias_startup_cut and
model_c12_units), signoff/muntjac_int1.toml SIGNOFF OPEN (lock, DRC, LVS, pex, fault 1 of 1
passed; int1_settling open); `make int1-alone` met; `make datasheet` built from the run; every
figure the same as in the run of e4653cd above. The two runs before it, of the same circuits and
benches, took 27 min 22 s and 118.0 CPU-minutes (c0d9ec7) and 28 min 24 s and 123.9 CPU-minutes
(e4653cd): about the aim of 120 CPU-minutes, and over it in one run. The error model and its
planted fault cost about 38 of them (about 4.7 a corner, run again at each corner for the fault);
on a 2-core machine the whole CI would take about an hour.
The open items are in `signoff/pending`: the OTA's gain over the swing at two crossings (three
attempts recorded) and int1_settling's judgement on the drawn INT1 alone (a 'tool:' item).
signoff/muntjac.toml passes as a configuration, but the specification is not whole while those
stand.

## Design notes

- **Read arrangement and fo (design-review F3).** In INT1's phase 2 C2 is straight across its OTA,
  so the output carries the OTA's error there; the read edge (the end of phase 2) is offset-free
  because INT2 integrates C12's phase-2 sample, and the loop's integral action nulls the DC there
  (`tb_biquad_offset` prints both edges). The charge model (`python3 -m muntjac.ratios
  sensitivity`, ideal ratios, Cp 0.62 pF) gives fo -0.79 % at 56 dB as built and -0.63 % with
  each integrator read in its cancelled phase, whose Q error is larger (1.0042 against 1.0026) and
  whose output would be valid at the other edge; the arrangement was kept. With the ratios
  predistorted at typical, 5 |1/A - 1/A_typ| is the fo spread that the OTA's gain over the corners
  leaves (a_db in the run above).
- **Error model (`muntjac/circuit.py`, `muntjac/model.py`, the command bench `model`).** The
  circuit is read from the netlist under test: every MIM unit, wire load and extracted capacitor,
  every MOS whose gate is a phase as a switch closed in that phase, and the two OTAs, each kept
  whole as V(outp) - V(outn) = A (V(inp) - V(inn) + u) with its input capacitance (the drawn INT1's
  OTA nets from `spice/muntjac_int1.spice`); every other net is AC ground. Its charge equations,
  fully differential (46 nodes with INT1 extracted), give H(z) from the sample to the read edge.
  At each corner it takes, from benches it runs through the corner's models and the same netlist
  (figures from the CI run of e4653cd):
  the OTA's DC gain and 1 MHz input capacitance (424 to 744 V/V, 688 to 837 fF); each integrator's
  signed residual at the end of its transfer and read phases (a step, against the same history
  with the clock four times slower from the step's cycle: at most 0.08 % of the step); the input
  switch's Ron and the p2e fall after the read edge (0.41 to 0.91 ns), which with the source's
  1 kOhm and the 1.07 pF sampling plate (Cin and its wiring) turn the 2 MHz phase by -0.35 to
  -0.56 deg. Capacitor mismatch (the kit's 1 % um / sqrt(w l) a MIM unit, 200 fixed-seed samples):
  3 sigma of fo 0.08 %, of Q 0.14 %, of the gain 0.01 dB. The OTA's offset reaches the read edge
  at 1e-6 V/V (OTA1) and 0.003 to 0.005 V/V (OTA2), and the other edge at 1.09 V/V (OTA1)
  (F3). Against its own transistor biquad (three 10 mV tones at 1.25, 2 and 3.33 MHz, INT1
  extracted) the model sits 0.24 to 0.34 deg ahead at 2 MHz and 0.008 to 0.03 dB low: a small
  remainder it does not hold (the switches' junction and overlap capacitance are not in its
  capacitors; their charge injection is not modelled). fo against the OTA's gain, typical (model,
  the CI run of e4653cd):

  | OTA gain | fo, Q, gain as built | fo, Q, gain, conventional LDI with the same ratios |
  |---|---|---|
  | 40 dB | 1.907 MHz, 1.020, -0.06 dB | 1.982 MHz, 0.967, -0.35 dB |
  | 50 dB | 1.978 MHz, 1.009, +0.03 dB | 2.006 MHz, 0.987, -0.11 dB |
  | 56.4 dB (typical) | 1.996 MHz, 1.007, +0.04 dB | |
  | 60 dB | 2.002 MHz, 1.006, +0.05 dB | 2.013 MHz, 0.994, -0.03 dB |
  | 70 dB | 2.009 MHz, 1.005, +0.05 dB | 2.016 MHz, 0.996, -0.01 dB |

  Against a conventional LDI biquad the finite-gain-insensitive integrators hold the gain better
  (-0.06 against -0.35 dB at 40 dB) and Q somewhat better (+2.0 % against -3.3 %), and fo three
  times worse (about -5/A against -1.7/A, from the values at 70 dB); the OTA's 52.6 to
  57.4 dB keep fo within 1.987 to 1.997 MHz. A C12 with one unit too many (the planted fault
  model_c12_units) puts fo at 2.139 MHz and Q at 1.078 at typical, and the model still agrees
  with its transistors there (signoff sim on the patched copy, before the CI run).
- **Power-up (F6).** A slow supply ramp once left the output common mode at 0.14 V for good: the
  PMOS input pair starved by a high input common mode, while the bottom sources on the fixed bias
  sank more than the top sources gave. The CMFB now drives all but one of the 25 bottom units, so it
  can lift the output from any such state; `tb_biquad_powerup` (2 us ramp, clock and tone running)
  wakes at every corner (row powerup_wake).
- **Output common mode.** The switched-capacitor CMFB puts the output common mode at vcm plus the
  gate offset that balances the OTA's currents. The local PMOS reference now sees the tail's Vsd
  (its drain through a replica of the input pair) and its NMOS sink the folding node's Vds, so the
  balance holds across supply: -4.6 to +2.3 mV over the corners with INT1 extracted (row
  output_cm, the CI run of c5b6b76), against -11 to +13 mV before on the schematic. The bottom
  sources' count is half the tail plus a cascode branch (27 units with the tail at 46): each unit
  more or less moves the output common mode by about 6 mV.
- **Noise (F1, R3).** The estimate (the `noise` command: .noise of the OTA through each phase's
  closed loop, kT/C of every switched capacitor through the charge equations) is 196.7 uVrms at
  typical against 200 (schematic, the CI run of c5b6b76); the OTAs give about 125 and 113 uVrms
  of it, the capacitors about 100. The
  aim of 180 uVrms was not reached: an input pair of W 240 um, L 0.13 um (less capacitance on the
  summing nodes) gives 185.5 uVrms but its gain falls 73 % over the output swing at slow_hot; a
  capacitor scale of 1.2 (about 169 uVrms by the estimate) needs about 25 % more OTA current for
  the same settling, over the 4 mW power limit with the rest (3.42 mW now, typical, the same
  run). Noise, settling and power pull
  against each other here; the margin is small. The error model prints the same estimate at
  every corner (the CI run of e4653cd): 210.3 uVrms at slow_hot (the OTAs' lower gain and hotter
  kT), 182.4 at slow_cold, 191.3 at fast_cold; the specification sets the row at typical only.
- **Mismatch (doc/mismatch.md, `make mismatch` on e1b6374).** Over 30 fixed-seed mismatch samples
  at typical, INT1 extracted: gain 0.043 to 0.059 dB, THD -85.1 to -79.0 dB, HD2 -87.1 to
  -79.3 dB. Without mismatch HD2 is already -83.0 dB with INT1 extracted, against -96.4 dB on the
  schematic (one `signoff sim --schematic` run of tb_biquad_tone, not kept): the drawn INT1's
  own asymmetry, not the devices' mismatch, sets most of the second harmonic.
- **Crossings.** `make crossings` runs each block bench at ff 1.08 V 85 C, ss 1.32 V 0 C and the
  passives against the transistors; doc/crossings.md holds signoff's tables of that run. The OTA's
  gain over the swing misses at ff, 1.08 V, 85 C and at ss, 1.08 V, 85 C with low R (35.6 and 11.2 %, schematic, `make crossings` on 1880c84; signoff/pending: crossings).
- **Layout.** `layout/muntjac_int1.tcl` draws INT1 from the kit's generators: the input pair and
  the bottom sources interdigitated with dummies, the capacitors of both halves as unit cells on one
  pitch with a dummy ring, the halves mirrored, the summing-node switches over the input pair.
  ![INT1 layout](doc/layout.png)
  Its summing nodes carry about 0.18 and 0.19 pF of wiring, each output about 0.47 pF. The
  output's Metal4 line in each array column stands between two vss lines: drawn next to b1 (C2's
  far plate in the transfer phase) it added about 0.1 pF to C2 and cut INT1's step by 2.8 %, and
  with that wiring INT2's coupled transfer missed 0.2 % at slow_cold; the OTA's tail went from 42
  to 46 units for the drawn output's load (doc/failures.md). The extracted netlist that the
  benches simulate has each transistor's fingers merged back into one device
  (`layout/merge_fingers.py`): Magic extracts each finger alone, which made the biquad several
  times slower.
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
