* muntjac_int1: the band-pass integrator (INT1) of muntjac-biquad: the finite-gain-insensitive,
* offset-compensated integrator = folded-cascode OTA + switched-capacitor CMFB + its switch and
* capacitor array (muntjac_sc1, where the phase table is written out).
*
* PHASE TABLE (phase 1 = clk high, phase 2 = clk low; p1e/p2e are early copies that open first)
*   phase 2 (p2e, p2): C2 straight across the OTA, so the output carries the OTA's input error
*                      (Vos - Vo/A); C3 stores that error; Cin samples vin, Cd samples the opposite
*                      output. voutp/voutn are read at the end of phase 2 (the rising edge of clk),
*                      and C12 (INT2) takes the output in this phase.
*   phase 1 (p1e, p1): C2 in series with C3 around the OTA: the stored error cancels while Cin, Cd
*                      and C21 (INT2's phase-1 output) deliver their charge. Not read.
* The read edge is offset-free because INT2 integrates C12's phase-2 sample: the loop's integral
* action nulls the output's DC in phase 2 (0 V/V of this OTA's offset at the read edge, about 1 V/V
* at the end of phase 1). The technique buys Q, gain and offset, not fo: fo moves by about 5/A as
* built (python3 -m muntjac.ratios sensitivity), held by the ratios' predistortion and the OTA's gain.
* Ports: vdd vss; vcm (0.6 V reference, output common mode and bottom-plate reference);
*        vsum (summing-node reference, the OTA input common mode); vbp vbn (bias);
*        vinp vinn (filter input); o1p o1n (output); o2p o2n (INT2's output, through C21);
*        p1 p1b p2 p2b p1e p2e (phases).
.subckt muntjac_int1 vdd vss vcm vsum vbp vbn vinp vinn o1p o1n o2p o2n p1 p1b p2 p2b p1e p2e
* The array: xp is the summing node of half p (OTA inn), xn that of half n (OTA inp).
Xsc vdd vss vcm vsum vinp vinn o1p o1n o2p o2n xp xn p1 p1b p2 p2b p1e p2e muntjac_sc1
Xota vdd vss xn xp o1p o1n vcmfb vbp vbn muntjac_ota
* The CMFB refreshes its sampling capacitors in phase 1 and closes on the outputs in phase 2.
Xcm vdd vss o1p o1n vcmfb vcm vbn p1 p1b p2 p2b muntjac_cmfb
.ends muntjac_int1
