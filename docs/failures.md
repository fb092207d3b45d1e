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
