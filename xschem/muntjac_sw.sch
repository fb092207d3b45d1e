v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {muntjac_sw: the switch of the integrators' arrays, a complementary transmission gate between a and b,
closed while en is high (enb low). Ports: a b signal; en enb gate drive; vdd vss supply and bulks.
Eight muntjac_tg units drawn as one fingered gate (same W, L and so the same mismatch statistics as
eight units in parallel, a quarter of the simulator's devices): Ron <= 400 Ohm at 0.5-0.7 V at both
slow corners (row switch_ron, benches/tb_tg_ron.sp), Ron*C ~ 0.4 ns into the 1 pF branches.} -40 -360 0 0 0.3 0.3 {}
T {MN: W 24 um in 8 fingers of 3 um, L 0.4 um (the unit's NMOS, see muntjac_tg:
L 0.4 um for the reverse short-channel effect). Gate ~120 fF.} 60 60 0 0 0.2 0.2 {}
T {MP: W 64 um in 16 fingers of 4 um, L 0.2 um (the unit's PMOS: it carries the
switch at mid-rail and above, R4). Gate ~145 fF.} 60 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN
l=0.4u
w=24u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP
l=0.2u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/iopin.sym} -200 0 2 0 {name=p1 lab=a}
C {devices/iopin.sym} 200 0 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -200 200 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -200 -200 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} 200 -200 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 200 200 0 0 {name=p6 lab=vss}
C {devices/lab_pin.sym} 20 70 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 20 130 0 0 {name=l2 lab=b}
C {devices/lab_pin.sym} -20 100 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l7 lab=enb}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l8 lab=vdd}
