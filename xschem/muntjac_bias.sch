v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {muntjac_bias: constant-gm bias (beta multiplier, kit rppd resistor) with start-up leg, the PMOS
unit gate vbp and the summing-node reference vsum.
Ports: vdd vss supply; vbn gate of the diode-connected NMOS unit (W 3 um, L 1.2 um) carrying Iu;
vbp gate of a diode-connected half PMOS unit (W 2 um, L 1 um) carrying Iu/2, so a W 2 L 1 PMOS on
vbp carries Iu/2 and a W 4 L 1 one about Iu; vsum the integrators' summing-node reference (about
0.35 V, decoupled here by 4.5 pF of MIM; it draws no DC current from outside and only absorbs
switch charge). Users mirror the NMOS unit at L 1.2 um and the PMOS one at L 1 um.
Core: MN1 (unit, diode, vbn) under MPB, and MN2 (2 units, source on R1 = R1a + R1b) under the diode
MPA at half the current: MN2 runs at the density of K = 4 units at Iu on R1/2, so the law is that
of K = 4, gm1 R = 2(1 - 1/sqrt(K)) = 1 in square law with R = R1/2 (0.911 against the bench's
reference rppd W 1 L 17.6 um at typical). The NMOS unit has W/L 2.5, so the OTAs' bottom
sources, which copy it, need less Vdsat at 1.08 V than the first unit's W 2 L 1 um allowed.
The core PMOS (MPA, MPB, MPS) has 1/8 of the PMOS unit's density, so MN2's drain sits 0.40 V
over its source at ss, 1.08 V, 85 C with bcs resistors. When the core's diode was the W 4 L 1 PMOS unit itself (Vsg 0.83 V there), MN2 had
0.12 V, sat in triode and held Iu 32 % under the law. The PMOS unit gate vbp is made apart: MP1
(half unit, diode) fed with Iu/2 by MN4, a copy of the vsum diode MN3 at its low density, which
stays in saturation down to vbp = 0.24 V (that corner), where a copy of the vbn unit would not.
Branches: MPA Iu/2, MPB Iu, MPS Iu, MP1 Iu/2: the cell draws 3 Iu.
Supply current (tb_bias_startup, schematic, signoff sim on b134518 and make crossings on 1b69ecf)
against the law's 3 Iu: 75.1 uA typical (law 74.4; 90 uW at 1.2 V), 74.9 slow_hot (85.7), 52.8
slow_cold (56.8), 85.4 fast_cold (75.6); at the crossings 106.8 ff 1.08 V 85 C (116.1), 60.4 ss
1.32 V 0 C (56.8), 100.3 ss 1.08 V 85 C bcs (123.2, -19 %), 64.9 ff 1.32 V 0 C wcs (53.7, +21 %):
MN2's Vds and the inversion level move the constant gm R.
MP1's current over Iu/2 (ngspice operating point, schematic): 0.91 (ss 1.08 V 0 C) to 1.13 (ff
1.32 V 0 C wcs), 1.02 typical.
Start-up: MS, a small NMOS diode from vbp to vbn. At zero current vbp sits near vdd and vbn near
vss, so MS conducts and pulls vbn up until the loop takes over (MN4 then carries MP1's current).
Once running, vbp - vbn is -0.34 to +0.23 V over the corners and crossings (ngspice operating
point, schematic), below MS's threshold with body effect: 51 nA at ff, 1.32 V, 0 C with wcs
resistors (0.24 % of Iu; the lower vbn of the W/L 2.5 unit raised it from 14 nA), 3 nA at
fast_cold, nothing measurable at typical.} -900 -1150 0 0 0.25 0.25 {}
T {--- pins ---} -900 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -850 -200 2 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -850 -160 2 0 {name=p2 lab=vss}
C {devices/opin.sym} -800 -120 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} -800 -80 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} -800 -40 0 0 {name=p5 lab=vsum}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPA
l=1u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=vbc}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=vbc}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {MPA: core diode, W 16 L 1 um in 4 fingers of 4 um
(the unit's finger) at Iu/2: 1/8 of the unit's
density, Vsg 0.53 V at ss 1.08 V 85 C bcs, so MN2
keeps its drain 0.38 V over its source.} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MPB
l=1u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l6 lab=vbc}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l7 lab=vbn}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l8 lab=vdd}
T {MPB: 2 x MPA (8 fingers of 4 um),
copies Iu into MN1.} 460 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MPS
l=1u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l10 lab=vbc}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l11 lab=vsum}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l12 lab=vdd}
T {MPS: = MPB, feeds Iu to the vsum
diode MN3.} 860 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MP1
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l15 lab=vbp}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l16 lab=vdd}
T {MP1: the vbp diode, half a PMOS unit
(W 2 L 1 um, as the OTA mirrors it) at Iu/2:
Vsg 0.74 V typical, 0.84 V at ss 1.08 V 85 C bcs.} 1260 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN2
l=1.2u
w=3u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l17 lab=vbc}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l19 lab=ns}
C {devices/lab_pin.sym} 20 0 0 0 {name=l20 lab=vss}
T {MN2: 2 NMOS units (W 3 L 1.2 um, m 2) at Iu/2,
source on R1: the density of K = 4 units at Iu.
Vds 0.40 V at ss 1.08 V 85 C bcs (saturated),
0.60 V typical.} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1
l=1.2u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l21 lab=vbn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l24 lab=vss}
T {MN1: the vbn unit, diode, W 3 um L 1.2 um:
the size every NMOS source mirrors.
Vgs 0.48 V at 25 uA typical.} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN3
l=1u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l25 lab=vsum}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 lab=vsum}
C {devices/lab_pin.sym} 820 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l28 lab=vss}
T {MN3: vsum diode, W 8 L 1 um (one finger) at Iu:
 Vgs = Vth + Vov with Vov about 0.1 V, whose rise
with temperature (1/mobility) offsets Vth's fall: vsum
0.354 V typical, 0.379 slow_hot, 0.384 slow_cold,
0.331 fast_cold, 0.311 to 0.408 at the crossings
(target 0.30-0.42 V).} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN4
l=1u
w=4.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l29 lab=vbp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l30 lab=vsum}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l32 lab=vss}
T {MN4: half of MN3 on vsum, Iu/2 into MP1: W 4.5 um,
since a 4 um finger carries 11 % less than half of
MN3's 8 um finger (typical). At MN3's low density it
stays in saturation at vbp = 0.24 V (ss 1.08 V 85 C bcs).} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R1a
w=1e-6
l=19.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 170 0 0 {name=l33 lab=ns}
C {devices/lab_pin.sym} 0 230 0 0 {name=l34 lab=nr}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=R1b
w=1e-6
l=19.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 290 0 0 {name=l35 lab=nr}
C {devices/lab_pin.sym} 0 350 0 0 {name=l36 lab=vss}
T {R1a, R1b: R1, two rppd W 1 um L 19.8 um in series
(2 x 5.2 kOhm typical, 260 Ohm/sq + heads): sets
Iu = 25.0 uA at typical with MN2 at Iu/2. W 1 um,
not minimum: width error under 1 %. Body at vss.} 40 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 250 0 0 {name=C1
model=cap_cmim
w=55e-6
l=55e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 800 220 0 0 {name=l37 lab=vsum}
C {devices/lab_pin.sym} 800 280 0 0 {name=l38 lab=vss}
T {C1: vsum decoupling, 55 x 55 um MIM = 4.5 pF
(4.1 pF at cap bcs, so >= 4 pF at every corner):
switch charge lands here; MN3 (1/gm ~ 2.5 kOhm)
restores the level in tens of ns.} 840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -150 0 0 {name=MS
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -180 0 0 {name=l39 lab=vbp}
C {devices/lab_pin.sym} -420 -150 0 0 {name=l40 lab=vbp}
C {devices/lab_pin.sym} -380 -120 0 0 {name=l41 lab=vbn}
C {devices/lab_pin.sym} -380 -150 0 0 {name=l42 lab=vss}
T {MS: start-up, NMOS diode W 0.5 um L 1 um from vbp
to vbn. Long L for a low threshold at slow_cold
(it must conduct with vdd - 0.4 V across it at 1.08 V);
narrow so that its leak stays under 20 nA.} -560 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l43 lab=vbp}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1720 0 0 0 {name=CW2 model=cparasitic C=241f spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l45 lab=vbn}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1840 0 0 0 {name=CW3 model=cparasitic C=41f spiceprefix=X}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l47 lab=vsum}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l48 lab=vss}
T {Wire loads on the nets that leave the cell: vbn 241 fF and
vsum 41 fF, their routes inside the drawn INT1 (Magic's
extraction, main at 4cb35b5), which stand for the other
integrator's; vbp 5 fF (estimate; 4.7 fF in INT1).} 1600 60 0 0 0.2 0.2 {}
