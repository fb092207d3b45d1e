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
- **OTA gain over the output swing** (tb_ota_swing, row ota_swing_gain) misses at ff_hot_low
  (34.4 % drop at +/-120 mV, gain 50.7 dB at 0 V), at ss_hot_lowrc (11.8 %) and at
  ff_cold_highrc (-0.023 %: the gain at +/-120 mV lies 0.02 % above the gain at 0 V, below the
  row's minimum of 0). Not mended here: listed, and the OTA's two benches are run again with
  `make crossings BENCHES="tb_ota_swing tb_ota_loop"` once the OTA's cascode bias and input pair
  are redrawn. With the bias as it was before its mend, ff_hot_low missed as well (28.7 %) and
  ss_hot_lowrc was met (6.6 %) only because the bias ran 18 % under its law there; at the law's
  current (Iu 33.5 to 35.7 uA at the hot low-R crossings, against 25.0 at typical) the OTA's
  output devices have less headroom at 1.08 V.
- Everything else is met at the four crossings: switch on-resistance (the muntjac_tg unit), the
  phase generator's four rows, the CMFB loop's phase margin and the OTA loop's phase margin
  (16 cases each).
