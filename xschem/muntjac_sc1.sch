v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {muntjac_sc1: switch and capacitor array of INT1, the band-pass integrator (Nagaraj finite-gain-insensitive,
offset-compensated integrator, revised clocking: thesis on GaAs and narrow-band SC filters, sections 2.4.2-2.4.4).
Two halves, p and n; the OTA (outside) has xp on its inn pin and xn on its inp pin, outputs o1p, o1n.
Per half: C2 from l1 to the output (integrating), C3 from x to b1 (error storage), input branches Cin, Cd, C21
with their top plates on b1 and their bottom plates switched, anti-slew Cm from the output to Cd's switched plate.

PHASE TABLE (phase 1 = clk high, phase 2 = clk low; e = early phase, opens first):
  INT1 integrates in phase 1, where C3 (in series) cancels its OTA's error, and is read at the end of phase 2.
  p2e : l1-x (C2 straight across the OTA, so the output carries the OTA's input error Vos - Vo/A in this
        phase), b1-vsum (C3 stores that error)                                       [early: bottom plate]
  p1e : l1-b1 (C2 in series with C3 around the OTA: the stored error cancels; the input charge lands on b1)
                                                                                     [early: bottom plate]
  p2  : Cin to vin (samples the input), Cd to the opposite output (damping, sign by cross-coupling),
        C21 to vcm
  p1  : Cin to vcm and Cd to vcm (their charge moves to C2), C21 to INT2's output (same sign; INT2 is
        read in phase 1)
