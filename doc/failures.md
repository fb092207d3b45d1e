# Design failures

Each failure met while designing, with its cause and its fix. Figures are schematic-level
simulations unless marked otherwise; the bench and corner that showed each are named.

## Whole biquad and its benches

- **No DC operating point at slow_cold** (`tb_biquad_tone`, slow_cold): "Transient op failed,
  timestep too small". Cause: the summing nodes and C3's plates are charge-only nodes, with no DC
  path in any phase, so the switched circuit has no operating point of its own. Fix: every biquad
  bench starts as a power-up, the supply ramping from 0 in 200 ns with every node at 0 V (`uic`):
  the bias starts through its start-up leg and the summing nodes find their level by the switched
  charge in a few cycles.
- **Power not printed** (`tb_biquad_tone`, typical): a `.meas ... param=` that used the supply
  parameter was evaluated a second time at the end of the control section and failed. Fix: the
  power is computed in the control section from a `.csparam` of the supply.
- **fo 2.1 % high** (`tb_biquad_response`, typical: 2.042 MHz, Q 0.994): the ratios were
  predistorted for an OTA gain of 150 V/V, and the OTA has about 680 V/V (56.7 dB). Fix: the
  ratios predistorted for the gain that reproduces the transistor fo in the charge model
  (600 V/V with 0.62 pF at the OTA input), `python3 -m muntjac.ratios 600 0.62e-12`.
- **Settling read 0.43 % short at slow_hot** (`tb_int_settle`): the input step came in the middle
  of phase 2, 16 ns before its end, while Cin's bottom plate was on the input; it kicked b1 and,
  through C3, the OTA input, and INT1 had not recovered when the early phase froze C2's charge,
  so the next transfer started from another charge than in the 4x slower reference run. Fix: the
  step comes in phase 1, while Cin is off the input, and Cin takes it as phase 2 begins (as a
  real input does at every sampling edge); INT1 then settles in 21.2 ns at slow_hot.
- **Settling missed at slow_cold** (`tb_int_settle`, run on ec11789): INT1 took 22.17 ns
  (limit 22) and INT2 did not reach 0.2 % within its transfer (0.32 % left). Cause: in phase 2
  Cd and C12 load INT1's output as they switch to it, while INT2 integrates C12's charge: the two
  OTAs settle together (time constant about 3.8 ns at slow_cold, against about 3 ns for one OTA
  alone), and the OTA's input gm (5.3 mS at slow_cold) was sized for one OTA. Fix: the OTA's tail
  from 30 to 42 units (bottom sources 21 to 27), 6.6 mS at slow_cold: INT1 18.1 ns and INT2
  20.3 ns at slow_cold, 17.5 and 19.5 ns at slow_hot; about 0.37 mW more for each OTA.
