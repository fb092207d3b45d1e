v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {muntjac_cmfb: switched-capacitor common-mode feedback of the fully differential OTA muntjac_ota.
Ports: vdd vss supply and bulks; outp outn the OTA's outputs; vcmfb the OTA's CMFB gate (its NMOS bottom
sources, L 1.2 um at the vbn unit's density, so vcmfb = vbn is the nominal point); vcm the output
common-mode reference (0.6 V); vbn the bias block's NMOS unit gate; p1 p1b p2 p2b the phases (b = inverse).
Form: Cc from each output to vcmfb, permanent (the continuous-time CM sense), and two pairs of Cs that
take turns: pair a is refreshed to vcm - vbn in phase 1 and put across Cc in phase 2, pair b the other
way round. In steady state Cc holds vcm - vbn and the output common mode is vcm + (vcmfb - vbn), i.e.
vcm where the OTA balances at vcmfb = vbn.
Two pairs, not one: at every phase edge one vcmfb switch opens as its twin closes, so their channel
charge and clock feed-through into vcmfb largely cancel, and the loop is the same in both phases.
With a single pair, the charge of the vcmfb switch opening at the end of phase 2 moved the output
common mode by q/(2 Cc) each phase: 4 to 14 mV peak to peak over the corners; with two pairs
0.6 to 3.2 mV.
Sizes: Cc = Cs = one 10 x 10 um MIM unit (0.15 pF), the arrays' unit. Load on each OTA output: Cc + Cs =
0.3 pF in both phases. A charge error on Cc shrinks by Cc/(Cc + Cs) = 1/2 each half cycle: 100 mV falls
within 5 mV in 3 to 5 cycles. Common-mode loop (muntjac_ota, 4 pF per output, schematic, signoff sim
tb_cmfb_loop on b134518): crossover 23.0 to 29.3 MHz and phase margin 84.6 to 88.2 deg at the four
corners.
Switches: one muntjac_tg unit each (3 kOhm worst, with 0.15 pF: 0.45 ns, settled many times over in a
half cycle). Top plate (PLUS) on the vcmfb / vbn side, so the bottom plate's parasitic loads the driven
output and vcm nodes, not the CMFB gate.} -700 -1000 0 0 0.25 0.25 {}
C {devices/iopin.sym} -650 -300 2 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -650 -260 2 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -220 0 0 {name=p3 lab=outp}
C {devices/ipin.sym} -600 -180 0 0 {name=p4 lab=outn}
C {devices/opin.sym} -600 -140 0 0 {name=p5 lab=vcmfb}
C {devices/ipin.sym} -600 -100 0 0 {name=p6 lab=vcm}
C {devices/ipin.sym} -600 -60 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} -600 -20 0 0 {name=p8 lab=p1}
C {devices/ipin.sym} -600 20 0 0 {name=p9 lab=p1b}
C {devices/ipin.sym} -600 60 0 0 {name=p10 lab=p2}
C {devices/ipin.sym} -600 100 0 0 {name=p11 lab=p2b}
T {--- side p ---} 0 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=CCp
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 lab=vcmfb}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 lab=outp}
T {CCp: 10 x 10 um MIM, 0.15 pF, outp to vcmfb:
the permanent CM sense capacitor.} 40 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -50 0 0 {name=CSap
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l3 lab=gap}
C {devices/lab_pin.sym} 0 -20 0 0 {name=l4 lab=oap}
T {CSap: 10 x 10 um MIM, 0.15 pF = CCp:
refreshed in phase 1, across CCp in phase 2.} 40 -80 0 0 0.2 0.2 {}
C {muntjac_tg.sym} 450 -120 0 0 {name=X1ap}
C {devices/lab_pin.sym} 410 -120 0 0 {name=l5 lab=vcm}
C {devices/lab_pin.sym} 490 -120 0 0 {name=l6 lab=oap}
C {devices/lab_pin.sym} 450 -90 0 0 {name=l7 lab=p1}
C {devices/lab_pin.sym} 450 -150 0 0 {name=l8 lab=p1b}
C {devices/lab_pin.sym} 470 -150 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 470 -90 0 0 {name=l10 lab=vss}
T {X1ap: phase 1, oap to vcm.} 510 -190 0 0 0.2 0.2 {}
C {muntjac_tg.sym} 450 50 0 0 {name=X2ap}
C {devices/lab_pin.sym} 410 50 0 0 {name=l11 lab=vbn}
C {devices/lab_pin.sym} 490 50 0 0 {name=l12 lab=gap}
C {devices/lab_pin.sym} 450 80 0 0 {name=l13 lab=p1}
C {devices/lab_pin.sym} 450 20 0 0 {name=l14 lab=p1b}
C {devices/lab_pin.sym} 470 20 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 470 80 0 0 {name=l16 lab=vss}
T {X2ap: phase 1, gap to vbn.} 510 -20 0 0 0.2 0.2 {}
C {muntjac_tg.sym} 800 -120 0 0 {name=X3ap}
C {devices/lab_pin.sym} 760 -120 0 0 {name=l17 lab=outp}
C {devices/lab_pin.sym} 840 -120 0 0 {name=l18 lab=oap}
C {devices/lab_pin.sym} 800 -90 0 0 {name=l19 lab=p2}
C {devices/lab_pin.sym} 800 -150 0 0 {name=l20 lab=p2b}
C {devices/lab_pin.sym} 820 -150 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 820 -90 0 0 {name=l22 lab=vss}
T {X3ap: phase 2, oap to outp.} 860 -190 0 0 0.2 0.2 {}
C {muntjac_tg.sym} 800 50 0 0 {name=X4ap}
C {devices/lab_pin.sym} 760 50 0 0 {name=l23 lab=vcmfb}
C {devices/lab_pin.sym} 840 50 0 0 {name=l24 lab=gap}
C {devices/lab_pin.sym} 800 80 0 0 {name=l25 lab=p2}
C {devices/lab_pin.sym} 800 20 0 0 {name=l26 lab=p2b}
C {devices/lab_pin.sym} 820 20 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 820 80 0 0 {name=l28 lab=vss}
T {X4ap: phase 2, gap to vcmfb.} 860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CSbp
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 270 0 0 {name=l29 lab=gbp}
C {devices/lab_pin.sym} 0 330 0 0 {name=l30 lab=obp}
T {CSbp: 10 x 10 um MIM, 0.15 pF = CCp:
refreshed in phase 2, across CCp in phase 1.} 40 270 0 0 0.2 0.2 {}
C {muntjac_tg.sym} 450 230 0 0 {name=X1bp}
C {devices/lab_pin.sym} 410 230 0 0 {name=l31 lab=vcm}
C {devices/lab_pin.sym} 490 230 0 0 {name=l32 lab=obp}
C {devices/lab_pin.sym} 450 260 0 0 {name=l33 lab=p2}
C {devices/lab_pin.sym} 450 200 0 0 {name=l34 lab=p2b}
C {devices/lab_pin.sym} 470 200 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 470 260 0 0 {name=l36 lab=vss}
T {X1bp: phase 2, obp to vcm.} 510 160 0 0 0.2 0.2 {}
C {muntjac_tg.sym} 450 400 0 0 {name=X2bp}
C {devices/lab_pin.sym} 410 400 0 0 {name=l37 lab=vbn}
C {devices/lab_pin.sym} 490 400 0 0 {name=l38 lab=gbp}
C {devices/lab_pin.sym} 450 430 0 0 {name=l39 lab=p2}
C {devices/lab_pin.sym} 450 370 0 0 {name=l40 lab=p2b}
C {devices/lab_pin.sym} 470 370 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 470 430 0 0 {name=l42 lab=vss}
T {X2bp: phase 2, gbp to vbn.} 510 330 0 0 0.2 0.2 {}
C {muntjac_tg.sym} 800 230 0 0 {name=X3bp}
C {devices/lab_pin.sym} 760 230 0 0 {name=l43 lab=outp}
C {devices/lab_pin.sym} 840 230 0 0 {name=l44 lab=obp}
C {devices/lab_pin.sym} 800 260 0 0 {name=l45 lab=p1}
C {devices/lab_pin.sym} 800 200 0 0 {name=l46 lab=p1b}
C {devices/lab_pin.sym} 820 200 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 820 260 0 0 {name=l48 lab=vss}
T {X3bp: phase 1, obp to outp.} 860 160 0 0 0.2 0.2 {}
C {muntjac_tg.sym} 800 400 0 0 {name=X4bp}
C {devices/lab_pin.sym} 760 400 0 0 {name=l49 lab=vcmfb}
C {devices/lab_pin.sym} 840 400 0 0 {name=l50 lab=gbp}
C {devices/lab_pin.sym} 800 430 0 0 {name=l51 lab=p1}
C {devices/lab_pin.sym} 800 370 0 0 {name=l52 lab=p1b}
C {devices/lab_pin.sym} 820 370 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 820 430 0 0 {name=l54 lab=vss}
T {X4bp: phase 1, gbp to vcmfb.} 860 330 0 0 0.2 0.2 {}
T {--- side n ---} 0 620 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=CCn
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 670 0 0 {name=l55 lab=vcmfb}
C {devices/lab_pin.sym} 0 730 0 0 {name=l56 lab=outn}
T {CCn: 10 x 10 um MIM, 0.15 pF, outn to vcmfb:
the permanent CM sense capacitor.} 40 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 950 0 0 {name=CSan
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 920 0 0 {name=l57 lab=gan}
C {devices/lab_pin.sym} 0 980 0 0 {name=l58 lab=oan}
T {CSan: 10 x 10 um MIM, 0.15 pF = CCn:
refreshed in phase 1, across CCn in phase 2.} 40 920 0 0 0.2 0.2 {}
C {muntjac_tg.sym} 450 880 0 0 {name=X1an}
C {devices/lab_pin.sym} 410 880 0 0 {name=l59 lab=vcm}
C {devices/lab_pin.sym} 490 880 0 0 {name=l60 lab=oan}
C {devices/lab_pin.sym} 450 910 0 0 {name=l61 lab=p1}
C {devices/lab_pin.sym} 450 850 0 0 {name=l62 lab=p1b}
C {devices/lab_pin.sym} 470 850 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 470 910 0 0 {name=l64 lab=vss}
T {X1an: phase 1, oan to vcm.} 510 810 0 0 0.2 0.2 {}
C {muntjac_tg.sym} 450 1050 0 0 {name=X2an}
C {devices/lab_pin.sym} 410 1050 0 0 {name=l65 lab=vbn}
C {devices/lab_pin.sym} 490 1050 0 0 {name=l66 lab=gan}
C {devices/lab_pin.sym} 450 1080 0 0 {name=l67 lab=p1}
C {devices/lab_pin.sym} 450 1020 0 0 {name=l68 lab=p1b}
C {devices/lab_pin.sym} 470 1020 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 470 1080 0 0 {name=l70 lab=vss}
T {X2an: phase 1, gan to vbn.} 510 980 0 0 0.2 0.2 {}
C {muntjac_tg.sym} 800 880 0 0 {name=X3an}
C {devices/lab_pin.sym} 760 880 0 0 {name=l71 lab=outn}
C {devices/lab_pin.sym} 840 880 0 0 {name=l72 lab=oan}
C {devices/lab_pin.sym} 800 910 0 0 {name=l73 lab=p2}
C {devices/lab_pin.sym} 800 850 0 0 {name=l74 lab=p2b}
C {devices/lab_pin.sym} 820 850 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 820 910 0 0 {name=l76 lab=vss}
T {X3an: phase 2, oan to outn.} 860 810 0 0 0.2 0.2 {}
C {muntjac_tg.sym} 800 1050 0 0 {name=X4an}
C {devices/lab_pin.sym} 760 1050 0 0 {name=l77 lab=vcmfb}
C {devices/lab_pin.sym} 840 1050 0 0 {name=l78 lab=gan}
C {devices/lab_pin.sym} 800 1080 0 0 {name=l79 lab=p2}
C {devices/lab_pin.sym} 800 1020 0 0 {name=l80 lab=p2b}
C {devices/lab_pin.sym} 820 1020 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 820 1080 0 0 {name=l82 lab=vss}
T {X4an: phase 2, gan to vcmfb.} 860 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CSbn
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l83 lab=gbn}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l84 lab=obn}
T {CSbn: 10 x 10 um MIM, 0.15 pF = CCn:
refreshed in phase 2, across CCn in phase 1.} 40 1270 0 0 0.2 0.2 {}
C {muntjac_tg.sym} 450 1230 0 0 {name=X1bn}
C {devices/lab_pin.sym} 410 1230 0 0 {name=l85 lab=vcm}
C {devices/lab_pin.sym} 490 1230 0 0 {name=l86 lab=obn}
C {devices/lab_pin.sym} 450 1260 0 0 {name=l87 lab=p2}
C {devices/lab_pin.sym} 450 1200 0 0 {name=l88 lab=p2b}
C {devices/lab_pin.sym} 470 1200 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 470 1260 0 0 {name=l90 lab=vss}
T {X1bn: phase 2, obn to vcm.} 510 1160 0 0 0.2 0.2 {}
C {muntjac_tg.sym} 450 1400 0 0 {name=X2bn}
C {devices/lab_pin.sym} 410 1400 0 0 {name=l91 lab=vbn}
C {devices/lab_pin.sym} 490 1400 0 0 {name=l92 lab=gbn}
C {devices/lab_pin.sym} 450 1430 0 0 {name=l93 lab=p2}
C {devices/lab_pin.sym} 450 1370 0 0 {name=l94 lab=p2b}
C {devices/lab_pin.sym} 470 1370 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 470 1430 0 0 {name=l96 lab=vss}
T {X2bn: phase 2, gbn to vbn.} 510 1330 0 0 0.2 0.2 {}
C {muntjac_tg.sym} 800 1230 0 0 {name=X3bn}
C {devices/lab_pin.sym} 760 1230 0 0 {name=l97 lab=outn}
C {devices/lab_pin.sym} 840 1230 0 0 {name=l98 lab=obn}
C {devices/lab_pin.sym} 800 1260 0 0 {name=l99 lab=p1}
C {devices/lab_pin.sym} 800 1200 0 0 {name=l100 lab=p1b}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 820 1260 0 0 {name=l102 lab=vss}
T {X3bn: phase 1, obn to outn.} 860 1160 0 0 0.2 0.2 {}
C {muntjac_tg.sym} 800 1400 0 0 {name=X4bn}
C {devices/lab_pin.sym} 760 1400 0 0 {name=l103 lab=vcmfb}
C {devices/lab_pin.sym} 840 1400 0 0 {name=l104 lab=gbn}
C {devices/lab_pin.sym} 800 1430 0 0 {name=l105 lab=p1}
C {devices/lab_pin.sym} 800 1370 0 0 {name=l106 lab=p1b}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l108 lab=vss}
T {X4bn: phase 1, gbn to vcmfb.} 860 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=CW1 model=cparasitic C=291f spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l109 lab=vcmfb}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=CW2 model=cparasitic C=92f spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l111 lab=gap}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=CW3 model=cparasitic C=91f spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l113 lab=gan}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=CW4 model=cparasitic C=90f spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l115 lab=oap}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=CW5 model=cparasitic C=95f spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l117 lab=oan}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=CW6 model=cparasitic C=92f spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l119 lab=gbp}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 0 0 0 {name=CW7 model=cparasitic C=101f spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l121 lab=gbn}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=CW8 model=cparasitic C=92f spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l123 lab=obp}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=CW9 model=cparasitic C=96f spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l125 lab=obn}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l126 lab=vss}
T {Wire loads from the drawn INT1 (Magic's extraction, capacitance
only, main at 4cb35b5, each net summed to every other net):
vcmfb 291 fF, most of it the capacitors' routing; 90 to 101 fF
on each switched plate.} 1300 60 0 0 0.2 0.2 {}
