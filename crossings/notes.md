## Failures at the crossings and what was done

- **Bias, ss, 1.08 V, 85 C with bcs passives** (tb_bias_startup, ss_hot_lowrc): the cell drew
  85.0 uA against its constant-gm law's 125.5 uA (-32 %), outside the 30 % within which the bench
  gives start_us, so bias_startup had no value there. Cause: the beta multiplier's PMOS diode was
  the W 4 L 1 um PMOS unit itself; at that corner its Vsg is 0.83 V, which left MN2 (the unit
  pair on R1) 0.12 V between drain and source: MN2 in triode. Mended in xschem/muntjac_bias.sch:
  the core PMOS at 1/8 of the unit's density (MN2 then has 0.38 V there), MN2 at half the current
  on twice the resistance (R1 two rppd W 1 L 21.5 um) so that the cell still draws 3 Iu, and vbp
  from a half-unit PMOS diode of its own, fed by a half copy of the vsum diode. Now 100.4 uA
  (-20 %; the rest is the law's constant moving with MN2's Vds and the inversion level), and
  start_us is met at the four corners and the four crossings for both ramps (1 us and 1 ms);
  25.0 uA a unit at typical as before. The case stays as the bias_startup line of the table
  above: signoff can hold ff_hot_low and ss_cold_high as rows (`at` vdd and temp on fast_cold
  and slow_cold), but not a corner whose passives differ from every listed corner's (`at` sets
  parameters, supply and temperature, not the resistor or capacitor corner).
- **OTA gain over the output swing** (tb_ota_swing, row ota_swing_gain, the larger gain change
  either way at +/-120 mV per side) missed at ff_hot_low (35.6 %) and ss_hot_lowrc (11.2 %) on
  1880c84. Cause: both output stacks ran out of room at 1.08 V with the hot, low-R bias current.
  The high side's stack has 0.36 V and the low side's 0.48 V there; the bottom sources at the
  first NMOS unit's density (W 2 L 1 um) needed 0.33 V of Vdsat, and the cascode levels were
  I x R drops that rose with the current, so the PMOS cascode was left 0.070 V against its
  0.154 V Vdsat. Fixed in b134518 (xschem/muntjac_ota.sch, muntjac_bias.sch): each cascode
  replica stands on a small device in triode that shares its gate (MRB, MRT in place of RCN,
  RCP), whose drop follows the replica's overdrive; the NMOS unit is W 3 L 1.2 um (W/L 2.5) in
  the bias, the OTA and, through vbn, the CMFB's reference; the NMOS cascode is twice as wide
  (240/0.5 um). Now 8.4 % and 5.9 % (the tables above). tb_ota_swing prints Vds - Vdsat of each
  output-stack device at both ends of the swing: at ff_hot_low the low side's NMOS cascode keeps
  8 mV, its bottom sources 31 mV, the high side's PMOS cascode 27 mV and its top sources 4 mV.
  Three sizings were run (signoff sim tb_ota_swing at the crossings and the noise command at
  typical, schematic):

  | NMOS unit | NMOS cascode | ff_hot_low | ss_hot_lowrc | gain, typical | noise |
  |---|---|---|---|---|---|
  | W 6 L 1.5 um (W/L 4) | 120/0.5 um | 6.7 % | 5.4 % | 56.4 dB | 202.8 uVrms |
  | W 6 L 2 um (W/L 3) | 120/0.5 um | 9.7 % | 7.7 % | 57.2 dB | 201.9 uVrms |
  | W 3 L 1.2 um (W/L 2.5), taken | 240/0.5 um | 8.4 % | 5.9 % | 56.3 dB | 198.9 uVrms |

  A lower-overdrive unit frees more headroom but its gm adds to the OTA's noise, and the noise
  row (200 uVrms) read 199.3 before (e06a790). The taken row's figures are signoff's; the other
  two rows' swing and gain come from tb_ota_swing's deck run by ngspice alone with those sizes
  (the second with MRB 1.0 um, its noise with 1.05 um), their noise from the noise command on
  netlists edited to those sizes.
- Everything else is met at the four crossings: switch on-resistance (the array switch
  muntjac_sw), the phase generator's four rows, the bias start-up, the CMFB loop's phase margin and
  the OTA loop's phase margin (8 cases each), on the tables above.