- **INT2 not settled on the extracted INT1** (sign-off run of 6be839a, slow_cold): INT2's coupled
  transfer ended its phase 0.2004 % from its settled value (band 0.2 %). Cause: in the drawn
  array the output o1's Metal4 line stood next to b1's in every column (b1 is C2's far plate in
  phase 1, so about 100 fF a half added to C2: INT1's step 125.0 mV against 128.6 on the
  schematic), the two outputs' tracks ran side by side in the channels (70 fF), and each output
  carried about 0.52 pF of wiring, which slowed INT1's read phase, the source of INT2's transfer.
  Fix 1: o1 between two vss lines in each column, an empty track between the outputs and between
  C2's and C3's plate tracks (o1-b1 15 fF, o1p-o1n 22 fF, INT1's step 129.6 mV): INT2 22.2 ns,
  still over 22. Fix 2: the OTA's tail from 42 to 46 units, its bottom sources from 25 to 27
  (a tail of 45 units with 25 bottom units would leave 1.5 units unbalanced, about +9 mV of output
  common mode): INT2 21.2 ns at slow_cold and 19.5 ns at slow_hot, INT1 18.6 and 17.4 ns
  (signoff sim, INT1 extracted).
- **INT2 not settled with honest wire loads** (design-review D5; `signoff sim signoff/muntjac.toml
  tb_int_settle` on fd7a1f0, INT1 extracted, INT2 schematic): the schematic wire loads had been
  10 to 60 times below INT1's extraction. With INT2's array, the arrays' shared nets, the phase
  lines and vbn set from that extraction (summing nodes 186 fF, outputs 469 fF, b2 230 fF,
  C12's plate 195 fF), INT2's transfer ends 0.27 % from its settled value at slow_cold (band
  0.2 %; 21.24 ns before) and takes 21.9 ns at slow_hot (19.5 before). INT1 moves from 18.6 to
  18.9 ns at slow_cold. Cause: the extra capacitance on INT2's summing nodes lowers its feedback
  factor, and on its outputs adds to the load of the coupled phase. Fix: the margin is taken
  back from the drawn wiring (smaller summing nodes and outputs in the redrawn INT1 and the
  drawn INT2), not from power or noise.
- **INT2's slow tail from the drawn INT1's asymmetry** (`signoff sim signoff/muntjac.toml
  tb_int_settle --corner slow_cold` on trial copies of 497d185, INT2 schematic with its summing
  nodes at 80 fF and its outputs at 250 fF, the redrawn INT1's aims): with the drawn INT1
  extracted, INT2's coupled transfer still ended 0.25 % from its settled value, decaying with a
  time constant of about 4.5 ns where INT1's read phase had 2.9 ns. A larger OTA2 (tail 52 and 58
  units) moved it only to 0.23 and 0.21 %. A 20 pF capacitor on vsum took it to 0.12 % (21.8 ns),
  and the schematic INT1 with the same wire loads, symmetric, to 0.10 % (21.0 ns) without that
  capacitor. Cause: INT1's b1 nodes dump their common-mode charge onto vsum in phase 2, vsum
  recovers through the bias's diode over several nanoseconds, and the drawn INT1's unequal p and
  n halves (summing nodes 179 against 193 fF) turn that common-mode tail into a differential one,
  which INT2 integrates through C12. Fix: the p and n halves of the redrawn integrators equal
  within 2 % (design-review D2); no vsum capacitor, which slowed INT1's read phase with the
  schematic INT1 (19.8 against 18.6 ns).
- **Noise row missed on the complete estimate** (`noise` command, typical, both integrators
  extracted, on f666e3a: 245.0 uVrms against 200; design-review M1). Cause: the earlier estimate
  (196.7 uVrms) gave the integrating capacitors' switches no source and weighted the OTA's noise on
  an aliased grid. The summing-node switch's noise is frozen on two islands as it opens; the
  summing node's island floats through the next phase and holds b1 and l1 at -Qx/C3 against all of
  b1's capacitance, so its charge reaches the output (2 + C1/C3)/C2 times, about 3.5 times an
  input charge (INT1's Mlx 110 uVrms). A check against an exact solution of an integrator pair
  over whole cycles agreed within 1 %. Fix: none yet. Estimates on the schematics: C3 doubled
  232.6, every capacitor 1.2 times with C3 doubled 209.3, every capacitor 1.45 times 201.4; each
  needs about the same factor of OTA current to hold settling, against the 4 mW power row. Two of
  them were run whole on trial copies of e82c715 (schematic, `signoff sim --schematic`, not
  adopted): every capacitor 1.45 times gave 201.4 uVrms, INT1 20.6 ns and INT2 not settled at
  slow_cold; every capacitor 1.2 times with C3 doubled gave 209.3 uVrms and neither integrator
  settled at slow_cold; power 3.38 mW in both. Neither is a design attempt at the row: a larger
  OTA current goes with any capacitor scale, and the summing node's switching may need to change.
- **tb_ota_loop's operating point by transient fallback** (CI run of c5b6b76, slow_cold, the first
  phase-2 case): gmin and source stepping failed and ngspice found the point by its transient
  fallback (signoff noted that a node might float). Cause: only the bias and the local references
  had starting levels. Fix: .nodeset of the loop's outputs (0.6 V), CMFB gates and summing nodes;
  every case at the four corners converges by gmin stepping (signoff sim tb_ota_loop), pm_deg 73.1
  to 92.6 deg as before.
- **Settling bench ended inside its last window** (`tb_int_settle`): the 4x slower run stopped at
  4.5 us, inside INT2's read phase. Fix: 4.7 us.

- **Power-up lock of the common modes** (design-review F6; slow_cold, a 2 us supply ramp with the
  clock and a tone running: INT1's output common mode rested at 0.14 V, the filter at -14 dB).
  Cause: nothing but switched charge sets the OTAs' input common mode. With the output common mode
  low, the charge on C2 holds the summing nodes high (0.58 V at a 1.08 V supply), which starves the
  PMOS input pair; the bottom sources on vbn (17 of 27 units) then sank more than the top sources
  (4 units) supply, so the output stayed low even with the CMFB's vcmfb at 0 V, and the state held
  itself. Fix: the CMFB drives 25 of the 27 bottom units and the fixed part on vbn is 2 units, below
  the top sources: from any such state the CMFB can lift the output, and the summing nodes then
  return to vsum by the b-node resets (a factor of about 0.7 a cycle). `tb_biquad_powerup` (row
  powerup_wake) wakes in 0.35 us at slow_cold.
- **Loop-gain bench, eight loops side by side** (`tb_ota_loop` rebuilt on the real arrays): the
  operating point of eight copies of the biquad's loop took 80 s (one copy: 2 s), failed after
  `reset`, and left the bias or the open-loop OTA's common-mode fixture in a false state. Fix: one
  loop, its cases set by parameters (sixteen operating points, 33 s in all), `.nodeset` on the bias.
- **Loop-gain bench, a floating node at the wrong level**: with the phases held, INT2's l2-b2 node
  has no DC path, and leakage left it at 0.72 V, where the NMOS switch joining l2 and b2 has little
  overdrive: phase margins of 55 deg that the circuit does not have (77 deg with the node at vsum,
  its level in operation). Fix: 1 MOhm from the inner b nodes and the summing-node ports to vsum.

## Blocks (from their first cuts)

- **OTA, unit-density PMOS sources**: the vbp unit runs at 0.33 V of Vdsat, so tail and top
  sources mirrored from it did not fit under 1.08 V. Fix: a local low-density PMOS reference.
- **OTA, single-diode cascode bias**: the folding node drifted from 0.33 to 0.40 V over corners and
  the gain at +/-120 mV fell 40 % at typical. Fix: a replica diode of each cascode on an rppd
  resistor.
- **OTA, Miller effect on the input pair**: the folding node swung with a gain of about 16, which
  multiplied the input pair's Cgd (input capacitance 2.9 pF, loop gain 44 instead of about 120).
  Fix: an input cascode (0.93 pF, 6 dB more gain); kept at 200 um, since 400 um cut the coupled
  phase margin to 63 deg at fast_cold.
- **OTA, current imbalance shown as output common-mode error**: the bottom sources lose about 10 %
  at low Vds against the vbn unit, a +25 to +40 mV output CM error through the CMFB. Fix: two extra
  bottom units; the bottom sources in the unit's 2 um fingers (wide fingers carried 9-10 % more).
- **OTA loop bench**: 1 GOhm DC paths let gate leakage lift the summing nodes by 70 mV (fix:
  10 MOhm); a +/-1 V per side stimulus printed the gain 6 dB high (fix: +/-0.5 V per side); a
  1 GH common-mode DC path failed the operating point at slow_cold (fix: 1 MOhm).
- **CMFB, single sampling pair**: 4 to 14 mV p-p ripple of the output common mode from the vcmfb
  switch's charge. Fix: two pairs taking turns (0.6 to 3.2 mV); NMOS dummies on vcmfb made it
  worse and were dropped.
- **Bias, design value 6 % low**: the gm R constant was taken from the model's gm, while the bench
  measures gm + gds. Fix: the constant 0.911 from the bench's own measurement.
- **Start-up measurement**: start_us was given for a current still swinging at the record's end.
  Fix: the current must stay in the band over the last 10 % of the record.
- **Phase generator**: non-overlap 0.264 ns at fast_cold with the feedback from the output pin
  (fix: an L 0.4 um inverter pair in each feedback path, 0.413 ns); lead 0.50 ns and gap 1.6 ns
  with four delay stages (fix: two); p1eb ran 70 to 165 ps ahead of p1e (fix: a small first
  inverter); a read-margin measurement let a swapped phase pass (fix: measured from the clock
  fall before the rise, so a swapped phase reads negative); ngspice does not substitute `{$s}`
  in an `if` condition (fix: copy into a vector with `let` first).
- **Transmission gate**: NMOS 2 um gave about 4.1 kOhm at 0.5 V, slow_cold. Fix: 3 um (2.4 kOhm).
- **Tooling**: `pip install` of a scipy that needs an older numpy replaced the numpy of signoff's
  own Python environment (seen through a .pth file), and signoff stopped on import. Fix: the
  numpy there was put back at its version, and requirements.txt pins numpy 2.4.6 with a scipy
  that accepts it, so installing the project's packages leaves it alone.

## Sign-off runs and CI time

- **The drawn INT1 simulated finger by finger**: Magic extracts each finger as a device, 894
  devices for INT1's schematic 100 or so, and the biquad's transients slowed several times. Fix:
  `layout/merge_fingers.py` merges each transistor's fingers back into one device (ng, summed
  width, drain and source areas summed by net), every capacitor kept; signoff takes it as INT1's
  extracted netlist (`extracted`, checked against the schematic). INT1 alone at slow_cold then
  ran in 4.5 min, as its schematic did.
- **reltol 1e-4 everywhere** cost about half of every transient: with KLU and reltol 1e-3 the tone
  bench ran 2.4 times faster (typical: gain 0.0074 against 0.0075 dB, THD -91.7 against -90.1 dB,
  power the same) and two offset samples moved by 0.02 mV. Fix: reltol 1e-3 with KLU in the
  configurations; the two settling benches keep 1e-4 in their decks (their band is 0.26 mV).
- **INT2 "not settled" at slow_hot** (`tb_int_settle`, after the switches became one fingered gate
  each): 0.23 to 0.27 % left at the end of INT2's read phase. Cause: the measurement, not the
  circuit. The fast run was read at the early phase's vdd/2 crossing and the slow run 0.2 ns
  before it; the edge moves the output (feedthrough and injection of the opening switch, 0.2 mV)
  from about 0.1 ns before the crossing, in both runs alike. 0.2 ns before the edge the two runs
  differ by 0.011 %. Fix: both runs are read 0.2 ns before the early phase crosses vdd/2
  (settle.EDGE), and a test with such a kick in both runs.
- **tb_int1_settle's reference run ended inside a phase** (4.5 us, where the window search needs
  the phase 1 after INT2's read phase): no value. Fix: 4.7 us, as tb_int_settle.
- **The OTA's gain change at +/-120 mV read negative** at ff, 1.32 V, 0 C with wcs passives (the
  gain rose by 0.02 %), below the row's minimum of 0 (`make crossings`). Fix: the row's figure is
  the larger change either way, gain_change_pct; a gain that rises with the swing distorts too.

## The OTA's cascode bias and noise (design-review F1, F2)

- **Input cascodes at the crossing ff, 1.08 V, 85 C, low R** (`tb_ota_swing`): with the cascode
  gates on a replica of the folding node (MSA, RA, MRC, RG) the input capacitance fell from 1952 to
  938 fF, but the gain at +/-120 mV still fell 29.7 % (limit 10 %). Cause: the output stack, not
  the input cascodes: with fixed cascode gate voltages of 0 to 0.2 V the drop stayed near 29 %; at
  that corner the bottom sources (the bias unit's density, W 2 L 1 um) need about 0.32 V, the NMOS
  cascode 0.14 V, and the PMOS cascode is left 0.085 V at +120 mV. Attempt 2: an NMOS cascode of
  240/0.5 um with its replica 30/0.5 um and shorter RCN/RCP (and an input pair of W 240, L 0.13 um)
  met the row there (9.7 %), but read INT2's transfer 0.23 to 0.27 % short at slow_hot (a reading
  of the settling measurement's, mended since: see "INT2 not settled" above) and its input pair
  alone changes its gain 73 % over the swing at slow_hot; backed out. Attempt 3: the same output
  stack with the first-cut pair: 12.0 % there, but 51.1 dB at slow_hot against 52.7 (fo's spread
  with the OTA's gain). With the OTA's reference branch since mended (the output common mode's
  row), the crossing reads 36.0 % (doc/crossings.md). Attempt 4, taken (b134518): an NMOS unit of
  W 3 L 1.2 um (W/L 2.5) in the bias, the OTA and the CMFB's reference, the NMOS cascode twice as
  wide, and each cascode replica standing on a small triode device that shares its gate, whose
  drop follows the replica's overdrive: 8.4 % at ff, 1.08 V, 85 C and 5.9 % at ss, 1.08 V, 85 C,
  both with bcs passives (`make crossings` on 1b69ecf).
- **A lower-overdrive NMOS unit costs noise** (noise command, typical, schematic, the estimate of
  e06a790): W/L 4 and 3 freed more headroom but read 202.8 and 201.9 uVrms against 200, the
  bottom sources' gm adding to the OTA's noise. Fix: W/L 2.5 with the NMOS cascode doubled
  (198.9). A larger tail (48 or 50 units) did not help the noise (202.7 and 202.6): the OTA's
  integrated noise hardly moves with gm, since its bandwidth rises with it.
- **tb_ota_loop's operating point with the triode replicas**: at typical it needed ngspice's
  transient fallback; starting vcp and rp as well made fast_cold's operating point fail. Fix:
  start only vcn and rn. The fallback still occurs at typical and fast_cold, signoff notes it,
  and both complete with the phase margins of the README.
- **Stale INT1 netlist in `--schematic` runs**: those runs read the integrators from
  build/lvs/, which `make netlists` does not rebuild; the first runs on the new OTA used the old
  one in INT1. Fix: `make netlists lvsnet` before a `--schematic` run.
- **ngspice's plot switch in tb_ota_swing**: a vector read with `$&` was unknown after an `op` made
  its own plot current. Fix: copy both values into `set` variables first.
- **A lost brace** in the OTA schematic's title note stopped xschem (exit 10; 0266f1f, mended in
  9a222a6).
- **Replica with a vbn-gated NMOS sink**: the sink stops at its own 0.25 V Vdsat and lifts the
  cascode gate at every corner (0.13 V at typical). Fix: a resistor load (RG).
- **ngspice .noise with a points-per-summary count** keeps only the summary points in its noise
  vectors: the noise command runs without it.
- **Input capacitance read through the shared inputs** of the open-loop OTA and the
  transconductance OTA counted two OTAs. Fix: one more OTA of its own in `tb_ota_loop`.
- **Two `signoff sim` runs of one bench at once** clash on the build folder: `--out` a folder each.

## Layout (layout/muntjac_int1.tcl)

- Magic's own `array` command hides Tcl's `array`: the script uses dicts.
- `botc 0` in the kit's MOS generator gave pSD.i, pSD.j and M1.b errors, and L 0.2 um gate pads sat
  0.15 um apart: both gate rows kept, each joined with Metal1 and Metal2 bars.
- Source and drain vias over 100 % of short fingers (W 2, L 1 um) left strip Metal2 0.10 to
  0.185 um from the gate Metal2 (M2.b): `viasrc 60 viadrn 60`, strip Metal2 kept 0.21 um off.
- A stale .mag of a generated device was read in place of the new one (false ThickGateOx, NBL and
  Gat errors): `make layout` empties build/layout first.
- `MASKHINTS_EXTBLOCK` came out as a 47 x 52 um box in Magic 8.3.629: KLayout adds the EXTBlock
  over each rppd's poly grown by 0.18 um (`layout/rppd_extblock.py`).
- Metal4 risers clashed between device rows and the capacitor arrays' drops: arrays drawn first,
  devices stepped right, a check at the end refuses Metal4 of different nets too close.
- Via pads of single-finger devices below minimum area (M2.d, M3.d): 0.4 um pads, gate bars at
  least 0.6 um long.

## Redrawn integrators and the switch (layout/muntjac_int1.tcl, muntjac_int2.tcl, muntjac_sw.tcl)

- Full-length source and drain contacts made most of the devices' own wiring capacitance (x to
  the tail, the outputs to the top sources and folding nodes). Contacts now cover about 1.8 um of
  each finger, with the vias over 1.4 um.
- Interdigitated folding devices put fn's track above fp's in channel C2, with longer risers: the
  pair came out 2.4 % apart. They are mirrored about the axis and share one split track (their
  mismatch is an OTA offset, which C3 cancels).
- The input pair's bottom gate contacts cost 8 fF on each summing node. The gates are contacted
  at the top only (`botc 0`); the guard ring then failed pSD.i at the kit's default distance and
  stands 0.75 um off.
- Magic extracts the top plate's edge fringe of every MIM unit (about 1.2 fF a unit): about 16 fF
  from C3 on each summing node that no drawing removes.
- Script slips caught before sign-off: riser nets assigned in the wrong order (found by the route
  table before LVS), Metal4 lines at 0.21 um where M4.e needs 0.24 um, four-cut via pads on
  narrower tracks that left Metal3 notches, two risers on neighbouring strips of one finger too
  close, a TopMetal1 pad on a column's last line too close to the next unit (TM1.b).
- **fo 1 % high with both integrators drawn** (`signoff sim signoff/muntjac.toml model`, typical,
  on 8f7e176: 2.019 MHz, limit 2.02). Cause: the drawn wiring beside the capacitors adds to the
  ratios: the output's coupling to l1 (38 fF) sits beside C2, C12's bottom plate's coupling to b2
  (34 fF) beside C12, and the MIM fringe adds about 3 % to C12 against 1.8 % to C2, so
  k = C21 C12 / C2^2 rose about 2 %. Fix: C21's and C12's unit 1 % smaller in area (9.915 against
  9.963 um a side) in the schematics and both layout scripts.
- **The C12 planted fault stopped moving fo**: with INT2 drawn the benches simulate its
  extraction, so a slip in the schematic alone no longer reaches the error model. The fault now
  gives C12 eight units in the schematic and the layout alike (LVS still matches), as a designer
  who miscounted would.

## Bias at the crossings

See crossings/notes.md: the beta multiplier's PMOS diode left MN2 in triode at ss, 1.08 V, 85 C
with bcs passives (85 uA against 125.5 uA); mended with a low-density core PMOS and vbp from its
own diode.
