v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {muntjac_sc2: switch and capacitor array of INT2, the low-pass integrator of the loop (same finite-gain-insensitive,
offset-compensated integrator as INT1, on the swapped phases so that the loop has the LDI half delays and no extra one).
Two halves, p and n; the OTA (outside) has xp on its inn pin and xn on its inp pin, outputs o2p, o2n.

PHASE TABLE (phase 1 = clk high, phase 2 = clk low; e = early phase, opens first):
  INT2 integrates in phase 2, where C3 (in series) cancels its OTA's error, and is read by C21 in phase 1.
  p1e : l2-x (C2 straight across the OTA: the output carries the OTA's error in this phase), b2-vsum (C3
        stores it)                                                                   [early: bottom plate]
  p2e : l2-b2 (C2 in series with C3; C12's charge lands on b2)                      [early: bottom plate]
  p2  : C12 to INT1's opposite output (INT1 is read in phase 2; the cross-coupling sets the loop's sign)
  p1  : C12 to vcm
C12 is a zero-delay branch: it takes INT1's read-phase output and delivers it in the same phase.
Cm joins the output and C12's bottom plate (driven in both phases), so it leaves the transfer unchanged and holds
the OTA between phases.
Capacitors: C2 = C3 = 13 x 151.6 fF, C12 = 7 x 149.0 fF, Cm = 2 x 151.6 fF (muntjac/ratios.py;
C12's unit 1 % smaller in area than the design's, as INT1's C21, for the drawn wiring beside the capacitors).} -1200 -1000 0 0 0.25 0.25 {}
C {devices/iopin.sym} -1100 -400 2 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1100 -360 2 0 {name=p2 lab=vss}
C {devices/ipin.sym} -1100 -320 0 0 {name=p3 lab=vcm}
C {devices/ipin.sym} -1100 -280 0 0 {name=p4 lab=vsum}
C {devices/ipin.sym} -1100 -240 0 0 {name=p5 lab=o1p}
C {devices/ipin.sym} -1100 -200 0 0 {name=p6 lab=o1n}
C {devices/iopin.sym} -1100 -160 2 0 {name=p7 lab=o2p}
C {devices/iopin.sym} -1100 -120 2 0 {name=p8 lab=o2n}
C {devices/iopin.sym} -1100 -80 2 0 {name=p9 lab=xp}
C {devices/iopin.sym} -1100 -40 2 0 {name=p10 lab=xn}
C {devices/ipin.sym} -1100 0 0 0 {name=p11 lab=p1}
C {devices/ipin.sym} -1100 40 0 0 {name=p12 lab=p1b}
C {devices/ipin.sym} -1100 80 0 0 {name=p13 lab=p2}
C {devices/ipin.sym} -1100 120 0 0 {name=p14 lab=p2b}
C {devices/ipin.sym} -1100 160 0 0 {name=p15 lab=p1e}
C {devices/ipin.sym} -1100 200 0 0 {name=p16 lab=p2e}
T {--- half p ---} -800 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} -800 -400 0 0 {name=C2p[12:0] model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -800 -430 0 0 {name=l1 lab=l2p}
C {devices/lab_pin.sym} -800 -370 0 0 {name=l2 lab=o2p}
C {sg13g2_pr/cap_cmim.sym} -700 -400 0 0 {name=C3p[12:0] model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 -430 0 0 {name=l3 lab=xp}
C {devices/lab_pin.sym} -700 -370 0 0 {name=l4 lab=b2p}
C {sg13g2_pr/cap_cmim.sym} -600 -400 0 0 {name=C12p[6:0] model=cap_cmim w=9.915e-6 l=9.915e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 -430 0 0 {name=l5 lab=b2p}
C {devices/lab_pin.sym} -600 -370 0 0 {name=l6 lab=c12lp}
C {sg13g2_pr/cap_cmim.sym} -500 -400 0 0 {name=Cmp[1:0] model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -500 -430 0 0 {name=l7 lab=o2p}
C {devices/lab_pin.sym} -500 -370 0 0 {name=l8 lab=c12lp}
T {summing-side NMOS switches at vsum ~0.35 V: W 20 um L 0.2 um (Ron sweep, tb_tg_ron)} -800 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -780 -200 0 0 {name=Mlxp l=0.2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -760 -230 0 0 {name=l9 lab=l2p}
C {devices/lab_pin.sym} -800 -200 0 0 {name=l10 lab=p1e}
C {devices/lab_pin.sym} -760 -170 0 0 {name=l11 lab=xp}
C {devices/lab_pin.sym} -760 -200 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -680 -200 0 0 {name=Mbvp l=0.2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -660 -230 0 0 {name=l13 lab=b2p}
C {devices/lab_pin.sym} -700 -200 0 0 {name=l14 lab=p1e}
C {devices/lab_pin.sym} -660 -170 0 0 {name=l15 lab=vsum}
C {devices/lab_pin.sym} -660 -200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -200 0 0 {name=Mlbp l=0.2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -560 -230 0 0 {name=l17 lab=l2p}
C {devices/lab_pin.sym} -600 -200 0 0 {name=l18 lab=p2e}
C {devices/lab_pin.sym} -560 -170 0 0 {name=l19 lab=b2p}
C {devices/lab_pin.sym} -560 -200 0 0 {name=l20 lab=vss}
T {bottom-plate switches muntjac_sw (8 TG units as one fingered gate) (Ron sweep at 0.5-0.7 V, slow corners)} -800 -100 0 0 0.2 0.2 {}
C {muntjac_sw.sym} -760 0 0 0 {name=xc12op}
C {devices/lab_pin.sym} -800 0 0 0 {name=l21 lab=o1n}
C {devices/lab_pin.sym} -720 0 2 0 {name=l22 lab=c12lp}
C {devices/lab_pin.sym} -760 30 0 0 {name=l23 lab=p2}
C {devices/lab_pin.sym} -760 -30 0 0 {name=l24 lab=p2b}
C {devices/lab_pin.sym} -740 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -740 30 0 0 {name=l26 lab=vss}
C {muntjac_sw.sym} -620 0 0 0 {name=xc12cp}
C {devices/lab_pin.sym} -660 0 0 0 {name=l27 lab=vcm}
C {devices/lab_pin.sym} -580 0 2 0 {name=l28 lab=c12lp}
C {devices/lab_pin.sym} -620 30 0 0 {name=l29 lab=p1}
C {devices/lab_pin.sym} -620 -30 0 0 {name=l30 lab=p1b}
C {devices/lab_pin.sym} -600 -30 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} -600 30 0 0 {name=l32 lab=vss}
T {estimated wire loads, from the drawn INT2's extraction (layout/muntjac_int2.tcl): to ground b2 49 fF, l2 45 fF, x 54 fF, C12's bottom plate 81 fF; b2-l2 21 fF, x-l2 3 fF, x-b2 16 fF, o2-l2 35 fF (beside C2), C12's bottom plate to b2 34 fF (beside C12) and to o2 18 fF} -800 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -800 200 0 0 {name=Cwbp model=cparasitic C=49f spiceprefix=X}
C {devices/lab_pin.sym} -800 170 0 0 {name=l33 lab=b2p}
C {devices/lab_pin.sym} -800 230 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -700 200 0 0 {name=Cwlp model=cparasitic C=45f spiceprefix=X}
C {devices/lab_pin.sym} -700 170 0 0 {name=l35 lab=l2p}
C {devices/lab_pin.sym} -700 230 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -600 200 0 0 {name=Cwxp model=cparasitic C=54f spiceprefix=X}
C {devices/lab_pin.sym} -600 170 0 0 {name=l37 lab=xp}
C {devices/lab_pin.sym} -600 230 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -500 200 0 0 {name=Cw12p model=cparasitic C=81f spiceprefix=X}
C {devices/lab_pin.sym} -500 170 0 0 {name=l39 lab=c12lp}
C {devices/lab_pin.sym} -500 230 0 0 {name=l40 lab=vss}
T {--- half n ---} 200 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 200 -400 0 0 {name=C2n[12:0] model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l101 lab=l2n}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l102 lab=o2n}
C {sg13g2_pr/cap_cmim.sym} 300 -400 0 0 {name=C3n[12:0] model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -430 0 0 {name=l103 lab=xn}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l104 lab=b2n}
C {sg13g2_pr/cap_cmim.sym} 400 -400 0 0 {name=C12n[6:0] model=cap_cmim w=9.915e-6 l=9.915e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -430 0 0 {name=l105 lab=b2n}
C {devices/lab_pin.sym} 400 -370 0 0 {name=l106 lab=c12ln}
C {sg13g2_pr/cap_cmim.sym} 500 -400 0 0 {name=Cmn[1:0] model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -430 0 0 {name=l107 lab=o2n}
C {devices/lab_pin.sym} 500 -370 0 0 {name=l108 lab=c12ln}
T {summing-side NMOS switches at vsum ~0.35 V: W 20 um L 0.2 um (Ron sweep, tb_tg_ron)} 200 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -200 0 0 {name=Mlxn l=0.2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 240 -230 0 0 {name=l109 lab=l2n}
C {devices/lab_pin.sym} 200 -200 0 0 {name=l110 lab=p1e}
C {devices/lab_pin.sym} 240 -170 0 0 {name=l111 lab=xn}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -200 0 0 {name=Mbvn l=0.2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -230 0 0 {name=l113 lab=b2n}
C {devices/lab_pin.sym} 300 -200 0 0 {name=l114 lab=p1e}
C {devices/lab_pin.sym} 340 -170 0 0 {name=l115 lab=vsum}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -200 0 0 {name=Mlbn l=0.2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -230 0 0 {name=l117 lab=l2n}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l118 lab=p2e}
C {devices/lab_pin.sym} 440 -170 0 0 {name=l119 lab=b2n}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l120 lab=vss}
T {bottom-plate switches muntjac_sw (8 TG units as one fingered gate) (Ron sweep at 0.5-0.7 V, slow corners)} 200 -100 0 0 0.2 0.2 {}
C {muntjac_sw.sym} 240 0 0 0 {name=xc12on}
C {devices/lab_pin.sym} 200 0 0 0 {name=l121 lab=o1p}
C {devices/lab_pin.sym} 280 0 2 0 {name=l122 lab=c12ln}
C {devices/lab_pin.sym} 240 30 0 0 {name=l123 lab=p2}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l124 lab=p2b}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 260 30 0 0 {name=l126 lab=vss}
C {muntjac_sw.sym} 380 0 0 0 {name=xc12cn}
C {devices/lab_pin.sym} 340 0 0 0 {name=l127 lab=vcm}
C {devices/lab_pin.sym} 420 0 2 0 {name=l128 lab=c12ln}
C {devices/lab_pin.sym} 380 30 0 0 {name=l129 lab=p1}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l130 lab=p1b}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 400 30 0 0 {name=l132 lab=vss}
T {estimated wire loads, from the drawn INT2's extraction (layout/muntjac_int2.tcl): to ground b2 49 fF, l2 45 fF, x 54 fF, C12's bottom plate 81 fF; b2-l2 21 fF, x-l2 3 fF, x-b2 16 fF, o2-l2 35 fF (beside C2), C12's bottom plate to b2 34 fF (beside C12) and to o2 18 fF} 200 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 200 0 0 {name=Cwbn model=cparasitic C=49f spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 0 {name=l133 lab=b2n}
C {devices/lab_pin.sym} 200 230 0 0 {name=l134 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 200 0 0 {name=Cwln model=cparasitic C=45f spiceprefix=X}
C {devices/lab_pin.sym} 300 170 0 0 {name=l135 lab=l2n}
C {devices/lab_pin.sym} 300 230 0 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 200 0 0 {name=Cwxn model=cparasitic C=54f spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 0 {name=l137 lab=xn}
C {devices/lab_pin.sym} 400 230 0 0 {name=l138 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 200 0 0 {name=Cw12n model=cparasitic C=81f spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 0 {name=l139 lab=c12ln}
C {devices/lab_pin.sym} 500 230 0 0 {name=l140 lab=vss}
T {estimated wire loads of the shared nets, from the drawn INT2's extraction: outputs 122 fF to ground, INT1's outputs 17 fF, vcm 97 fF, vsum 14 fF, phase lines 12 to 114 fF} -800 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -800 500 0 0 {name=Cwop model=cparasitic C=122f spiceprefix=X}
C {devices/lab_pin.sym} -800 470 0 0 {name=lwCwop lab=o2p}
C {devices/lab_pin.sym} -800 530 0 0 {name=lvCwop lab=vss}
C {sg13g2_pr/cap_cpara.sym} -700 500 0 0 {name=Cwon model=cparasitic C=122f spiceprefix=X}
C {devices/lab_pin.sym} -700 470 0 0 {name=lwCwon lab=o2n}
C {devices/lab_pin.sym} -700 530 0 0 {name=lvCwon lab=vss}
C {sg13g2_pr/cap_cpara.sym} -600 500 0 0 {name=Cwo1p model=cparasitic C=17f spiceprefix=X}
C {devices/lab_pin.sym} -600 470 0 0 {name=lwCwo1p lab=o1p}
C {devices/lab_pin.sym} -600 530 0 0 {name=lvCwo1p lab=vss}
C {sg13g2_pr/cap_cpara.sym} -500 500 0 0 {name=Cwo1n model=cparasitic C=17f spiceprefix=X}
C {devices/lab_pin.sym} -500 470 0 0 {name=lwCwo1n lab=o1n}
C {devices/lab_pin.sym} -500 530 0 0 {name=lvCwo1n lab=vss}
C {sg13g2_pr/cap_cpara.sym} -400 500 0 0 {name=Cwcm model=cparasitic C=97f spiceprefix=X}
C {devices/lab_pin.sym} -400 470 0 0 {name=lwCwcm lab=vcm}
C {devices/lab_pin.sym} -400 530 0 0 {name=lvCwcm lab=vss}
C {sg13g2_pr/cap_cpara.sym} -300 500 0 0 {name=Cwsum model=cparasitic C=14f spiceprefix=X}
C {devices/lab_pin.sym} -300 470 0 0 {name=lwCwsum lab=vsum}
C {devices/lab_pin.sym} -300 530 0 0 {name=lvCwsum lab=vss}
C {sg13g2_pr/cap_cpara.sym} -200 500 0 0 {name=Cwp1 model=cparasitic C=74f spiceprefix=X}
C {devices/lab_pin.sym} -200 470 0 0 {name=lwCwp1 lab=p1}
C {devices/lab_pin.sym} -200 530 0 0 {name=lvCwp1 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -100 500 0 0 {name=Cwp1b model=cparasitic C=101f spiceprefix=X}
C {devices/lab_pin.sym} -100 470 0 0 {name=lwCwp1b lab=p1b}
C {devices/lab_pin.sym} -100 530 0 0 {name=lvCwp1b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=Cwp2 model=cparasitic C=100f spiceprefix=X}
C {devices/lab_pin.sym} 0 470 0 0 {name=lwCwp2 lab=p2}
C {devices/lab_pin.sym} 0 530 0 0 {name=lvCwp2 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 500 0 0 {name=Cwp2b model=cparasitic C=114f spiceprefix=X}
C {devices/lab_pin.sym} 100 470 0 0 {name=lwCwp2b lab=p2b}
C {devices/lab_pin.sym} 100 530 0 0 {name=lvCwp2b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 500 0 0 {name=Cwp1e model=cparasitic C=18f spiceprefix=X}
C {devices/lab_pin.sym} 200 470 0 0 {name=lwCwp1e lab=p1e}
C {devices/lab_pin.sym} 200 530 0 0 {name=lvCwp1e lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 500 0 0 {name=Cwp2e model=cparasitic C=12f spiceprefix=X}
C {devices/lab_pin.sym} 300 470 0 0 {name=lwCwp2e lab=p2e}
C {devices/lab_pin.sym} 300 530 0 0 {name=lvCwp2e lab=vss}
C {sg13g2_pr/cap_cpara.sym} -800 700 0 0 {name=Cwblp model=cparasitic C=21f spiceprefix=X}
C {devices/lab_pin.sym} -800 670 0 0 {name=lwCwblp lab=b2p}
C {devices/lab_pin.sym} -800 730 0 0 {name=lvCwblp lab=l2p}
C {sg13g2_pr/cap_cpara.sym} -700 700 0 0 {name=Cwxlp model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} -700 670 0 0 {name=lwCwxlp lab=xp}
C {devices/lab_pin.sym} -700 730 0 0 {name=lvCwxlp lab=l2p}
C {sg13g2_pr/cap_cpara.sym} -600 700 0 0 {name=Cwxbp model=cparasitic C=16f spiceprefix=X}
C {devices/lab_pin.sym} -600 670 0 0 {name=lwCwxbp lab=xp}
C {devices/lab_pin.sym} -600 730 0 0 {name=lvCwxbp lab=b2p}
C {sg13g2_pr/cap_cpara.sym} -500 700 0 0 {name=Cwbln model=cparasitic C=21f spiceprefix=X}
C {devices/lab_pin.sym} -500 670 0 0 {name=lwCwbln lab=b2n}
C {devices/lab_pin.sym} -500 730 0 0 {name=lvCwbln lab=l2n}
C {sg13g2_pr/cap_cpara.sym} -400 700 0 0 {name=Cwxln model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} -400 670 0 0 {name=lwCwxln lab=xn}
C {devices/lab_pin.sym} -400 730 0 0 {name=lvCwxln lab=l2n}
C {sg13g2_pr/cap_cpara.sym} -300 700 0 0 {name=Cwxbn model=cparasitic C=16f spiceprefix=X}
C {devices/lab_pin.sym} -300 670 0 0 {name=lwCwxbn lab=xn}
C {devices/lab_pin.sym} -300 730 0 0 {name=lvCwxbn lab=b2n}
C {sg13g2_pr/cap_cpara.sym} -800 900 0 0 {name=Cwolp model=cparasitic C=35f spiceprefix=X}
C {devices/lab_pin.sym} -800 870 0 0 {name=lwCwolp lab=o2p}
C {devices/lab_pin.sym} -800 930 0 0 {name=lvCwolp lab=l2p}
C {sg13g2_pr/cap_cpara.sym} -700 900 0 0 {name=Cw12bp model=cparasitic C=34f spiceprefix=X}
C {devices/lab_pin.sym} -700 870 0 0 {name=lwCw12bp lab=c12lp}
C {devices/lab_pin.sym} -700 930 0 0 {name=lvCw12bp lab=b2p}
C {sg13g2_pr/cap_cpara.sym} -600 900 0 0 {name=Cw12op model=cparasitic C=18f spiceprefix=X}
C {devices/lab_pin.sym} -600 870 0 0 {name=lwCw12op lab=c12lp}
C {devices/lab_pin.sym} -600 930 0 0 {name=lvCw12op lab=o2p}
C {sg13g2_pr/cap_cpara.sym} -500 900 0 0 {name=Cwoln model=cparasitic C=35f spiceprefix=X}
C {devices/lab_pin.sym} -500 870 0 0 {name=lwCwoln lab=o2n}
C {devices/lab_pin.sym} -500 930 0 0 {name=lvCwoln lab=l2n}
C {sg13g2_pr/cap_cpara.sym} -400 900 0 0 {name=Cw12bn model=cparasitic C=34f spiceprefix=X}
C {devices/lab_pin.sym} -400 870 0 0 {name=lwCw12bn lab=c12ln}
C {devices/lab_pin.sym} -400 930 0 0 {name=lvCw12bn lab=b2n}
C {sg13g2_pr/cap_cpara.sym} -300 900 0 0 {name=Cw12on model=cparasitic C=18f spiceprefix=X}
C {devices/lab_pin.sym} -300 870 0 0 {name=lwCw12on lab=c12ln}
C {devices/lab_pin.sym} -300 930 0 0 {name=lvCw12on lab=o2n}