Why the read edge is offset-free: INT2 integrates C12's phase-2 sample of this output, so the loop's integral
action (the band-pass has no DC gain) nulls the output's DC in phase 2: 0 V/V of this OTA's offset at the read
edge, about 1 V/V at the end of phase 1 (tb_biquad_offset prints both). What the integrator buys: Q (phase
error ~1/A^2), gain and offset; not fo, which moves by about 5/A as built (python3 -m muntjac.ratios sensitivity:
-0.79 % at 56 dB, Cp 0.62 pF; reading in the cancelled phases would give -0.63 %, for an output valid at the
falling edge and a larger Q error, 1.0042 against 1.0026): the ratios are predistorted for A at typical, and
5 |1/A - 1/A_typ| is about 0.25 % of fo over the corners (A 54.1 to 57.5 dB, tb_ota_loop, schematic).
Cm joins two nodes driven in both phases (the output, and Cd's bottom plate: the other output in
phase 2, vcm in phase 1), so it never trades charge with b1 or x and leaves the transfer unchanged; in
the gaps between phases it is the only feedback path (o1 - Cm - Cd - b1 - C3 - x) that holds the OTA.
Capacitors: cap_cmim arrays, sizes from the design ratios (python3 -m muntjac.ratios 600 0.62e-12), predistorted
for an OTA gain of 600 V/V with 0.62 pF at its input: the effective gain that puts the charge model's fo where the
transistor biquad's was (tb_biquad_response, typical): C2 = C3 = 13 x 151.6 fF, Cin = 6 x 143.4 fF, Cd = 6 x 150.6 fF, C21 = 7 x 149.0 fF, Cm = 2 x 151.6 fF.
C21 and INT2's C12 use a unit 1 % smaller in area than the ratio design's (9.915 against 9.963 um): the drawn
integrators' wiring beside C2, C12 and C21 raised the error model's fo to 2.019 MHz at typical.
Top plate (PLUS) on the summing side, bottom plate on the driven side.} -1200 -1100 0 0 0.25 0.25 {}
C {devices/iopin.sym} -1100 -400 2 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1100 -360 2 0 {name=p2 lab=vss}
C {devices/ipin.sym} -1100 -320 0 0 {name=p3 lab=vcm}
C {devices/ipin.sym} -1100 -280 0 0 {name=p4 lab=vsum}
C {devices/ipin.sym} -1100 -240 0 0 {name=p5 lab=vinp}
C {devices/ipin.sym} -1100 -200 0 0 {name=p6 lab=vinn}
C {devices/iopin.sym} -1100 -160 2 0 {name=p7 lab=o1p}
C {devices/iopin.sym} -1100 -120 2 0 {name=p8 lab=o1n}
C {devices/ipin.sym} -1100 -80 0 0 {name=p9 lab=o2p}
C {devices/ipin.sym} -1100 -40 0 0 {name=p10 lab=o2n}
C {devices/iopin.sym} -1100 0 2 0 {name=p11 lab=xp}
C {devices/iopin.sym} -1100 40 2 0 {name=p12 lab=xn}
C {devices/ipin.sym} -1100 80 0 0 {name=p13 lab=p1}
C {devices/ipin.sym} -1100 120 0 0 {name=p14 lab=p1b}
C {devices/ipin.sym} -1100 160 0 0 {name=p15 lab=p2}
C {devices/ipin.sym} -1100 200 0 0 {name=p16 lab=p2b}
C {devices/ipin.sym} -1100 240 0 0 {name=p17 lab=p1e}
C {devices/ipin.sym} -1100 280 0 0 {name=p18 lab=p2e}
T {--- half p ---} -800 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} -800 -400 0 0 {name=C2p[12:0] model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -800 -430 0 0 {name=l1 lab=l1p}
C {devices/lab_pin.sym} -800 -370 0 0 {name=l2 lab=o1p}
C {sg13g2_pr/cap_cmim.sym} -700 -400 0 0 {name=C3p[12:0] model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 -430 0 0 {name=l3 lab=xp}
C {devices/lab_pin.sym} -700 -370 0 0 {name=l4 lab=b1p}
C {sg13g2_pr/cap_cmim.sym} -600 -400 0 0 {name=Cinp[5:0] model=cap_cmim w=9.724e-6 l=9.724e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 -430 0 0 {name=l5 lab=b1p}
C {devices/lab_pin.sym} -600 -370 0 0 {name=l6 lab=cinlp}
C {sg13g2_pr/cap_cmim.sym} -500 -400 0 0 {name=Cdp[5:0] model=cap_cmim w=9.967e-6 l=9.967e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -500 -430 0 0 {name=l7 lab=b1p}
C {devices/lab_pin.sym} -500 -370 0 0 {name=l8 lab=cdlp}
C {sg13g2_pr/cap_cmim.sym} -400 -400 0 0 {name=C21p[6:0] model=cap_cmim w=9.915e-6 l=9.915e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -430 0 0 {name=l9 lab=b1p}
C {devices/lab_pin.sym} -400 -370 0 0 {name=l10 lab=c21lp}
C {sg13g2_pr/cap_cmim.sym} -300 -400 0 0 {name=Cmp[1:0] model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -430 0 0 {name=l11 lab=o1p}
C {devices/lab_pin.sym} -300 -370 0 0 {name=l12 lab=cdlp}
T {summing-side NMOS switches at vsum ~0.35 V: W 20 um L 0.2 um (Ron sweep, tb_tg_ron)} -800 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -780 -200 0 0 {name=Mlxp l=0.2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -760 -230 0 0 {name=l13 lab=l1p}
C {devices/lab_pin.sym} -800 -200 0 0 {name=l14 lab=p2e}
C {devices/lab_pin.sym} -760 -170 0 0 {name=l15 lab=xp}
C {devices/lab_pin.sym} -760 -200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -680 -200 0 0 {name=Mbvp l=0.2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -660 -230 0 0 {name=l17 lab=b1p}
C {devices/lab_pin.sym} -700 -200 0 0 {name=l18 lab=p2e}
C {devices/lab_pin.sym} -660 -170 0 0 {name=l19 lab=vsum}
C {devices/lab_pin.sym} -660 -200 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -200 0 0 {name=Mlbp l=0.2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -560 -230 0 0 {name=l21 lab=l1p}
C {devices/lab_pin.sym} -600 -200 0 0 {name=l22 lab=p1e}
C {devices/lab_pin.sym} -560 -170 0 0 {name=l23 lab=b1p}
C {devices/lab_pin.sym} -560 -200 0 0 {name=l24 lab=vss}
T {bottom-plate switches muntjac_sw (8 TG units as one fingered gate) (Ron sweep at 0.5-0.7 V, slow corners)} -800 -100 0 0 0.2 0.2 {}
C {muntjac_sw.sym} -760 0 0 0 {name=xcinvp}
C {devices/lab_pin.sym} -800 0 0 0 {name=l25 lab=vinp}
C {devices/lab_pin.sym} -720 0 2 0 {name=l26 lab=cinlp}
C {devices/lab_pin.sym} -760 30 0 0 {name=l27 lab=p2}
C {devices/lab_pin.sym} -760 -30 0 0 {name=l28 lab=p2b}
C {devices/lab_pin.sym} -740 -30 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -740 30 0 0 {name=l30 lab=vss}
C {muntjac_sw.sym} -620 0 0 0 {name=xcincp}
C {devices/lab_pin.sym} -660 0 0 0 {name=l31 lab=vcm}
C {devices/lab_pin.sym} -580 0 2 0 {name=l32 lab=cinlp}
C {devices/lab_pin.sym} -620 30 0 0 {name=l33 lab=p1}
C {devices/lab_pin.sym} -620 -30 0 0 {name=l34 lab=p1b}
C {devices/lab_pin.sym} -600 -30 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} -600 30 0 0 {name=l36 lab=vss}
C {muntjac_sw.sym} -480 0 0 0 {name=xcdop}
C {devices/lab_pin.sym} -520 0 0 0 {name=l37 lab=o1n}
C {devices/lab_pin.sym} -440 0 2 0 {name=l38 lab=cdlp}
C {devices/lab_pin.sym} -480 30 0 0 {name=l39 lab=p2}
C {devices/lab_pin.sym} -480 -30 0 0 {name=l40 lab=p2b}
C {devices/lab_pin.sym} -460 -30 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -460 30 0 0 {name=l42 lab=vss}
C {muntjac_sw.sym} -340 0 0 0 {name=xcdcp}
C {devices/lab_pin.sym} -380 0 0 0 {name=l43 lab=vcm}
C {devices/lab_pin.sym} -300 0 2 0 {name=l44 lab=cdlp}
C {devices/lab_pin.sym} -340 30 0 0 {name=l45 lab=p1}
C {devices/lab_pin.sym} -340 -30 0 0 {name=l46 lab=p1b}
C {devices/lab_pin.sym} -320 -30 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} -320 30 0 0 {name=l48 lab=vss}
C {muntjac_sw.sym} -200 0 0 0 {name=xc21op}
C {devices/lab_pin.sym} -240 0 0 0 {name=l49 lab=o2p}
C {devices/lab_pin.sym} -160 0 2 0 {name=l50 lab=c21lp}
C {devices/lab_pin.sym} -200 30 0 0 {name=l51 lab=p1}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l52 lab=p1b}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} -180 30 0 0 {name=l54 lab=vss}
C {muntjac_sw.sym} -60 0 0 0 {name=xc21cp}
C {devices/lab_pin.sym} -100 0 0 0 {name=l55 lab=vcm}
C {devices/lab_pin.sym} -20 0 2 0 {name=l56 lab=c21lp}
C {devices/lab_pin.sym} -60 30 0 0 {name=l57 lab=p2}
C {devices/lab_pin.sym} -60 -30 0 0 {name=l58 lab=p2b}
C {devices/lab_pin.sym} -40 -30 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} -40 30 0 0 {name=l60 lab=vss}
T {estimated wire loads, from the drawn INT1's extraction (layout/muntjac_int1.tcl): to ground b1 72 fF, l1 59 fF, x 54 fF, bottom plates of Cin, Cd, C21 105, 123, 105 fF; b1-l1 21 fF, x-l1 4 fF, x-b1 16 fF, o1-l1 38 fF (beside C2), each bottom plate to b1 21 to 29 fF (beside its capacitor)} -800 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -800 200 0 0 {name=Cwbp model=cparasitic C=72f spiceprefix=X}
C {devices/lab_pin.sym} -800 170 0 0 {name=l61 lab=b1p}
C {devices/lab_pin.sym} -800 230 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -700 200 0 0 {name=Cwlp model=cparasitic C=59f spiceprefix=X}
C {devices/lab_pin.sym} -700 170 0 0 {name=l63 lab=l1p}
C {devices/lab_pin.sym} -700 230 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -600 200 0 0 {name=Cwxp model=cparasitic C=54f spiceprefix=X}
C {devices/lab_pin.sym} -600 170 0 0 {name=l65 lab=xp}
C {devices/lab_pin.sym} -600 230 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -500 200 0 0 {name=Cwinp model=cparasitic C=105f spiceprefix=X}
C {devices/lab_pin.sym} -500 170 0 0 {name=l67 lab=cinlp}
C {devices/lab_pin.sym} -500 230 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -400 200 0 0 {name=Cwdp model=cparasitic C=123f spiceprefix=X}
C {devices/lab_pin.sym} -400 170 0 0 {name=l69 lab=cdlp}
C {devices/lab_pin.sym} -400 230 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -300 200 0 0 {name=Cw21p model=cparasitic C=105f spiceprefix=X}
C {devices/lab_pin.sym} -300 170 0 0 {name=l71 lab=c21lp}
C {devices/lab_pin.sym} -300 230 0 0 {name=l72 lab=vss}
T {--- half n ---} 200 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 200 -400 0 0 {name=C2n[12:0] model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l101 lab=l1n}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l102 lab=o1n}
C {sg13g2_pr/cap_cmim.sym} 300 -400 0 0 {name=C3n[12:0] model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -430 0 0 {name=l103 lab=xn}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l104 lab=b1n}
C {sg13g2_pr/cap_cmim.sym} 400 -400 0 0 {name=Cinn[5:0] model=cap_cmim w=9.724e-6 l=9.724e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -430 0 0 {name=l105 lab=b1n}
C {devices/lab_pin.sym} 400 -370 0 0 {name=l106 lab=cinln}
C {sg13g2_pr/cap_cmim.sym} 500 -400 0 0 {name=Cdn[5:0] model=cap_cmim w=9.967e-6 l=9.967e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -430 0 0 {name=l107 lab=b1n}
C {devices/lab_pin.sym} 500 -370 0 0 {name=l108 lab=cdln}
C {sg13g2_pr/cap_cmim.sym} 600 -400 0 0 {name=C21n[6:0] model=cap_cmim w=9.915e-6 l=9.915e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -430 0 0 {name=l109 lab=b1n}
C {devices/lab_pin.sym} 600 -370 0 0 {name=l110 lab=c21ln}
C {sg13g2_pr/cap_cmim.sym} 700 -400 0 0 {name=Cmn[1:0] model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -430 0 0 {name=l111 lab=o1n}
C {devices/lab_pin.sym} 700 -370 0 0 {name=l112 lab=cdln}
T {summing-side NMOS switches at vsum ~0.35 V: W 20 um L 0.2 um (Ron sweep, tb_tg_ron)} 200 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -200 0 0 {name=Mlxn l=0.2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 240 -230 0 0 {name=l113 lab=l1n}
C {devices/lab_pin.sym} 200 -200 0 0 {name=l114 lab=p2e}
C {devices/lab_pin.sym} 240 -170 0 0 {name=l115 lab=xn}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -200 0 0 {name=Mbvn l=0.2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -230 0 0 {name=l117 lab=b1n}
C {devices/lab_pin.sym} 300 -200 0 0 {name=l118 lab=p2e}
C {devices/lab_pin.sym} 340 -170 0 0 {name=l119 lab=vsum}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -200 0 0 {name=Mlbn l=0.2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -230 0 0 {name=l121 lab=l1n}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l122 lab=p1e}
C {devices/lab_pin.sym} 440 -170 0 0 {name=l123 lab=b1n}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l124 lab=vss}
T {bottom-plate switches muntjac_sw (8 TG units as one fingered gate) (Ron sweep at 0.5-0.7 V, slow corners)} 200 -100 0 0 0.2 0.2 {}
C {muntjac_sw.sym} 240 0 0 0 {name=xcinvn}
C {devices/lab_pin.sym} 200 0 0 0 {name=l125 lab=vinn}
C {devices/lab_pin.sym} 280 0 2 0 {name=l126 lab=cinln}
C {devices/lab_pin.sym} 240 30 0 0 {name=l127 lab=p2}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l128 lab=p2b}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 260 30 0 0 {name=l130 lab=vss}
C {muntjac_sw.sym} 380 0 0 0 {name=xcincn}
C {devices/lab_pin.sym} 340 0 0 0 {name=l131 lab=vcm}
C {devices/lab_pin.sym} 420 0 2 0 {name=l132 lab=cinln}
C {devices/lab_pin.sym} 380 30 0 0 {name=l133 lab=p1}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l134 lab=p1b}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 400 30 0 0 {name=l136 lab=vss}
C {muntjac_sw.sym} 520 0 0 0 {name=xcdon}
C {devices/lab_pin.sym} 480 0 0 0 {name=l137 lab=o1p}
C {devices/lab_pin.sym} 560 0 2 0 {name=l138 lab=cdln}
C {devices/lab_pin.sym} 520 30 0 0 {name=l139 lab=p2}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l140 lab=p2b}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 540 30 0 0 {name=l142 lab=vss}
C {muntjac_sw.sym} 660 0 0 0 {name=xcdcn}
C {devices/lab_pin.sym} 620 0 0 0 {name=l143 lab=vcm}
C {devices/lab_pin.sym} 700 0 2 0 {name=l144 lab=cdln}
C {devices/lab_pin.sym} 660 30 0 0 {name=l145 lab=p1}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l146 lab=p1b}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 680 30 0 0 {name=l148 lab=vss}
C {muntjac_sw.sym} 800 0 0 0 {name=xc21on}
C {devices/lab_pin.sym} 760 0 0 0 {name=l149 lab=o2n}
C {devices/lab_pin.sym} 840 0 2 0 {name=l150 lab=c21ln}
C {devices/lab_pin.sym} 800 30 0 0 {name=l151 lab=p1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l152 lab=p1b}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 0 {name=l154 lab=vss}
C {muntjac_sw.sym} 940 0 0 0 {name=xc21cn}
C {devices/lab_pin.sym} 900 0 0 0 {name=l155 lab=vcm}
C {devices/lab_pin.sym} 980 0 2 0 {name=l156 lab=c21ln}
C {devices/lab_pin.sym} 940 30 0 0 {name=l157 lab=p2}
C {devices/lab_pin.sym} 940 -30 0 0 {name=l158 lab=p2b}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 960 30 0 0 {name=l160 lab=vss}
T {estimated wire loads, from the drawn INT1's extraction (layout/muntjac_int1.tcl): to ground b1 72 fF, l1 59 fF, x 54 fF, bottom plates of Cin, Cd, C21 105, 123, 105 fF; b1-l1 21 fF, x-l1 4 fF, x-b1 16 fF, o1-l1 38 fF (beside C2), each bottom plate to b1 21 to 29 fF (beside its capacitor)} 200 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 200 0 0 {name=Cwbn model=cparasitic C=72f spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 0 {name=l161 lab=b1n}
C {devices/lab_pin.sym} 200 230 0 0 {name=l162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 200 0 0 {name=Cwln model=cparasitic C=59f spiceprefix=X}
C {devices/lab_pin.sym} 300 170 0 0 {name=l163 lab=l1n}
C {devices/lab_pin.sym} 300 230 0 0 {name=l164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 200 0 0 {name=Cwxn model=cparasitic C=54f spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 0 {name=l165 lab=xn}
C {devices/lab_pin.sym} 400 230 0 0 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 200 0 0 {name=Cwinn model=cparasitic C=105f spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 0 {name=l167 lab=cinln}
C {devices/lab_pin.sym} 500 230 0 0 {name=l168 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 200 0 0 {name=Cwdn model=cparasitic C=123f spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 0 {name=l169 lab=cdln}
C {devices/lab_pin.sym} 600 230 0 0 {name=l170 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 200 0 0 {name=Cw21n model=cparasitic C=105f spiceprefix=X}
C {devices/lab_pin.sym} 700 170 0 0 {name=l171 lab=c21ln}
C {devices/lab_pin.sym} 700 230 0 0 {name=l172 lab=vss}
T {estimated wire loads of the shared nets, from the drawn INT1's extraction: outputs 192 fF to ground, inputs 17 fF, INT2's outputs 18 fF, vcm 189 fF, vsum 14 fF, phase lines 10 to 192 fF} -800 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -800 500 0 0 {name=Cwop model=cparasitic C=192f spiceprefix=X}
C {devices/lab_pin.sym} -800 470 0 0 {name=lwCwop lab=o1p}
C {devices/lab_pin.sym} -800 530 0 0 {name=lvCwop lab=vss}
C {sg13g2_pr/cap_cpara.sym} -700 500 0 0 {name=Cwon model=cparasitic C=192f spiceprefix=X}
C {devices/lab_pin.sym} -700 470 0 0 {name=lwCwon lab=o1n}
C {devices/lab_pin.sym} -700 530 0 0 {name=lvCwon lab=vss}
C {sg13g2_pr/cap_cpara.sym} -600 500 0 0 {name=Cwip model=cparasitic C=17f spiceprefix=X}
C {devices/lab_pin.sym} -600 470 0 0 {name=lwCwip lab=vinp}
C {devices/lab_pin.sym} -600 530 0 0 {name=lvCwip lab=vss}
C {sg13g2_pr/cap_cpara.sym} -500 500 0 0 {name=Cwin2 model=cparasitic C=17f spiceprefix=X}
C {devices/lab_pin.sym} -500 470 0 0 {name=lwCwin2 lab=vinn}
C {devices/lab_pin.sym} -500 530 0 0 {name=lvCwin2 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -400 500 0 0 {name=Cwo2p model=cparasitic C=18f spiceprefix=X}
C {devices/lab_pin.sym} -400 470 0 0 {name=lwCwo2p lab=o2p}
C {devices/lab_pin.sym} -400 530 0 0 {name=lvCwo2p lab=vss}
C {sg13g2_pr/cap_cpara.sym} -300 500 0 0 {name=Cwo2n model=cparasitic C=18f spiceprefix=X}
C {devices/lab_pin.sym} -300 470 0 0 {name=lwCwo2n lab=o2n}
C {devices/lab_pin.sym} -300 530 0 0 {name=lvCwo2n lab=vss}
C {sg13g2_pr/cap_cpara.sym} -200 500 0 0 {name=Cwcm model=cparasitic C=189f spiceprefix=X}
C {devices/lab_pin.sym} -200 470 0 0 {name=lwCwcm lab=vcm}
C {devices/lab_pin.sym} -200 530 0 0 {name=lvCwcm lab=vss}
C {sg13g2_pr/cap_cpara.sym} -100 500 0 0 {name=Cwsum model=cparasitic C=14f spiceprefix=X}
C {devices/lab_pin.sym} -100 470 0 0 {name=lwCwsum lab=vsum}
C {devices/lab_pin.sym} -100 530 0 0 {name=lvCwsum lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=Cwp1 model=cparasitic C=141f spiceprefix=X}
C {devices/lab_pin.sym} 0 470 0 0 {name=lwCwp1 lab=p1}
C {devices/lab_pin.sym} 0 530 0 0 {name=lvCwp1 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 500 0 0 {name=Cwp1b model=cparasitic C=192f spiceprefix=X}
C {devices/lab_pin.sym} 100 470 0 0 {name=lwCwp1b lab=p1b}
C {devices/lab_pin.sym} 100 530 0 0 {name=lvCwp1b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 500 0 0 {name=Cwp2 model=cparasitic C=165f spiceprefix=X}
C {devices/lab_pin.sym} 200 470 0 0 {name=lwCwp2 lab=p2}
C {devices/lab_pin.sym} 200 530 0 0 {name=lvCwp2 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 500 0 0 {name=Cwp2b model=cparasitic C=188f spiceprefix=X}
C {devices/lab_pin.sym} 300 470 0 0 {name=lwCwp2b lab=p2b}
C {devices/lab_pin.sym} 300 530 0 0 {name=lvCwp2b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 500 0 0 {name=Cwp1e model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 400 470 0 0 {name=lwCwp1e lab=p1e}
C {devices/lab_pin.sym} 400 530 0 0 {name=lvCwp1e lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 500 0 0 {name=Cwp2e model=cparasitic C=21f spiceprefix=X}
C {devices/lab_pin.sym} 500 470 0 0 {name=lwCwp2e lab=p2e}
C {devices/lab_pin.sym} 500 530 0 0 {name=lvCwp2e lab=vss}
C {sg13g2_pr/cap_cpara.sym} -800 700 0 0 {name=Cwblp model=cparasitic C=21f spiceprefix=X}
C {devices/lab_pin.sym} -800 670 0 0 {name=lwCwblp lab=b1p}
C {devices/lab_pin.sym} -800 730 0 0 {name=lvCwblp lab=l1p}
C {sg13g2_pr/cap_cpara.sym} -700 700 0 0 {name=Cwxlp model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} -700 670 0 0 {name=lwCwxlp lab=xp}
C {devices/lab_pin.sym} -700 730 0 0 {name=lvCwxlp lab=l1p}
C {sg13g2_pr/cap_cpara.sym} -600 700 0 0 {name=Cwxbp model=cparasitic C=16f spiceprefix=X}
C {devices/lab_pin.sym} -600 670 0 0 {name=lwCwxbp lab=xp}
C {devices/lab_pin.sym} -600 730 0 0 {name=lvCwxbp lab=b1p}
C {sg13g2_pr/cap_cpara.sym} -500 700 0 0 {name=Cwbln model=cparasitic C=21f spiceprefix=X}
C {devices/lab_pin.sym} -500 670 0 0 {name=lwCwbln lab=b1n}
C {devices/lab_pin.sym} -500 730 0 0 {name=lvCwbln lab=l1n}
C {sg13g2_pr/cap_cpara.sym} -400 700 0 0 {name=Cwxln model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} -400 670 0 0 {name=lwCwxln lab=xn}
C {devices/lab_pin.sym} -400 730 0 0 {name=lvCwxln lab=l1n}
C {sg13g2_pr/cap_cpara.sym} -300 700 0 0 {name=Cwxbn model=cparasitic C=16f spiceprefix=X}
C {devices/lab_pin.sym} -300 670 0 0 {name=lwCwxbn lab=xn}
C {devices/lab_pin.sym} -300 730 0 0 {name=lvCwxbn lab=b1n}
C {sg13g2_pr/cap_cpara.sym} -800 900 0 0 {name=Cwolp model=cparasitic C=38f spiceprefix=X}
C {devices/lab_pin.sym} -800 870 0 0 {name=lwCwolp lab=o1p}
C {devices/lab_pin.sym} -800 930 0 0 {name=lvCwolp lab=l1p}
C {sg13g2_pr/cap_cpara.sym} -700 900 0 0 {name=Cwinbp model=cparasitic C=21f spiceprefix=X}
C {devices/lab_pin.sym} -700 870 0 0 {name=lwCwinbp lab=cinlp}
C {devices/lab_pin.sym} -700 930 0 0 {name=lvCwinbp lab=b1p}
C {sg13g2_pr/cap_cpara.sym} -600 900 0 0 {name=Cwdbp model=cparasitic C=29f spiceprefix=X}
C {devices/lab_pin.sym} -600 870 0 0 {name=lwCwdbp lab=cdlp}
C {devices/lab_pin.sym} -600 930 0 0 {name=lvCwdbp lab=b1p}
C {sg13g2_pr/cap_cpara.sym} -500 900 0 0 {name=Cw21bp model=cparasitic C=21f spiceprefix=X}
C {devices/lab_pin.sym} -500 870 0 0 {name=lwCw21bp lab=c21lp}
C {devices/lab_pin.sym} -500 930 0 0 {name=lvCw21bp lab=b1p}
C {sg13g2_pr/cap_cpara.sym} -400 900 0 0 {name=Cwoln model=cparasitic C=38f spiceprefix=X}
C {devices/lab_pin.sym} -400 870 0 0 {name=lwCwoln lab=o1n}
C {devices/lab_pin.sym} -400 930 0 0 {name=lvCwoln lab=l1n}
C {sg13g2_pr/cap_cpara.sym} -300 900 0 0 {name=Cwinbn model=cparasitic C=21f spiceprefix=X}
C {devices/lab_pin.sym} -300 870 0 0 {name=lwCwinbn lab=cinln}
C {devices/lab_pin.sym} -300 930 0 0 {name=lvCwinbn lab=b1n}
C {sg13g2_pr/cap_cpara.sym} -200 900 0 0 {name=Cwdbn model=cparasitic C=29f spiceprefix=X}
C {devices/lab_pin.sym} -200 870 0 0 {name=lwCwdbn lab=cdln}
C {devices/lab_pin.sym} -200 930 0 0 {name=lvCwdbn lab=b1n}
C {sg13g2_pr/cap_cpara.sym} -100 900 0 0 {name=Cw21bn model=cparasitic C=21f spiceprefix=X}
C {devices/lab_pin.sym} -100 870 0 0 {name=lwCw21bn lab=c21ln}
C {devices/lab_pin.sym} -100 930 0 0 {name=lvCw21bn lab=b1n}
