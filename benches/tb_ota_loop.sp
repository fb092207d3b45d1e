muntjac tb_ota_loop: differential loop gain of muntjac_ota in every phase network of the integrators (row ota_stability)
* Shows pm_deg (row ota_stability, each value judged, the worst counts) and ugf_mhz for 16 cases:
* each OTA in each of its four phase networks at 1 pF and 5 pF external load per side (s1-s8), and
* the two coupled two-OTA networks (c1-c8: INT1 reading into INT2's node B2 in phase 2, INT2
* reading into INT1's node B in phase 1), each broken once at OTA1's and once at OTA2's inputs.
* Also a_db (DC differential gain, open loop, output common mode held), gm_ms (short-circuit
* differential transconductance, outputs held at vcm), cin_ff and cin_100mhz_ff (the capacitance of
* one input at 1 MHz and 100 MHz, differential drive, open loop, common mode held) and the OTA's
* supply current and power.
* Each network represents one phase: its switches are static connections (closed = a wire, open =
* absent), driven plates and nodes tied to vsum are AC ground. Capacitors are the integrators' kit
* MIM units (10 x 10 um): C2 = C3 = 13 units (1.97 pF), Cin 6, Cd 6, C21 = C12 = 7, Cm 2 units.
* Floating nodes get their DC level from vsum through 10 MOhm (a high-pass near 5 kHz, far below
* the loop's crossover; not 1 GOhm: the input pair's gate leakage, ~70 pA, would lift a summing
* node by 70 mV and unbalance the halves).
* Method: Tian's (Middlebrook's general feedback theorem): at the inputs of the broken OTA a
* differential voltage source in series, then a differential current into the network side, two
* AC runs; T = (Tv Ti - 1) / (Tv + Ti + 2); pm_deg = 180 + phase(T) where |T| falls through 1.
* The operating point is the undisturbed closed circuit.
* Common mode: each OTA has its switched-capacitor CMFB (muntjac_cmfb) with its phases held static
* in the case's phase, wired as in the integrators (INT2's on the swapped phases). Its node vcmfb
* has no DC path there (capacitors only), so the bench sets its
* DC level to the switched capacitors' steady state, vcmfb = vbn + vocm - vcm, through 1 MOhm (with
* the CMFB's capacitors a pole near 0.5 MHz; vcmfb carries no differential signal). An inductor
* there stops the operating point at slow_cold, and ngspice's transient fallback leaves it unsettled.
* The open-loop gain a_db is taken on one more OTA whose output common mode is held by a bench-only
* loop (1 GOhm sensing resistors, a gain of 10 onto vcmfb through a 0.16 Hz low-pass).
* Bias: the IP's own bias block (muntjac_bias) makes vbp, vbn and the summing-node reference vsum.

* ---- frame: supply of the corner; the bias block; vcm through 1 kOhm, decoupled on chip as in
* the biquad (20 pF); the phases held static through 100 Ohm: q* hold phase 1, r* hold phase 2
Vdd vdd 0 {vdd}
Xbias vdd 0 vbp vbn vsum muntjac_bias
Vvcm vcms 0 {vcm}
Rvcm vcms vcm 1k
Xcdec vcm 0 cap_cmim w=20e-6 l=20e-6 m=33
Vq1 q1s 0 {vdd}
Rq1 q1s q1 100
Vq1b q1bs 0 0
Rq1b q1bs q1b 100
Vq2 q2s 0 0
Rq2 q2s q2 100
Vq2b q2bs 0 {vdd}
Rq2b q2bs q2b 100
Vr1 r1s 0 0
Rr1 r1s r1 100
Vr1b r1bs 0 {vdd}
Rr1b r1bs r1b 100
Vr2 r2s 0 {vdd}
Rr2 r2s r2 100
Vr2b r2bs 0 0
Rr2b r2bs r2b 100
.param vinj=1 iinj=0

* DC level of a CMFB's vcmfb with its phases held (the switched capacitors' steady state)
.subckt cmdc op on vcmfb vbn vcm
Bdc e 0 v = v(vbn) + 0.5 * (v(op) + v(on)) - v(vcm)
Rdc e vcmfb 1Meg
.ends cmdc
* bench-only common-mode hold of the open-loop OTA: vcmfb = vbn + 10 (Vocm - vcm), low-passed
.subckt cmhold op on vcmfb vbn
Rs1 op cms 1G
Rs2 on cms 1G
Ecm cmd 0 vol='v(vbn) + 10 * (v(cms) - {vcm})'
Rf cmd vcmfb 1Meg
Cf vcmfb 0 1u
.ends cmhold

