v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {muntjac_ota: fully differential folded-cascode OTA with a PMOS input pair, one stage (used twice).
Ports: vdd vss supply and bulks; inp inn inputs, common mode at vsum (0.30 to 0.42 V);
outp outn outputs, common mode 0.6 V, +/-150 mV per side; outp - outn = +A (inp - inn);
vcmfb: gate of the CMFB-controlled part of the bottom sources, 26 of the 27 units a side (vbn has
the other 1), so vcmfb = vbn gives balanced currents; vbp vbn: the bias block's unit gates
(PMOS W 4 L 1 um, NMOS W 3 L 1.2 um at Iu, 25 uA at typical).
Currents at Iu = 25 uA: tail 46 local units (~1.17 mA), each cascode branch 4 units (0.1 mA),
local reference Iu, two cascode-gate branches Iu/2, the input-cascode replica Iu: ~1.47 mA from vdd.
The switched-capacitor CMFB turns vcmfb - vbn one to one into an output common-mode error, so the
currents are balanced at vcmfb = vbn: bottom sources in the vbn unit's size, as many units as half
the tail plus a cascode branch (MB2's note).
The vbp unit (W 4 L 1 um) has ~0.33 V of Vdsat, too much under a 1.08 V supply, so the tail and
top sources mirror a local PMOS reference unit (MPL, W 24 L 0.5 um, Vdsat ~0.15 V) that an NMOS
unit on vbn feeds with Iu.
Output stacks: at 1.08 V with the output 120 mV off 0.6 V each stack has 0.36 V (PMOS) or 0.48 V
(NMOS) to share. The NMOS unit is W 3 L 1.2 um (W/L 2.5; the first one was W 2 L 1 um), so the
bottom sources need ~0.30 V of Vdsat at ff, 1.08 V, 85 C, not 0.33 V, and the NMOS cascode is
twice as wide (240/0.5 um). A lower-overdrive unit frees more but its gm adds noise: at W/L 4
(W 6 L 1.5 um) the noise estimate read 202.8 uVrms, at W/L 3 201.9 (noise command, typical,
schematic), over its 200.
Cascode gates: a diode-connected replica of each cascode, at its current density, standing on a
small device in triode whose gate is the replica's own (MRN on MRB, MRP under MRT). The triode
device's drop is a fixed share of the replica's overdrive, so the folding node and the top
sources' drains sit a share of Vdsat above their sources, following the current density over the
corners; an I x R drop had risen with the hot, low-R current and left the cascodes in triode.
The input pair is cascoded by PMOS devices (MC1, MC2) whose gates (vgc) come from a replica of the
folding node (MSA, RA, MRC, RG): they sit near vss where the cascode's Vsg exceeds the folding
node's level plus a margin, and rise a little at ff, 1.08 V, 85 C.
Gain ~56 dB at typical: the folding node's resistance (bottom sources' ro) against the NMOS cascode.
Figures (signoff sim, schematic, on b134518; crossings by make crossings on 1b69ecf): a_db 56.3 dB
typical, 54.0 slow_hot, 57.4 slow_cold, 57.2 fast_cold, 52.2 to 58.0 at the crossings; gm_ms 8.15
typical, 7.34 slow_hot, 6.80 slow_cold; the gain at +/-120 mV per side within 8.4 % (ff, 1.08 V,
85 C, bcs) of the gain at 0 V; OTA power 1.587 mW typical (tb_ota_loop, tb_ota_swing).} -40 -1400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -1140 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -1080 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -1020 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -960 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -900 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 -840 0 0 {name=p7 lab=vcmfb}
C {devices/ipin.sym} -400 -780 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -400 -720 0 0 {name=p9 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1000 0 0 {name=MBL
l=1.2u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1030 0 0 {name=l1 lab=nbl}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l2 lab=vbn}
C {devices/lab_pin.sym} 20 -970 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -1000 0 0 {name=l4 lab=vss}
T {MBL: NMOS unit on vbn, W 3 L 1.2 um (one finger): sinks Iu
from the local reference MPL, through the cascode MBLC (gate vcn,
the NMOS cascodes' gate, 60/0.5 um = their density at Iu), so that
its Vds is the folding node's, as the bottom sources' is.} 60 -1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -1000 0 0 {name=MPL
l=0.5u
w=24u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -1030 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 880 -1000 0 0 {name=l6 lab=vbpl}
C {devices/lab_pin.sym} 920 -970 0 0 {name=l7 lab=tl}
C {devices/lab_pin.sym} 920 -1000 0 0 {name=l8 lab=vdd}
T {MPL: local PMOS reference unit, W 24 L 0.5 um at Iu:
Vdsat ~0.15 V, so tail and top sources fit in 1.08 V;
L 0.5 um: mirror accuracy within the headroom. Its drain is tl,
the source of MRIp/MRIn, a replica of the input pair at its current
density, so its Vsd is the tail's (vdd - vsum - Vsg of the pair) at
every supply: the tail tracks Iu, and with it the current the bottom
sources must sink. With MPL a plain diode the tail's Vsd ran 0.15 to
0.46 V against MPL's fixed one and the output common mode 24 mV
apart over the corners (-11 to +13 mV, tb_biquad_powerup).} 960 -1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -1000 0 0 {name=MT
l=0.5u
w=1104u
ng=92
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -1030 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1780 -1000 0 0 {name=l10 lab=vbpl}
C {devices/lab_pin.sym} 1820 -970 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 1820 -1000 0 0 {name=l12 lab=vdd}
T {MT: tail, 46 local units (1104/0.5 um), ~1.17 mA:
sets the input gm: with 30 units INT1 took 22.2 ns to settle
at slow_cold, with 42 units 18.1 ns (tb_int_settle, schematic);
with INT1 drawn, INT2's coupled transfer took over 23 ns there
with 42 units, 21.4 ns with 45, 21.2 ns with 46 (signoff sim,
INT1 extracted); Vsd ~0.19 V at slow_cold.
An even count: half of it sets the bottom sources' count (MB2).} 1860 -1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=MRT
l=0.3u
w=2.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -730 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 20 -670 0 0 {name=l14 lab=rp}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l450 lab=vcp}
C {devices/lab_pin.sym} 20 -700 0 0 {name=l451 lab=vdd}
T {MRT: PMOS W 2.75 L 0.3 um in triode, gate on vcp (the replica's
own gate): its drop vdd - rp is the top sources' Vsd, a fixed share
of MRP's overdrive, so it follows their Vdsat over the corners.
Narrower: more Vsd for the top sources, less for the cascodes.} 60 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -700 0 0 {name=MRP
l=0.3u
w=30u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -730 0 0 {name=l15 lab=rp}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l16 lab=vcp}
C {devices/lab_pin.sym} 920 -670 0 0 {name=l17 lab=vcp}
C {devices/lab_pin.sym} 920 -700 0 0 {name=l18 lab=vdd}
T {MRP: replica of the PMOS cascode at its current
density (30/0.3 um at Iu/2 = 240/0.3 um at 4 Iu),
diode under MRT: makes vcp.} 960 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -700 0 0 {name=MBP
l=1.2u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -730 0 0 {name=l19 lab=vcp}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l20 lab=vbn}
C {devices/lab_pin.sym} 1820 -670 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1820 -700 0 0 {name=l22 lab=vss}
T {MBP: half an NMOS unit on vbn, W 1.5 L 1.2 um:
Iu/2 through MRT and MRP (a bias branch; its
error only scales the top sources' Vsd).} 1860 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPN
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l24 lab=vbp}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l25 lab=vcn}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l26 lab=vdd}
T {MPN: half a PMOS unit on vbp, W 2 L 1 um:
Iu/2 into MRN and MRB.} 60 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=MRN
l=0.5u
w=30u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l27 lab=vcn}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l28 lab=vcn}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l29 lab=rn}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l30 lab=vss}
T {MRN: replica of the NMOS cascode at its current
density (30/0.5 um at Iu/2 = 240/0.5 um at 4 Iu),
diode on MRB: makes vcn.} 960 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -400 0 0 {name=MRB
l=1u
w=1.1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -430 0 0 {name=l31 lab=rn}
C {devices/lab_pin.sym} 1820 -370 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l452 lab=vcn}
C {devices/lab_pin.sym} 1820 -400 0 0 {name=l453 lab=vss}
T {MRB: NMOS W 1.1 L 1 um in triode, gate on vcn (the replica's own
gate): its drop rn is the folding node's level, a fixed share of MRN's
overdrive, which follows the bottom sources' Vdsat over the corners.
Wider: less Vds for the bottom sources, more for the cascodes.} 1860 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1
l=0.15u
w=400u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l33 lab=tail}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l34 lab=inp}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l35 lab=dn}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l36 lab=tail}
T {M1/M2: input pair, W 400 L 0.15 um, bulk on source: weak inversion,
OTA Gm >= 5.2 mS at the slow corners; short L: most current per um at a
low Vsg (headroom) and the least gate area. Input C ~0.66 pF an input at
the loop's crossover (overlaps included), ~0.93 pF at low frequency.
W 300 or 240 um gave no faster loop (Gm against beta) and less Gm.} 60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=M2
l=0.15u
w=400u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l37 lab=tail}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l38 lab=inn}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l39 lab=dp}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l40 lab=tail}
T {M2: = M1.} 960 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=MC1
l=0.15u
w=200u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -130 0 0 {name=l41 lab=dn}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l42 lab=vgc}
C {devices/lab_pin.sym} 1820 -70 0 0 {name=l43 lab=fn}
C {devices/lab_pin.sym} 1820 -100 0 0 {name=l44 lab=tail}
T {MC1/MC2: input cascodes, W 200 L 0.15 um, gate on vgc (replica below), in the pair's well:
the source sits at Vsg ~0.5 V, so M1 keeps Vsd >= 0.25 V and MC1 >= 0.1 V over
corners at no current; holding M1's drain, it keeps Cgd of M1 from being
multiplied by the folding node's swing (input C at low frequency ~0.9 pF, not
2.9) and adds 6 dB of gain; half the pair's W: less C on the folding node (PM).} 1860 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MC2
l=0.15u
w=200u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 0 {name=l45 lab=dp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l46 lab=vgc}
C {devices/lab_pin.sym} 20 230 0 0 {name=l47 lab=fp}
C {devices/lab_pin.sym} 20 200 0 0 {name=l48 lab=tail}
T {MC2: = MC1.} 60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MTp
l=0.5u
w=96u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 170 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 880 200 0 0 {name=l50 lab=vbpl}
C {devices/lab_pin.sym} 920 230 0 0 {name=l51 lab=tp}
C {devices/lab_pin.sym} 920 200 0 0 {name=l52 lab=vdd}
T {MTp/MTn: top sources, 4 local units (96/0.5 um),
0.1 mA each: the cascode branch; few units, so
most of the power goes to the input pair.} 960 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MCPp
l=0.3u
w=240u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l53 lab=tp}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l54 lab=vcp}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l55 lab=outp}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l56 lab=vdd}
T {MCPp/MCPn: PMOS cascode, W 240 L 0.3 um at 4 Iu:
Vdsat ~0.11 V, so the output reaches 0.75 V at
1.08 V; bulk at vdd, as its replica MRP.} 1860 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MCNp
l=0.5u
w=240u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 0 0 {name=l57 lab=outp}
C {devices/lab_pin.sym} -20 500 0 0 {name=l58 lab=vcn}
C {devices/lab_pin.sym} 20 530 0 0 {name=l59 lab=fp}
C {devices/lab_pin.sym} 20 500 0 0 {name=l60 lab=vss}
T {MCNp/MCNn: NMOS cascode, W 240 L 0.5 um at 4 Iu:
wide for a low Vdsat (the low side's stack) and a gm
well above the folding node's conductance (Gm).} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=MTn
l=0.5u
w=96u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 470 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 880 500 0 0 {name=l62 lab=vbpl}
C {devices/lab_pin.sym} 920 530 0 0 {name=l63 lab=tn}
C {devices/lab_pin.sym} 920 500 0 0 {name=l64 lab=vdd}
T {MTn: = MTp.} 960 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MCPn
l=0.3u
w=240u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l65 lab=tn}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l66 lab=vcp}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l67 lab=outn}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l68 lab=vdd}
T {MCPn: = MCPp.} 1860 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MCNn
l=0.5u
w=240u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 0 {name=l69 lab=outn}
C {devices/lab_pin.sym} -20 800 0 0 {name=l70 lab=vcn}
C {devices/lab_pin.sym} 20 830 0 0 {name=l71 lab=fn}
C {devices/lab_pin.sym} 20 800 0 0 {name=l72 lab=vss}
T {MCNn: = MCNp.} 60 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MB1p
l=1.2u
w=78u
ng=26
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 770 0 0 {name=l73 lab=fp}
C {devices/lab_pin.sym} 880 800 0 0 {name=l74 lab=vcmfb}
C {devices/lab_pin.sym} 920 830 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 920 800 0 0 {name=l76 lab=vss}
T {MB1p/MB1n: bottom source on vcmfb, 26 units (78/1.2 um in
3 um fingers: the vbn unit's finger, so no narrow-width error).
The CMFB drives all but 1 of the 27 bottom units, so its range covers
every state a power-up can leave: with the input pair starved (input
common mode high at 1.08 V) and vcmfb at 0 V, the top sources (4 units)
outrun the fixed part (1 unit) and lift the output common mode again.} 960 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MB2p
l=1.2u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l77 lab=fp}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l78 lab=vbn}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l80 lab=vss}
T {MB2p/MB2n: bottom source on vbn, 1 unit (3/1.2 um):
fewer than the top sources' 4 units, never more (the power-up lock: see MB1).
27 units = half the tail (23) + a cascode branch (4): the count that puts
vcmfb on vbn, and so the output common mode on vcm, with MBL's Vds and
the tail's Vsd tracked (MBLC, MRIp/MRIn). Each unit more or less moves
it by about 6 mV.} 1860 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MB1n
l=1.2u
w=78u
ng=26
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l81 lab=fn}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l82 lab=vcmfb}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l84 lab=vss}
T {MB1n: = MB1p.} 60 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=MB2n
l=1.2u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1070 0 0 {name=l85 lab=fn}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l86 lab=vbn}
C {devices/lab_pin.sym} 920 1130 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 920 1100 0 0 {name=l88 lab=vss}
T {MB2n: = MB2p.} 960 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 -1000 0 0 {name=CWop model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2800 -1030 0 0 {name=l89 lab=outp}
C {devices/lab_pin.sym} 2800 -970 0 0 {name=l90 lab=vss}
T {wire load, output p (estimate)} 2860 -1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 -850 0 0 {name=CWon model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2800 -880 0 0 {name=l91 lab=outn}
C {devices/lab_pin.sym} 2800 -820 0 0 {name=l92 lab=vss}
T {wire load, output n (estimate)} 2860 -890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 -700 0 0 {name=CWdp model=cparasitic C=242f spiceprefix=X}
C {devices/lab_pin.sym} 2800 -730 0 0 {name=l93 lab=dp}
C {devices/lab_pin.sym} 2800 -670 0 0 {name=l94 lab=vss}
T {wire load, input drain p (INT1 extracted)} 2860 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 -550 0 0 {name=CWdn model=cparasitic C=245f spiceprefix=X}
C {devices/lab_pin.sym} 2800 -580 0 0 {name=l95 lab=dn}
C {devices/lab_pin.sym} 2800 -520 0 0 {name=l96 lab=vss}
T {wire load, input drain n (INT1 extracted)} 2860 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 -400 0 0 {name=CWfp model=cparasitic C=178f spiceprefix=X}
C {devices/lab_pin.sym} 2800 -430 0 0 {name=l97 lab=fp}
C {devices/lab_pin.sym} 2800 -370 0 0 {name=l98 lab=vss}
T {wire load, folding node p (INT1 extracted)} 2860 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 -250 0 0 {name=CWfn model=cparasitic C=169f spiceprefix=X}
C {devices/lab_pin.sym} 2800 -280 0 0 {name=l99 lab=fn}
C {devices/lab_pin.sym} 2800 -220 0 0 {name=l100 lab=vss}
T {wire load, folding node n (INT1 extracted)} 2860 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 -100 0 0 {name=CWt model=cparasitic C=621f spiceprefix=X}
C {devices/lab_pin.sym} 2800 -130 0 0 {name=l101 lab=tail}
C {devices/lab_pin.sym} 2800 -70 0 0 {name=l102 lab=vss}
T {wire load, tail (INT1 extracted)} 2860 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 50 0 0 {name=CWip model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2800 20 0 0 {name=l103 lab=inp}
C {devices/lab_pin.sym} 2800 80 0 0 {name=l104 lab=vss}
T {wire load, input p (estimate)} 2860 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 200 0 0 {name=CWin model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2800 170 0 0 {name=l105 lab=inn}
C {devices/lab_pin.sym} 2800 230 0 0 {name=l106 lab=vss}
T {wire load, input n (estimate)} 2860 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MSA
l=0.5u
w=24u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l108 lab=vbpl}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l109 lab=ra}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l110 lab=vdd}
T {MSA: one local PMOS unit on vbpl (= MPL): Iu into ra.} 60 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1400 0 0 {name=RA
w=0.5u
l=50u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 900 1370 0 0 {name=l111 lab=ra}
C {devices/lab_pin.sym} 900 1430 0 0 {name=l112 lab=vss}
T {RA: rppd 0.5 x 50 um, ~26 kOhm:
ra = (Iu - I(MRC)) RA, ~0.5 V at typical, following Iu R:
it lifts vgc only where Iu R is highest (ff, 1.08 V, 85 C).} 960 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=MRC
l=0.15u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 1370 0 0 {name=l113 lab=ra}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l114 lab=vgc}
C {devices/lab_pin.sym} 1820 1430 0 0 {name=l115 lab=vgc}
C {devices/lab_pin.sym} 1820 1400 0 0 {name=l116 lab=tail}
T {MRC: replica of the input cascode MC (its L, in the pair's well, bulk on
tail as MC's), diode from ra: vgc = ra - Vsg(MRC), the level at which MC's
source sits the margin above the folding node. 5 um: MC's current density
at Iu/2; it runs at 0 to 13 uA as vgc/RG sets.} 1860 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1700 0 0 {name=RG
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 1670 0 0 {name=l117 lab=vgc}
C {devices/lab_pin.sym} 0 1730 0 0 {name=l118 lab=vss}
T {RG: rppd 0.5 x 10 um, ~5 kOhm, vgc to vss: MRC's load. Where ra - Vsg
would be negative (typical, slow corners) vgc rests near vss (0 to 0.035 V,
as the first cut's gates did); at ff, 1.08 V, 85 C it rises to 0.066 V.
A vbn-unit sink here would stop at its own ~0.25 V Vdsat and lift vgc at
every corner (0.13 V at typical: the pair then loses its Vsd).} 60 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 350 0 0 {name=CWgc model=cparasitic C=104f spiceprefix=X}
C {devices/lab_pin.sym} 2800 320 0 0 {name=l119 lab=vgc}
C {devices/lab_pin.sym} 2800 380 0 0 {name=l120 lab=vss}
T {wire load, cascode gates (INT1 extracted)} 2860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -1200 0 0 {name=MBLC
l=0.5u
w=60u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -1230 0 0 {name=l200 lab=vbpl}
C {devices/lab_pin.sym} 3580 -1200 0 0 {name=l201 lab=vcn}
C {devices/lab_pin.sym} 3620 -1170 0 0 {name=l202 lab=nbl}
C {devices/lab_pin.sym} 3620 -1200 0 0 {name=l203 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -800 0 0 {name=MRIp
l=0.15u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -830 0 0 {name=l300 lab=tl}
C {devices/lab_pin.sym} 3580 -800 0 0 {name=l301 lab=inp}
C {devices/lab_pin.sym} 3620 -770 0 0 {name=l302 lab=vbpl}
C {devices/lab_pin.sym} 3620 -800 0 0 {name=l303 lab=tl}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -500 0 0 {name=MRIn
l=0.15u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -530 0 0 {name=l304 lab=tl}
C {devices/lab_pin.sym} 3580 -500 0 0 {name=l305 lab=inn}
C {devices/lab_pin.sym} 3620 -470 0 0 {name=l306 lab=vbpl}
C {devices/lab_pin.sym} 3620 -500 0 0 {name=l307 lab=tl}
T {MRIp/MRIn: replica of the input pair, W 10 L 0.15 um, one finger
each (the pair's finger and current density: 2 fingers at Iu against
40 at 21 Iu), gates on the two inputs so that the differential signal
cancels in their sum and only the common mode moves tl; 1/40 of the
pair's gate capacitance on each summing node.} 3660 -840 0 0 0.2 0.2 {}
T {MBLC: cascode of MBL, gate vcn: MBL's Vds at the folding node's level.} 3660 -1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 600 0 0 {name=CWbpl model=cparasitic C=316f spiceprefix=X}
C {devices/lab_pin.sym} 2800 570 0 0 {name=l400 lab=vbpl}
C {devices/lab_pin.sym} 2800 630 0 0 {name=l401 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2950 600 0 0 {name=CWcn model=cparasitic C=130f spiceprefix=X}
C {devices/lab_pin.sym} 2950 570 0 0 {name=l402 lab=vcn}
C {devices/lab_pin.sym} 2950 630 0 0 {name=l403 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3100 600 0 0 {name=CWcp model=cparasitic C=112f spiceprefix=X}
C {devices/lab_pin.sym} 3100 570 0 0 {name=l404 lab=vcp}
C {devices/lab_pin.sym} 3100 630 0 0 {name=l405 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3250 600 0 0 {name=CWtn model=cparasitic C=76f spiceprefix=X}
C {devices/lab_pin.sym} 3250 570 0 0 {name=l406 lab=tn}
C {devices/lab_pin.sym} 3250 630 0 0 {name=l407 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3400 600 0 0 {name=CWtp model=cparasitic C=75f spiceprefix=X}
C {devices/lab_pin.sym} 3400 570 0 0 {name=l408 lab=tp}
C {devices/lab_pin.sym} 3400 630 0 0 {name=l409 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3550 600 0 0 {name=CWtl model=cparasitic C=58f spiceprefix=X}
C {devices/lab_pin.sym} 3550 570 0 0 {name=l410 lab=tl}
C {devices/lab_pin.sym} 3550 630 0 0 {name=l411 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3700 600 0 0 {name=CWra model=cparasitic C=53f spiceprefix=X}
C {devices/lab_pin.sym} 3700 570 0 0 {name=l412 lab=ra}
C {devices/lab_pin.sym} 3700 630 0 0 {name=l413 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3850 600 0 0 {name=CWrp model=cparasitic C=33f spiceprefix=X}
C {devices/lab_pin.sym} 3850 570 0 0 {name=l414 lab=rp}
C {devices/lab_pin.sym} 3850 630 0 0 {name=l415 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 800 0 0 {name=CWrn model=cparasitic C=26f spiceprefix=X}
C {devices/lab_pin.sym} 2800 770 0 0 {name=l416 lab=rn}
C {devices/lab_pin.sym} 2800 830 0 0 {name=l417 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2950 800 0 0 {name=CWnbl model=cparasitic C=25f spiceprefix=X}
C {devices/lab_pin.sym} 2950 770 0 0 {name=l418 lab=nbl}
C {devices/lab_pin.sym} 2950 830 0 0 {name=l419 lab=vss}
T {Wire loads of the inner nets, from the drawn INT1: Magic's extraction (capacitance only) of main at 4cb35b5,
each net's capacitance to every other net summed and put to vss. The inputs and outputs keep small
estimates: the arrays' schematics carry those nets' wiring.} 2800 860 0 0 0.2 0.2 {}
