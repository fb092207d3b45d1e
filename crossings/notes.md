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
  either way at +/-120 mV per side) misses at ff_hot_low (35.6 %) and ss_hot_lowrc (11.2 %) with
  the OTA as it now is (tail 46 units; input cascodes on a replica of the folding node, design-review F2; the
  local reference tracking the tail's Vsd). The limit there is the output stack's headroom at
  1.08 V and the hot low-R bias current (Iu 33.5 to 35.7 uA against 25.0 at typical): the bottom
  sources at the bias unit's density need about 0.32 V, the NMOS cascode 0.14 V, and the PMOS
  cascode is left about 0.085 V at +120 mV. Three attempts are recorded in doc/failures.md; it
  stays listed (signoff/pending, item crossings). At ff_cold_highrc the gain rises by 0.02 % over
  the swing; the row now takes the larger change either way, so that reads as met.
- Everything else is met at the four crossings: switch on-resistance (the array switch
  muntjac_sw), the phase generator's four rows, the bias start-up, the CMFB loop's phase margin and
  the OTA loop's phase margin (8 cases each).