* ---- the phase networks (both halves; o = OTA output, x = summing node, b = node B)
* INT1 phase 1 (integrate): o -C2- b -C3- x; Cin and Cd from b to their driven plates; C21 on b
* is placed outside (to AC ground, or to INT2's output in the coupled phase). Load on o: Cm.
.subckt net1p1 op on xp xn bp bn vsum
XC2p bp op cap_cmim w=10e-6 l=10e-6 m=13
XC3p xp bp cap_cmim w=10e-6 l=10e-6 m=13
XCinp bp 0 cap_cmim w=9.815e-6 l=9.815e-6 m=6
XCdp bp 0 cap_cmim w=10.06e-6 l=10.06e-6 m=6
XCmp op 0 cap_cmim w=10e-6 l=10e-6 m=2
Rxp xp vsum 10Meg
Rbp bp vsum 10Meg
XC2n bn on cap_cmim w=10e-6 l=10e-6 m=13
XC3n xn bn cap_cmim w=10e-6 l=10e-6 m=13
XCinn bn 0 cap_cmim w=9.815e-6 l=9.815e-6 m=6
XCdn bn 0 cap_cmim w=10.06e-6 l=10.06e-6 m=6
XCmn on 0 cap_cmim w=10e-6 l=10e-6 m=2
Rxn xn vsum 10Meg
Rbn bn vsum 10Meg
.ends net1p1
* INT1 phase 2 (read): o -C2- x; C3 from x to B (tied to vsum); Cd samples the output. C12 from o
* is placed outside (to AC ground, or to INT2's node B2 in the coupled phase). Load: Cm.
.subckt net1p2 op on xp xn vsum
XC2p xp op cap_cmim w=10e-6 l=10e-6 m=13
XC3p xp 0 cap_cmim w=10e-6 l=10e-6 m=13
XCdp 0 op cap_cmim w=10.06e-6 l=10.06e-6 m=6
XCmp op 0 cap_cmim w=10e-6 l=10e-6 m=2
Rxp xp vsum 10Meg
XC2n xn on cap_cmim w=10e-6 l=10e-6 m=13
XC3n xn 0 cap_cmim w=10e-6 l=10e-6 m=13
XCdn 0 on cap_cmim w=10.06e-6 l=10.06e-6 m=6
XCmn on 0 cap_cmim w=10e-6 l=10e-6 m=2
Rxn xn vsum 10Meg
.ends net1p2
* INT2 phase 2 (integrate): o -C2- b -C3- x; C12 on b is placed outside (to AC ground, or to
* INT1's output in the coupled phase). Load: Cm.
.subckt net2p2 op on xp xn bp bn vsum
XC2p bp op cap_cmim w=10e-6 l=10e-6 m=13
XC3p xp bp cap_cmim w=10e-6 l=10e-6 m=13
XCmp op 0 cap_cmim w=10e-6 l=10e-6 m=2
Rxp xp vsum 10Meg
Rbp bp vsum 10Meg
XC2n bn on cap_cmim w=10e-6 l=10e-6 m=13
XC3n xn bn cap_cmim w=10e-6 l=10e-6 m=13
XCmn on 0 cap_cmim w=10e-6 l=10e-6 m=2
Rxn xn vsum 10Meg
Rbn bn vsum 10Meg
.ends net2p2
* INT2 phase 1 (read): o -C2- x; C3 from x to AC ground; C21 from o is placed outside (to AC
* ground, or to INT1's node B in the coupled phase). Load: Cm.
.subckt net2p1 op on xp xn vsum
XC2p xp op cap_cmim w=10e-6 l=10e-6 m=13
XC3p xp 0 cap_cmim w=10e-6 l=10e-6 m=13
XCmp op 0 cap_cmim w=10e-6 l=10e-6 m=2
Rxp xp vsum 10Meg
XC2n xn on cap_cmim w=10e-6 l=10e-6 m=13
XC3n xn 0 cap_cmim w=10e-6 l=10e-6 m=13
XCmn on 0 cap_cmim w=10e-6 l=10e-6 m=2
Rxn xn vsum 10Meg
.ends net2p1

* ---- cases: OTA pins inp <- half n summing node, inn <- half p (outp feeds back into half p);
* the external load is an ideal capacitor per side (the next stage's range, 1 to 5 pF); the CMFB
* adds its own capacitors (Cc and the sampling capacitor across it, 0.3 pF a side).
* s1: INT1 phase 1 (integrate) - 1 pF external
Xs1 vdd 0 g_s1n g_s1p o_s1p o_s1n cmfb_s1 vbp vbn muntjac_ota
Xcms1 vdd 0 o_s1p o_s1n cmfb_s1 vcm vbn q1 q1b q2 q2b muntjac_cmfb
Xdcs1 o_s1p o_s1n cmfb_s1 vbn vcm cmdc
Vzp_s1 g_s1p x_s1p dc 0 ac {vinj}
Vzn_s1 g_s1n x_s1n dc 0 ac {vinj} 180
Izp_s1 0 x_s1p dc 0 ac {iinj}
Izn_s1 0 x_s1n dc 0 ac {iinj} 180
Xns1 o_s1p o_s1n x_s1p x_s1n b_s1p b_s1n vsum net1p1
Xks1p b_s1p 0 cap_cmim w=10.045e-6 l=10.045e-6 m=7
Xks1n b_s1n 0 cap_cmim w=10.045e-6 l=10.045e-6 m=7
Ces1p o_s1p 0 1p
Ces1n o_s1n 0 1p

* s2: INT1 phase 1 (integrate) - 5 pF external
Xs2 vdd 0 g_s2n g_s2p o_s2p o_s2n cmfb_s2 vbp vbn muntjac_ota
Xcms2 vdd 0 o_s2p o_s2n cmfb_s2 vcm vbn q1 q1b q2 q2b muntjac_cmfb
Xdcs2 o_s2p o_s2n cmfb_s2 vbn vcm cmdc
Vzp_s2 g_s2p x_s2p dc 0 ac {vinj}
Vzn_s2 g_s2n x_s2n dc 0 ac {vinj} 180
Izp_s2 0 x_s2p dc 0 ac {iinj}
Izn_s2 0 x_s2n dc 0 ac {iinj} 180
Xns2 o_s2p o_s2n x_s2p x_s2n b_s2p b_s2n vsum net1p1
Xks2p b_s2p 0 cap_cmim w=10.045e-6 l=10.045e-6 m=7
Xks2n b_s2n 0 cap_cmim w=10.045e-6 l=10.045e-6 m=7
Ces2p o_s2p 0 5p
Ces2n o_s2n 0 5p

* s3: INT1 phase 2 (read) - 1 pF external
Xs3 vdd 0 g_s3n g_s3p o_s3p o_s3n cmfb_s3 vbp vbn muntjac_ota
Xcms3 vdd 0 o_s3p o_s3n cmfb_s3 vcm vbn r1 r1b r2 r2b muntjac_cmfb
Xdcs3 o_s3p o_s3n cmfb_s3 vbn vcm cmdc
Vzp_s3 g_s3p x_s3p dc 0 ac {vinj}
Vzn_s3 g_s3n x_s3n dc 0 ac {vinj} 180
Izp_s3 0 x_s3p dc 0 ac {iinj}
Izn_s3 0 x_s3n dc 0 ac {iinj} 180
Xns3 o_s3p o_s3n x_s3p x_s3n vsum net1p2
Xks3p o_s3p 0 cap_cmim w=10.045e-6 l=10.045e-6 m=7
Xks3n o_s3n 0 cap_cmim w=10.045e-6 l=10.045e-6 m=7
Ces3p o_s3p 0 1p
Ces3n o_s3n 0 1p

* s4: INT1 phase 2 (read) - 5 pF external
Xs4 vdd 0 g_s4n g_s4p o_s4p o_s4n cmfb_s4 vbp vbn muntjac_ota
Xcms4 vdd 0 o_s4p o_s4n cmfb_s4 vcm vbn r1 r1b r2 r2b muntjac_cmfb
Xdcs4 o_s4p o_s4n cmfb_s4 vbn vcm cmdc
Vzp_s4 g_s4p x_s4p dc 0 ac {vinj}
Vzn_s4 g_s4n x_s4n dc 0 ac {vinj} 180
Izp_s4 0 x_s4p dc 0 ac {iinj}
Izn_s4 0 x_s4n dc 0 ac {iinj} 180
Xns4 o_s4p o_s4n x_s4p x_s4n vsum net1p2
Xks4p o_s4p 0 cap_cmim w=10.045e-6 l=10.045e-6 m=7
Xks4n o_s4n 0 cap_cmim w=10.045e-6 l=10.045e-6 m=7
Ces4p o_s4p 0 5p
Ces4n o_s4n 0 5p

* s5: INT2 phase 2 (integrate) - 1 pF external
Xs5 vdd 0 g_s5n g_s5p o_s5p o_s5n cmfb_s5 vbp vbn muntjac_ota
Xcms5 vdd 0 o_s5p o_s5n cmfb_s5 vcm vbn r2 r2b r1 r1b muntjac_cmfb
Xdcs5 o_s5p o_s5n cmfb_s5 vbn vcm cmdc
Vzp_s5 g_s5p x_s5p dc 0 ac {vinj}
Vzn_s5 g_s5n x_s5n dc 0 ac {vinj} 180
Izp_s5 0 x_s5p dc 0 ac {iinj}
Izn_s5 0 x_s5n dc 0 ac {iinj} 180
Xns5 o_s5p o_s5n x_s5p x_s5n b_s5p b_s5n vsum net2p2
Xks5p b_s5p 0 cap_cmim w=10.045e-6 l=10.045e-6 m=7
Xks5n b_s5n 0 cap_cmim w=10.045e-6 l=10.045e-6 m=7
Ces5p o_s5p 0 1p
Ces5n o_s5n 0 1p

* s6: INT2 phase 2 (integrate) - 5 pF external
Xs6 vdd 0 g_s6n g_s6p o_s6p o_s6n cmfb_s6 vbp vbn muntjac_ota
Xcms6 vdd 0 o_s6p o_s6n cmfb_s6 vcm vbn r2 r2b r1 r1b muntjac_cmfb
Xdcs6 o_s6p o_s6n cmfb_s6 vbn vcm cmdc
Vzp_s6 g_s6p x_s6p dc 0 ac {vinj}
Vzn_s6 g_s6n x_s6n dc 0 ac {vinj} 180
Izp_s6 0 x_s6p dc 0 ac {iinj}
Izn_s6 0 x_s6n dc 0 ac {iinj} 180
Xns6 o_s6p o_s6n x_s6p x_s6n b_s6p b_s6n vsum net2p2
Xks6p b_s6p 0 cap_cmim w=10.045e-6 l=10.045e-6 m=7
Xks6n b_s6n 0 cap_cmim w=10.045e-6 l=10.045e-6 m=7
Ces6p o_s6p 0 5p
Ces6n o_s6n 0 5p

* s7: INT2 phase 1 (read) - 1 pF external
Xs7 vdd 0 g_s7n g_s7p o_s7p o_s7n cmfb_s7 vbp vbn muntjac_ota
Xcms7 vdd 0 o_s7p o_s7n cmfb_s7 vcm vbn q2 q2b q1 q1b muntjac_cmfb
Xdcs7 o_s7p o_s7n cmfb_s7 vbn vcm cmdc
Vzp_s7 g_s7p x_s7p dc 0 ac {vinj}
Vzn_s7 g_s7n x_s7n dc 0 ac {vinj} 180
Izp_s7 0 x_s7p dc 0 ac {iinj}
Izn_s7 0 x_s7n dc 0 ac {iinj} 180
Xns7 o_s7p o_s7n x_s7p x_s7n vsum net2p1
Xks7p o_s7p 0 cap_cmim w=10.045e-6 l=10.045e-6 m=7
Xks7n o_s7n 0 cap_cmim w=10.045e-6 l=10.045e-6 m=7
Ces7p o_s7p 0 1p
Ces7n o_s7n 0 1p

* s8: INT2 phase 1 (read) - 5 pF external
Xs8 vdd 0 g_s8n g_s8p o_s8p o_s8n cmfb_s8 vbp vbn muntjac_ota
Xcms8 vdd 0 o_s8p o_s8n cmfb_s8 vcm vbn q2 q2b q1 q1b muntjac_cmfb
Xdcs8 o_s8p o_s8n cmfb_s8 vbn vcm cmdc
Vzp_s8 g_s8p x_s8p dc 0 ac {vinj}
Vzn_s8 g_s8n x_s8n dc 0 ac {vinj} 180
Izp_s8 0 x_s8p dc 0 ac {iinj}
Izn_s8 0 x_s8n dc 0 ac {iinj} 180
Xns8 o_s8p o_s8n x_s8p x_s8n vsum net2p1
Xks8p o_s8p 0 cap_cmim w=10.045e-6 l=10.045e-6 m=7
Xks8n o_s8n 0 cap_cmim w=10.045e-6 l=10.045e-6 m=7
Ces8p o_s8p 0 5p
Ces8n o_s8n 0 5p

* c1: coupled phase 2 (INT1 reads into node B2 of INT2) - 1 pF on INT1 - broken at OTA1
Xc1a vdd 0 g1_c1n g1_c1p o1_c1p o1_c1n cmfb_c1a vbp vbn muntjac_ota
Xcmc1a vdd 0 o1_c1p o1_c1n cmfb_c1a vcm vbn r1 r1b r2 r2b muntjac_cmfb
Xdcc1a o1_c1p o1_c1n cmfb_c1a vbn vcm cmdc
Xc1b vdd 0 x2_c1n x2_c1p o2_c1p o2_c1n cmfb_c1b vbp vbn muntjac_ota
Xcmc1b vdd 0 o2_c1p o2_c1n cmfb_c1b vcm vbn r2 r2b r1 r1b muntjac_cmfb
Xdcc1b o2_c1p o2_c1n cmfb_c1b vbn vcm cmdc
Vzp_c1 g1_c1p x1_c1p dc 0 ac {vinj}
Vzn_c1 g1_c1n x1_c1n dc 0 ac {vinj} 180
Izp_c1 0 x1_c1p dc 0 ac {iinj}
Izn_c1 0 x1_c1n dc 0 ac {iinj} 180
Xnc1a o1_c1p o1_c1n x1_c1p x1_c1n vsum net1p2
Xnc1b o2_c1p o2_c1n x2_c1p x2_c1n b2_c1p b2_c1n vsum net2p2
Xkc1p o1_c1p b2_c1p cap_cmim w=10.045e-6 l=10.045e-6 m=7
Xkc1n o1_c1n b2_c1n cap_cmim w=10.045e-6 l=10.045e-6 m=7
Cec1p o1_c1p 0 1p
Cec1n o1_c1n 0 1p

* c2: coupled phase 2 - 1 pF on INT1 - broken at OTA2
Xc2a vdd 0 x1_c2n x1_c2p o1_c2p o1_c2n cmfb_c2a vbp vbn muntjac_ota
Xcmc2a vdd 0 o1_c2p o1_c2n cmfb_c2a vcm vbn r1 r1b r2 r2b muntjac_cmfb
Xdcc2a o1_c2p o1_c2n cmfb_c2a vbn vcm cmdc
Xc2b vdd 0 g2_c2n g2_c2p o2_c2p o2_c2n cmfb_c2b vbp vbn muntjac_ota
Xcmc2b vdd 0 o2_c2p o2_c2n cmfb_c2b vcm vbn r2 r2b r1 r1b muntjac_cmfb
Xdcc2b o2_c2p o2_c2n cmfb_c2b vbn vcm cmdc
Vzp_c2 g2_c2p x2_c2p dc 0 ac {vinj}
Vzn_c2 g2_c2n x2_c2n dc 0 ac {vinj} 180
Izp_c2 0 x2_c2p dc 0 ac {iinj}
Izn_c2 0 x2_c2n dc 0 ac {iinj} 180
Xnc2a o1_c2p o1_c2n x1_c2p x1_c2n vsum net1p2
Xnc2b o2_c2p o2_c2n x2_c2p x2_c2n b2_c2p b2_c2n vsum net2p2
Xkc2p o1_c2p b2_c2p cap_cmim w=10.045e-6 l=10.045e-6 m=7
Xkc2n o1_c2n b2_c2n cap_cmim w=10.045e-6 l=10.045e-6 m=7
Cec2p o1_c2p 0 1p
Cec2n o1_c2n 0 1p

* c3: coupled phase 2 - 5 pF on INT1 - broken at OTA1
Xc3a vdd 0 g1_c3n g1_c3p o1_c3p o1_c3n cmfb_c3a vbp vbn muntjac_ota
Xcmc3a vdd 0 o1_c3p o1_c3n cmfb_c3a vcm vbn r1 r1b r2 r2b muntjac_cmfb
Xdcc3a o1_c3p o1_c3n cmfb_c3a vbn vcm cmdc
Xc3b vdd 0 x2_c3n x2_c3p o2_c3p o2_c3n cmfb_c3b vbp vbn muntjac_ota
Xcmc3b vdd 0 o2_c3p o2_c3n cmfb_c3b vcm vbn r2 r2b r1 r1b muntjac_cmfb
Xdcc3b o2_c3p o2_c3n cmfb_c3b vbn vcm cmdc
Vzp_c3 g1_c3p x1_c3p dc 0 ac {vinj}
Vzn_c3 g1_c3n x1_c3n dc 0 ac {vinj} 180
Izp_c3 0 x1_c3p dc 0 ac {iinj}
Izn_c3 0 x1_c3n dc 0 ac {iinj} 180
Xnc3a o1_c3p o1_c3n x1_c3p x1_c3n vsum net1p2
Xnc3b o2_c3p o2_c3n x2_c3p x2_c3n b2_c3p b2_c3n vsum net2p2
Xkc3p o1_c3p b2_c3p cap_cmim w=10.045e-6 l=10.045e-6 m=7
Xkc3n o1_c3n b2_c3n cap_cmim w=10.045e-6 l=10.045e-6 m=7
Cec3p o1_c3p 0 5p
Cec3n o1_c3n 0 5p

* c4: coupled phase 2 - 5 pF on INT1 - broken at OTA2
Xc4a vdd 0 x1_c4n x1_c4p o1_c4p o1_c4n cmfb_c4a vbp vbn muntjac_ota
Xcmc4a vdd 0 o1_c4p o1_c4n cmfb_c4a vcm vbn r1 r1b r2 r2b muntjac_cmfb
Xdcc4a o1_c4p o1_c4n cmfb_c4a vbn vcm cmdc
Xc4b vdd 0 g2_c4n g2_c4p o2_c4p o2_c4n cmfb_c4b vbp vbn muntjac_ota
Xcmc4b vdd 0 o2_c4p o2_c4n cmfb_c4b vcm vbn r2 r2b r1 r1b muntjac_cmfb
Xdcc4b o2_c4p o2_c4n cmfb_c4b vbn vcm cmdc
Vzp_c4 g2_c4p x2_c4p dc 0 ac {vinj}
Vzn_c4 g2_c4n x2_c4n dc 0 ac {vinj} 180
Izp_c4 0 x2_c4p dc 0 ac {iinj}
Izn_c4 0 x2_c4n dc 0 ac {iinj} 180
Xnc4a o1_c4p o1_c4n x1_c4p x1_c4n vsum net1p2
Xnc4b o2_c4p o2_c4n x2_c4p x2_c4n b2_c4p b2_c4n vsum net2p2
Xkc4p o1_c4p b2_c4p cap_cmim w=10.045e-6 l=10.045e-6 m=7
Xkc4n o1_c4n b2_c4n cap_cmim w=10.045e-6 l=10.045e-6 m=7
Cec4p o1_c4p 0 5p
Cec4n o1_c4n 0 5p

* c5: coupled phase 1 (INT2 reads into node B of INT1) - 1 pF on INT1 - broken at OTA1
Xc5a vdd 0 g1_c5n g1_c5p o1_c5p o1_c5n cmfb_c5a vbp vbn muntjac_ota
Xcmc5a vdd 0 o1_c5p o1_c5n cmfb_c5a vcm vbn q1 q1b q2 q2b muntjac_cmfb
Xdcc5a o1_c5p o1_c5n cmfb_c5a vbn vcm cmdc
Xc5b vdd 0 x2_c5n x2_c5p o2_c5p o2_c5n cmfb_c5b vbp vbn muntjac_ota
Xcmc5b vdd 0 o2_c5p o2_c5n cmfb_c5b vcm vbn q2 q2b q1 q1b muntjac_cmfb
Xdcc5b o2_c5p o2_c5n cmfb_c5b vbn vcm cmdc
Vzp_c5 g1_c5p x1_c5p dc 0 ac {vinj}
Vzn_c5 g1_c5n x1_c5n dc 0 ac {vinj} 180
Izp_c5 0 x1_c5p dc 0 ac {iinj}
Izn_c5 0 x1_c5n dc 0 ac {iinj} 180
Xnc5a o1_c5p o1_c5n x1_c5p x1_c5n b1_c5p b1_c5n vsum net1p1
Xnc5b o2_c5p o2_c5n x2_c5p x2_c5n vsum net2p1
Xkc5p o2_c5p b1_c5p cap_cmim w=10.045e-6 l=10.045e-6 m=7
Xkc5n o2_c5n b1_c5n cap_cmim w=10.045e-6 l=10.045e-6 m=7
Cec5p o1_c5p 0 1p
Cec5n o1_c5n 0 1p

* c6: coupled phase 1 - 1 pF on INT1 - broken at OTA2
Xc6a vdd 0 x1_c6n x1_c6p o1_c6p o1_c6n cmfb_c6a vbp vbn muntjac_ota
Xcmc6a vdd 0 o1_c6p o1_c6n cmfb_c6a vcm vbn q1 q1b q2 q2b muntjac_cmfb
Xdcc6a o1_c6p o1_c6n cmfb_c6a vbn vcm cmdc
Xc6b vdd 0 g2_c6n g2_c6p o2_c6p o2_c6n cmfb_c6b vbp vbn muntjac_ota
Xcmc6b vdd 0 o2_c6p o2_c6n cmfb_c6b vcm vbn q2 q2b q1 q1b muntjac_cmfb
Xdcc6b o2_c6p o2_c6n cmfb_c6b vbn vcm cmdc
Vzp_c6 g2_c6p x2_c6p dc 0 ac {vinj}
Vzn_c6 g2_c6n x2_c6n dc 0 ac {vinj} 180
Izp_c6 0 x2_c6p dc 0 ac {iinj}
Izn_c6 0 x2_c6n dc 0 ac {iinj} 180
Xnc6a o1_c6p o1_c6n x1_c6p x1_c6n b1_c6p b1_c6n vsum net1p1
Xnc6b o2_c6p o2_c6n x2_c6p x2_c6n vsum net2p1
Xkc6p o2_c6p b1_c6p cap_cmim w=10.045e-6 l=10.045e-6 m=7
Xkc6n o2_c6n b1_c6n cap_cmim w=10.045e-6 l=10.045e-6 m=7
Cec6p o1_c6p 0 1p
Cec6n o1_c6n 0 1p

* c7: coupled phase 1 - 5 pF on INT1 - broken at OTA1
Xc7a vdd 0 g1_c7n g1_c7p o1_c7p o1_c7n cmfb_c7a vbp vbn muntjac_ota
Xcmc7a vdd 0 o1_c7p o1_c7n cmfb_c7a vcm vbn q1 q1b q2 q2b muntjac_cmfb
Xdcc7a o1_c7p o1_c7n cmfb_c7a vbn vcm cmdc
Xc7b vdd 0 x2_c7n x2_c7p o2_c7p o2_c7n cmfb_c7b vbp vbn muntjac_ota
Xcmc7b vdd 0 o2_c7p o2_c7n cmfb_c7b vcm vbn q2 q2b q1 q1b muntjac_cmfb
Xdcc7b o2_c7p o2_c7n cmfb_c7b vbn vcm cmdc
Vzp_c7 g1_c7p x1_c7p dc 0 ac {vinj}
Vzn_c7 g1_c7n x1_c7n dc 0 ac {vinj} 180
Izp_c7 0 x1_c7p dc 0 ac {iinj}
Izn_c7 0 x1_c7n dc 0 ac {iinj} 180
Xnc7a o1_c7p o1_c7n x1_c7p x1_c7n b1_c7p b1_c7n vsum net1p1
Xnc7b o2_c7p o2_c7n x2_c7p x2_c7n vsum net2p1
Xkc7p o2_c7p b1_c7p cap_cmim w=10.045e-6 l=10.045e-6 m=7
Xkc7n o2_c7n b1_c7n cap_cmim w=10.045e-6 l=10.045e-6 m=7
Cec7p o1_c7p 0 5p
Cec7n o1_c7n 0 5p

* c8: coupled phase 1 - 5 pF on INT1 - broken at OTA2
Xc8a vdd 0 x1_c8n x1_c8p o1_c8p o1_c8n cmfb_c8a vbp vbn muntjac_ota
Xcmc8a vdd 0 o1_c8p o1_c8n cmfb_c8a vcm vbn q1 q1b q2 q2b muntjac_cmfb
Xdcc8a o1_c8p o1_c8n cmfb_c8a vbn vcm cmdc
Xc8b vdd 0 g2_c8n g2_c8p o2_c8p o2_c8n cmfb_c8b vbp vbn muntjac_ota
Xcmc8b vdd 0 o2_c8p o2_c8n cmfb_c8b vcm vbn q2 q2b q1 q1b muntjac_cmfb
Xdcc8b o2_c8p o2_c8n cmfb_c8b vbn vcm cmdc
Vzp_c8 g2_c8p x2_c8p dc 0 ac {vinj}
Vzn_c8 g2_c8n x2_c8n dc 0 ac {vinj} 180
Izp_c8 0 x2_c8p dc 0 ac {iinj}
Izn_c8 0 x2_c8n dc 0 ac {iinj} 180
Xnc8a o1_c8p o1_c8n x1_c8p x1_c8n b1_c8p b1_c8n vsum net1p1
Xnc8b o2_c8p o2_c8n x2_c8p x2_c8n vsum net2p1
Xkc8p o2_c8p b1_c8p cap_cmim w=10.045e-6 l=10.045e-6 m=7
Xkc8n o2_c8n b1_c8n cap_cmim w=10.045e-6 l=10.045e-6 m=7
Cec8p o1_c8p 0 5p
Cec8n o1_c8n 0 5p
* ---- open-loop gain and power: one OTA, inputs at vsum with a differential signal through 1 kOhm,
* 2 pF + Cm + CMFB load per side, common mode held; own supply branch for its current.
Vida vddx_a vdd 0
Xa vddx_a 0 ia_p ia_n oa_p oa_n cmfb_a vbp vbn muntjac_ota
Xha oa_p oa_n cmfb_a vbn cmhold
Vap sa_p vsum dc 0 ac {vinj/2}
Van sa_n vsum dc 0 ac {vinj/2} 180
Rap sa_p ia_p 1k
Ran sa_n ia_n 1k
Cla_p oa_p 0 2.6p
Cla_n oa_n 0 2.6p
* ---- input capacitance: one more OTA as Xa (2.6 pF per side, common mode held), its inputs
* straight on sources about vsum, +1/2 and -1/2 V in run 1
Vcp ic_p vsum dc 0 ac {vinj/2}
Vcn ic_n vsum dc 0 ac {vinj/2} 180
Xc vdd 0 ic_p ic_n oc_p oc_n cmfb_c vbp vbn muntjac_ota
Xhc oc_p oc_n cmfb_c vbn cmhold
Clc_p oc_p 0 2.6p
Clc_n oc_n 0 2.6p
* ---- transconductance: outputs held at vcm (short circuit); vcmfb from the held OTA Xa, so that
* its currents balance as Xa's do; the same input signal
Xg vdd 0 ia_p ia_n og_p og_n cmfb_a vbp vbn muntjac_ota
Vgp og_p 0 {vcm}
Vgn og_n 0 {vcm}

* ---- analysis and figures: run 1 injects voltage, run 2 current; the figures need both. A case
* whose loop gain never falls through 1 prints no pm_deg (ngspice reports the failed measure).
.control
op
let ota_idd_ma = -i(vida) * 1e3
let ota_power_mw = -i(vida) * v(vdd) * 1e3
let vsum_v = v(vsum)
print ota_idd_ma ota_power_mw vsum_v
ac dec 40 1e3 1e10
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 1e3 1e10
* a_db and gm_ms from run 1 (the differential input is 1 V there)
let ga = mag(ac1.v(oa_p) - ac1.v(oa_n))
let gmx = mag(ac1.i(vgp) - ac1.i(vgn))
meas ac a_lin find ga at=1e3
meas ac gm_s find gmx at=1e3
let a_db = 20 * log10(a_lin)
let gm_ms = gm_s * 1e3
* input capacitance of one input of Xc at 1 MHz and at 100 MHz (near the loops' crossovers), run 1
let cinx = abs(imag(ac1.i(vcp))) / (2 * pi * frequency * 0.5)
meas ac cin_f find cinx at=1e6
meas ac cin_hf find cinx at=1e8
let cin_ff = cin_f * 1e15
let cin_100mhz_ff = cin_hf * 1e15
print a_db gm_ms cin_ff cin_100mhz_ff
* s1: INT1 phase 1 (integrate) - 1 pF external
let tv = -(ac1.v(x_s1p) - ac1.v(x_s1n)) / (ac1.v(g_s1p) - ac1.v(g_s1n))
let iota = i(vzn_s1) - i(vzp_s1)
let ti = (2 - iota) / iota
let t_s1 = (tv * ti - 1) / (tv + ti + 2)
let tdb_s1 = db(t_s1)
let tph_s1 = 180 / pi * cph(t_s1)
meas ac ugf_s1 when tdb_s1=0 fall=1
meas ac ph_s1 find tph_s1 when tdb_s1=0 fall=1
echo case s1: INT1 phase 1 (integrate) - 1 pF external
unlet pm_deg ugf_mhz
let pm_deg = 180 + ph_s1
let ugf_mhz = ugf_s1 / 1e6
print pm_deg ugf_mhz
* s2: INT1 phase 1 (integrate) - 5 pF external
let tv = -(ac1.v(x_s2p) - ac1.v(x_s2n)) / (ac1.v(g_s2p) - ac1.v(g_s2n))
let iota = i(vzn_s2) - i(vzp_s2)
let ti = (2 - iota) / iota
let t_s2 = (tv * ti - 1) / (tv + ti + 2)
let tdb_s2 = db(t_s2)
let tph_s2 = 180 / pi * cph(t_s2)
meas ac ugf_s2 when tdb_s2=0 fall=1
meas ac ph_s2 find tph_s2 when tdb_s2=0 fall=1
echo case s2: INT1 phase 1 (integrate) - 5 pF external
unlet pm_deg ugf_mhz
let pm_deg = 180 + ph_s2
let ugf_mhz = ugf_s2 / 1e6
print pm_deg ugf_mhz
* s3: INT1 phase 2 (read) - 1 pF external
let tv = -(ac1.v(x_s3p) - ac1.v(x_s3n)) / (ac1.v(g_s3p) - ac1.v(g_s3n))
let iota = i(vzn_s3) - i(vzp_s3)
let ti = (2 - iota) / iota
let t_s3 = (tv * ti - 1) / (tv + ti + 2)
let tdb_s3 = db(t_s3)
let tph_s3 = 180 / pi * cph(t_s3)
meas ac ugf_s3 when tdb_s3=0 fall=1
meas ac ph_s3 find tph_s3 when tdb_s3=0 fall=1
echo case s3: INT1 phase 2 (read) - 1 pF external
unlet pm_deg ugf_mhz
let pm_deg = 180 + ph_s3
let ugf_mhz = ugf_s3 / 1e6
print pm_deg ugf_mhz
* s4: INT1 phase 2 (read) - 5 pF external
let tv = -(ac1.v(x_s4p) - ac1.v(x_s4n)) / (ac1.v(g_s4p) - ac1.v(g_s4n))
let iota = i(vzn_s4) - i(vzp_s4)
let ti = (2 - iota) / iota
let t_s4 = (tv * ti - 1) / (tv + ti + 2)
let tdb_s4 = db(t_s4)
let tph_s4 = 180 / pi * cph(t_s4)
meas ac ugf_s4 when tdb_s4=0 fall=1
meas ac ph_s4 find tph_s4 when tdb_s4=0 fall=1
echo case s4: INT1 phase 2 (read) - 5 pF external
unlet pm_deg ugf_mhz
let pm_deg = 180 + ph_s4
let ugf_mhz = ugf_s4 / 1e6
print pm_deg ugf_mhz
* s5: INT2 phase 2 (integrate) - 1 pF external
let tv = -(ac1.v(x_s5p) - ac1.v(x_s5n)) / (ac1.v(g_s5p) - ac1.v(g_s5n))
let iota = i(vzn_s5) - i(vzp_s5)
let ti = (2 - iota) / iota
let t_s5 = (tv * ti - 1) / (tv + ti + 2)
let tdb_s5 = db(t_s5)
let tph_s5 = 180 / pi * cph(t_s5)
meas ac ugf_s5 when tdb_s5=0 fall=1
meas ac ph_s5 find tph_s5 when tdb_s5=0 fall=1
echo case s5: INT2 phase 2 (integrate) - 1 pF external
unlet pm_deg ugf_mhz
let pm_deg = 180 + ph_s5
let ugf_mhz = ugf_s5 / 1e6
print pm_deg ugf_mhz
* s6: INT2 phase 2 (integrate) - 5 pF external
let tv = -(ac1.v(x_s6p) - ac1.v(x_s6n)) / (ac1.v(g_s6p) - ac1.v(g_s6n))
let iota = i(vzn_s6) - i(vzp_s6)
let ti = (2 - iota) / iota
let t_s6 = (tv * ti - 1) / (tv + ti + 2)
let tdb_s6 = db(t_s6)
let tph_s6 = 180 / pi * cph(t_s6)
meas ac ugf_s6 when tdb_s6=0 fall=1
meas ac ph_s6 find tph_s6 when tdb_s6=0 fall=1
echo case s6: INT2 phase 2 (integrate) - 5 pF external
unlet pm_deg ugf_mhz
let pm_deg = 180 + ph_s6
let ugf_mhz = ugf_s6 / 1e6
print pm_deg ugf_mhz
* s7: INT2 phase 1 (read) - 1 pF external
let tv = -(ac1.v(x_s7p) - ac1.v(x_s7n)) / (ac1.v(g_s7p) - ac1.v(g_s7n))
let iota = i(vzn_s7) - i(vzp_s7)
let ti = (2 - iota) / iota
let t_s7 = (tv * ti - 1) / (tv + ti + 2)
let tdb_s7 = db(t_s7)
let tph_s7 = 180 / pi * cph(t_s7)
meas ac ugf_s7 when tdb_s7=0 fall=1
meas ac ph_s7 find tph_s7 when tdb_s7=0 fall=1
echo case s7: INT2 phase 1 (read) - 1 pF external
unlet pm_deg ugf_mhz
let pm_deg = 180 + ph_s7
let ugf_mhz = ugf_s7 / 1e6
print pm_deg ugf_mhz
* s8: INT2 phase 1 (read) - 5 pF external
let tv = -(ac1.v(x_s8p) - ac1.v(x_s8n)) / (ac1.v(g_s8p) - ac1.v(g_s8n))
let iota = i(vzn_s8) - i(vzp_s8)
let ti = (2 - iota) / iota
let t_s8 = (tv * ti - 1) / (tv + ti + 2)
let tdb_s8 = db(t_s8)
let tph_s8 = 180 / pi * cph(t_s8)
meas ac ugf_s8 when tdb_s8=0 fall=1
meas ac ph_s8 find tph_s8 when tdb_s8=0 fall=1
echo case s8: INT2 phase 1 (read) - 5 pF external
unlet pm_deg ugf_mhz
let pm_deg = 180 + ph_s8
let ugf_mhz = ugf_s8 / 1e6
print pm_deg ugf_mhz
* c1: coupled phase 2 (INT1 reads into node B2 of INT2) - 1 pF on INT1 - broken at OTA1
let tv = -(ac1.v(x1_c1p) - ac1.v(x1_c1n)) / (ac1.v(g1_c1p) - ac1.v(g1_c1n))
let iota = i(vzn_c1) - i(vzp_c1)
let ti = (2 - iota) / iota
let t_c1 = (tv * ti - 1) / (tv + ti + 2)
let tdb_c1 = db(t_c1)
let tph_c1 = 180 / pi * cph(t_c1)
meas ac ugf_c1 when tdb_c1=0 fall=1
meas ac ph_c1 find tph_c1 when tdb_c1=0 fall=1
echo case c1: coupled phase 2 (INT1 reads into node B2 of INT2) - 1 pF on INT1 - broken at OTA1
unlet pm_deg ugf_mhz
let pm_deg = 180 + ph_c1
let ugf_mhz = ugf_c1 / 1e6
print pm_deg ugf_mhz
* c2: coupled phase 2 - 1 pF on INT1 - broken at OTA2
let tv = -(ac1.v(x2_c2p) - ac1.v(x2_c2n)) / (ac1.v(g2_c2p) - ac1.v(g2_c2n))
let iota = i(vzn_c2) - i(vzp_c2)
let ti = (2 - iota) / iota
let t_c2 = (tv * ti - 1) / (tv + ti + 2)
let tdb_c2 = db(t_c2)
let tph_c2 = 180 / pi * cph(t_c2)
meas ac ugf_c2 when tdb_c2=0 fall=1
meas ac ph_c2 find tph_c2 when tdb_c2=0 fall=1
echo case c2: coupled phase 2 - 1 pF on INT1 - broken at OTA2
unlet pm_deg ugf_mhz
let pm_deg = 180 + ph_c2
let ugf_mhz = ugf_c2 / 1e6
print pm_deg ugf_mhz
* c3: coupled phase 2 - 5 pF on INT1 - broken at OTA1
let tv = -(ac1.v(x1_c3p) - ac1.v(x1_c3n)) / (ac1.v(g1_c3p) - ac1.v(g1_c3n))
let iota = i(vzn_c3) - i(vzp_c3)
let ti = (2 - iota) / iota
let t_c3 = (tv * ti - 1) / (tv + ti + 2)
let tdb_c3 = db(t_c3)
let tph_c3 = 180 / pi * cph(t_c3)
meas ac ugf_c3 when tdb_c3=0 fall=1
meas ac ph_c3 find tph_c3 when tdb_c3=0 fall=1
echo case c3: coupled phase 2 - 5 pF on INT1 - broken at OTA1
unlet pm_deg ugf_mhz
let pm_deg = 180 + ph_c3
let ugf_mhz = ugf_c3 / 1e6
print pm_deg ugf_mhz
* c4: coupled phase 2 - 5 pF on INT1 - broken at OTA2
let tv = -(ac1.v(x2_c4p) - ac1.v(x2_c4n)) / (ac1.v(g2_c4p) - ac1.v(g2_c4n))
let iota = i(vzn_c4) - i(vzp_c4)
let ti = (2 - iota) / iota
let t_c4 = (tv * ti - 1) / (tv + ti + 2)
let tdb_c4 = db(t_c4)
let tph_c4 = 180 / pi * cph(t_c4)
meas ac ugf_c4 when tdb_c4=0 fall=1
meas ac ph_c4 find tph_c4 when tdb_c4=0 fall=1
echo case c4: coupled phase 2 - 5 pF on INT1 - broken at OTA2
unlet pm_deg ugf_mhz
let pm_deg = 180 + ph_c4
let ugf_mhz = ugf_c4 / 1e6
print pm_deg ugf_mhz
* c5: coupled phase 1 (INT2 reads into node B of INT1) - 1 pF on INT1 - broken at OTA1
let tv = -(ac1.v(x1_c5p) - ac1.v(x1_c5n)) / (ac1.v(g1_c5p) - ac1.v(g1_c5n))
let iota = i(vzn_c5) - i(vzp_c5)
let ti = (2 - iota) / iota
let t_c5 = (tv * ti - 1) / (tv + ti + 2)
let tdb_c5 = db(t_c5)
let tph_c5 = 180 / pi * cph(t_c5)
meas ac ugf_c5 when tdb_c5=0 fall=1
meas ac ph_c5 find tph_c5 when tdb_c5=0 fall=1
echo case c5: coupled phase 1 (INT2 reads into node B of INT1) - 1 pF on INT1 - broken at OTA1
unlet pm_deg ugf_mhz
let pm_deg = 180 + ph_c5
let ugf_mhz = ugf_c5 / 1e6
print pm_deg ugf_mhz
* c6: coupled phase 1 - 1 pF on INT1 - broken at OTA2
let tv = -(ac1.v(x2_c6p) - ac1.v(x2_c6n)) / (ac1.v(g2_c6p) - ac1.v(g2_c6n))
let iota = i(vzn_c6) - i(vzp_c6)
let ti = (2 - iota) / iota
let t_c6 = (tv * ti - 1) / (tv + ti + 2)
let tdb_c6 = db(t_c6)
let tph_c6 = 180 / pi * cph(t_c6)
meas ac ugf_c6 when tdb_c6=0 fall=1
meas ac ph_c6 find tph_c6 when tdb_c6=0 fall=1
echo case c6: coupled phase 1 - 1 pF on INT1 - broken at OTA2
unlet pm_deg ugf_mhz
let pm_deg = 180 + ph_c6
let ugf_mhz = ugf_c6 / 1e6
print pm_deg ugf_mhz
* c7: coupled phase 1 - 5 pF on INT1 - broken at OTA1
let tv = -(ac1.v(x1_c7p) - ac1.v(x1_c7n)) / (ac1.v(g1_c7p) - ac1.v(g1_c7n))
let iota = i(vzn_c7) - i(vzp_c7)
let ti = (2 - iota) / iota
let t_c7 = (tv * ti - 1) / (tv + ti + 2)
let tdb_c7 = db(t_c7)
let tph_c7 = 180 / pi * cph(t_c7)
meas ac ugf_c7 when tdb_c7=0 fall=1
meas ac ph_c7 find tph_c7 when tdb_c7=0 fall=1
echo case c7: coupled phase 1 - 5 pF on INT1 - broken at OTA1
unlet pm_deg ugf_mhz
let pm_deg = 180 + ph_c7
let ugf_mhz = ugf_c7 / 1e6
print pm_deg ugf_mhz
* c8: coupled phase 1 - 5 pF on INT1 - broken at OTA2
let tv = -(ac1.v(x2_c8p) - ac1.v(x2_c8n)) / (ac1.v(g2_c8p) - ac1.v(g2_c8n))
let iota = i(vzn_c8) - i(vzp_c8)
let ti = (2 - iota) / iota
let t_c8 = (tv * ti - 1) / (tv + ti + 2)
let tdb_c8 = db(t_c8)
let tph_c8 = 180 / pi * cph(t_c8)
meas ac ugf_c8 when tdb_c8=0 fall=1
meas ac ph_c8 find tph_c8 when tdb_c8=0 fall=1
echo case c8: coupled phase 1 - 5 pF on INT1 - broken at OTA2
unlet pm_deg ugf_mhz
let pm_deg = 180 + ph_c8
let ugf_mhz = ugf_c8 / 1e6
print pm_deg ugf_mhz
.endc
.end
