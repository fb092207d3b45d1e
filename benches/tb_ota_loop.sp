muntjac tb_ota_loop: differential loop gain of each OTA in the integrators' real networks, phases held (row ota_stability)
* Shows pm_deg (row ota_stability, each value judged, the worst counts) and ugf_mhz for 8 cases: the
* whole loop of the biquad (muntjac_sc1 and muntjac_sc2 with both OTAs and both CMFBs, wired as in
* spice/muntjac_int1.spice and muntjac_int2.spice) with its phases held static in phase 1 or in
* phase 2, 1 pF or 5 pF on the output pins (the next stage's range), broken once at OTA1's inputs
* and once at OTA2's. One circuit, the cases set by parameters (alterparam, reset): sixteen
* operating points of one loop cost far less than one of eight loops side by side. Each phase couples the two OTAs (phase 2: INT1 drives C12 into INT2's node b2;
* phase 1: INT2 drives C21 into INT1's node b1), so every case is the coupled network.
* Also a_db (DC differential gain, open loop, output common mode held), gm_ms (short-circuit
* transconductance), cin_ff and cin_100mhz_ff (the capacitance of one input at 1 MHz and 100 MHz,
* differential drive, open loop, common mode held) and the OTA's supply current and power.
* The arrays' switches are the real transmission gates with their gates held; nodes that no switch
* ties in the held phase get their DC level through 1 MOhm to vsum, as the switches leave them in
* operation: the summing-node ports x, and the arrays' inner nodes b1 and b2 by their hierarchical
* names (left to leakage, INT2's l2-b2 node sat at 0.72 V and starved the NMOS switch joining it);
* high-pass corners far below the loop's crossover. .nodeset starts the bias on its working state.
* Method: Tian's (Middlebrook's general feedback theorem): at the inputs of the broken OTA a
* differential voltage source in series, then a differential current into the network side, two
* AC runs; T = (Tv Ti - 1) / (Tv + Ti + 2); pm_deg = 180 + phase(T) where |T| falls through 1.
* Common mode: each CMFB's node vcmfb has no DC path with its phases held, so a bench fixture sets
* its DC level to the switched capacitors' steady state, vcmfb = vbn + vocm - vcm, through 1 MOhm.
* The open-loop OTA's output common mode is held by the same fixture.
* Bias: the IP's own bias block (muntjac_bias) makes vbp, vbn and the summing-node reference vsum.

* ---- frame: supply of the corner; the bias block; vcm through 1 kOhm, decoupled on chip as in
* the biquad (20 pF); the phases held static through 100 Ohm: hp = 1 holds phase 1, hp = 2 phase 2
* (each early phase with its phase)
.param hp=1 cl=1e-12 vj1=1 ij1=0 vj2=0 ij2=0
Vdd vdd 0 {vdd}
Xbias vdd 0 vbp vbn vsum muntjac_bias
Vvcm vcms 0 {vcm}
Rvcm vcms vcm 1k
Xcdec vcm 0 cap_cmim w=20e-6 l=20e-6 m=33
Va1 a1s 0 {hp == 1 ? vdd : 0}
Ra1 a1s a1 100
Va1b a1bs 0 {hp == 1 ? 0 : vdd}
Ra1b a1bs a1b 100
Va2 a2s 0 {hp == 2 ? vdd : 0}
Ra2 a2s a2 100
Va2b a2bs 0 {hp == 2 ? 0 : vdd}
Ra2b a2bs a2b 100
* starting levels of each OTA's local reference and NMOS cascode-gate replica (without them the
* operating point at slow_cold failed, and with the triode replicas at typical too), about their
* values at every corner; a start for vcp and rp as well made fast_cold's fail
.nodeset v(xota1.vbpl)={vdd-0.5} v(xota1.tl)=0.88 v(xota1.vcn)=0.53 v(xota1.rn)=0.27 v(xota2.vbpl)={vdd-0.5} v(xota2.tl)=0.88 v(xota2.vcn)=0.53 v(xota2.rn)=0.27 v(xa.vbpl)={vdd-0.5} v(xa.tl)=0.88 v(xa.vcn)=0.53 v(xa.rn)=0.27 v(xg.vbpl)={vdd-0.5} v(xg.tl)=0.88 v(xg.vcn)=0.53 v(xg.rn)=0.27 v(xc.vbpl)={vdd-0.5} v(xc.tl)=0.88 v(xc.vcn)=0.53 v(xc.rn)=0.27
.nodeset v(vbn)=0.5 v(vbp)=0.5 v(vsum)=0.36 v(cmfb_a)=0.53 v(oa_p)=0.6 v(oa_n)=0.6 v(cmfb_c)=0.53 v(oc_p)=0.6 v(oc_n)=0.6
* and of the loop's outputs, CMFB gates and summing nodes (without them a phase-2 case at slow_cold
* reached its operating point only by ngspice's transient fallback, with the OTA's tail at 46 units)
.nodeset v(o1p)=0.6 v(o1n)=0.6 v(o2p)=0.6 v(o2n)=0.6 v(vcmfb1)=0.53 v(vcmfb2)=0.53 v(x1p)=0.36 v(x1n)=0.36 v(x2p)=0.36 v(x2n)=0.36

* DC level of a CMFB's vcmfb with its phases held (the switched capacitors' steady state)
.subckt cmdc op on vcmfb vbn vcm
Bdc e 0 v = v(vbn) + 0.5 * (v(op) + v(on)) - v(vcm)
Rdc e vcmfb 1Meg
.ends cmdc

* ---- the biquad's loop, as in muntjac_int1 and muntjac_int2; g* are the OTAs' gates, x* the
* arrays' summing-node ports, joined through the injection sources. The filter's input sits at vcm
* behind its 1 kOhm sources.
Rip vinp vcm 1k
Rin vinn vcm 1k
Xsc1 vdd 0 vcm vsum vinp vinn o1p o1n o2p o2n x1p x1n a1 a1b a2 a2b a1 a2 muntjac_sc1
Xota1 vdd 0 g1n g1p o1p o1n vcmfb1 vbp vbn muntjac_ota
Xcm1 vdd 0 o1p o1n vcmfb1 vcm vbn a1 a1b a2 a2b muntjac_cmfb
Xdc1 o1p o1n vcmfb1 vbn vcm cmdc
Rx1p x1p vsum 1Meg
Rx1n x1n vsum 1Meg
Rb1p xsc1.b1p vsum 1Meg
Rb1n xsc1.b1n vsum 1Meg
Xsc2 vdd 0 vcm vsum o1p o1n o2p o2n x2p x2n a1 a1b a2 a2b a1 a2 muntjac_sc2
Xota2 vdd 0 g2n g2p o2p o2n vcmfb2 vbp vbn muntjac_ota
Xcm2 vdd 0 o2p o2n vcmfb2 vcm vbn a2 a2b a1 a1b muntjac_cmfb
Xdc2 o2p o2n vcmfb2 vbn vcm cmdc
Rx2p x2p vsum 1Meg
Rx2n x2n vsum 1Meg
Rb2p xsc2.b2p vsum 1Meg
Rb2n xsc2.b2n vsum 1Meg
* the break at each OTA's inputs: a differential voltage in series (vj) and a differential current
* into the network side (ij); both zero at the OTA not broken (a wire and an open)
Vz1p g1p x1p dc 0 ac {vj1}
Vz1n g1n x1n dc 0 ac {vj1} 180
Iz1p 0 x1p dc 0 ac {ij1}
Iz1n 0 x1n dc 0 ac {ij1} 180
Vz2p g2p x2p dc 0 ac {vj2}
Vz2n g2n x2n dc 0 ac {vj2} 180
Iz2p 0 x2p dc 0 ac {ij2}
Iz2n 0 x2n dc 0 ac {ij2} 180
* load: the output pins' next stage (1 or 5 pF per side)
Clp o1p 0 {cl}
Cln o1n 0 {cl}

* ---- open-loop gain and power: one OTA, inputs at vsum with a differential signal through 1 kOhm,
* 2 pF + Cm + CMFB load per side, common mode held; own supply branch for its current.
Vida vddx_a vdd 0
Xa vddx_a 0 ia_p ia_n oa_p oa_n cmfb_a vbp vbn muntjac_ota
Xha oa_p oa_n cmfb_a vbn vcm cmdc
Vap sa_p vsum dc 0 ac 0.5
Van sa_n vsum dc 0 ac 0.5 180
Rap sa_p ia_p 1k
Ran sa_n ia_n 1k
Cla_p oa_p 0 2.6p
Cla_n oa_n 0 2.6p
* ---- input capacitance: one more OTA as Xa (2.6 pF per side, common mode held), its inputs
* straight on sources about vsum, +1/2 and -1/2 V (Xa and Xg share their inputs: their sources'
* current counts two OTAs)
Vcp ic_p vsum dc 0 ac 0.5
Vcn ic_n vsum dc 0 ac 0.5 180
Xc vdd 0 ic_p ic_n oc_p oc_n cmfb_c vbp vbn muntjac_ota
Xhc oc_p oc_n cmfb_c vbn vcm cmdc
Clc_p oc_p 0 2.6p
Clc_n oc_n 0 2.6p
* ---- transconductance: outputs held at vcm (short circuit); vcmfb from the held OTA Xa, so that
* its currents balance as Xa's do; the same input signal
Xg vdd 0 ia_p ia_n og_p og_n cmfb_a vbp vbn muntjac_ota
Vgp og_p 0 {vcm}
Vgn og_n 0 {vcm}

* ---- analysis and figures: for each case run A injects voltage, run B current (plots ac1, ac2
* for k1 up to ac15, ac16 for k8); the figures need both. A case whose loop gain never falls
* through 1 prints no pm_deg (ngspice reports the failed measure).
.control
op
let ota_idd_ma = -i(vida) * 1e3
let ota_power_mw = -i(vida) * v(vdd) * 1e3
let vsum_v = v(vsum)
print ota_idd_ma ota_power_mw vsum_v
* k1: phase 1 held (INT1 integrates, INT2 drives C21 into b1) - 1 pF on the pins - broken at OTA1
alterparam hp=1
alterparam cl=1e-12
alterparam vj1=1
alterparam ij1=0
alterparam vj2=0
alterparam ij2=0
reset
ac dec 20 1e4 3e9
alterparam vj1=0
alterparam ij1=1
reset
ac dec 20 1e4 3e9
let tv = -(ac1.v(x1p) - ac1.v(x1n)) / (ac1.v(g1p) - ac1.v(g1n))
let iota = ac2.i(vz1n) - ac2.i(vz1p)
let ti = (2 - iota) / iota
let t_k1 = (tv * ti - 1) / (tv + ti + 2)
let tdb_k1 = db(t_k1)
let tph_k1 = 180 / pi * cph(t_k1)
meas ac ugf_k1 when tdb_k1=0 fall=1
meas ac ph_k1 find tph_k1 when tdb_k1=0 fall=1
echo case k1: phase 1 held (INT1 integrates, INT2 drives C21 into b1) - 1 pF on the pins - broken at OTA1
unlet pm_deg ugf_mhz
let pm_deg = 180 + ph_k1
let ugf_mhz = ugf_k1 / 1e6
print pm_deg ugf_mhz
* a_db, gm_ms and cin_ff of the open-loop OTA from run ac1 (its differential input is 1 V)
let ga = mag(ac1.v(oa_p) - ac1.v(oa_n))
let gmx = mag(ac1.i(vgp) - ac1.i(vgn))
let cinx = abs(imag(ac1.i(vcp))) / (2 * pi * ac1.frequency * 0.5)
meas ac a_lin find ga at=1e4
meas ac gm_s find gmx at=1e4
meas ac cin_f find cinx at=1e6
meas ac cin_hf find cinx at=1e8
let a_db = 20 * log10(a_lin)
let gm_ms = gm_s * 1e3
let cin_ff = cin_f * 1e15
let cin_100mhz_ff = cin_hf * 1e15
print a_db gm_ms cin_ff cin_100mhz_ff
* k2: phase 1 held (INT1 integrates, INT2 drives C21 into b1) - 1 pF on the pins - broken at OTA2
alterparam hp=1
alterparam cl=1e-12
alterparam vj2=1
alterparam ij2=0
alterparam vj1=0
alterparam ij1=0
reset
ac dec 20 1e4 3e9
alterparam vj2=0
alterparam ij2=1
reset
ac dec 20 1e4 3e9
let tv = -(ac3.v(x2p) - ac3.v(x2n)) / (ac3.v(g2p) - ac3.v(g2n))
let iota = ac4.i(vz2n) - ac4.i(vz2p)
let ti = (2 - iota) / iota
let t_k2 = (tv * ti - 1) / (tv + ti + 2)
let tdb_k2 = db(t_k2)
let tph_k2 = 180 / pi * cph(t_k2)
meas ac ugf_k2 when tdb_k2=0 fall=1
meas ac ph_k2 find tph_k2 when tdb_k2=0 fall=1
echo case k2: phase 1 held (INT1 integrates, INT2 drives C21 into b1) - 1 pF on the pins - broken at OTA2
unlet pm_deg ugf_mhz
let pm_deg = 180 + ph_k2
let ugf_mhz = ugf_k2 / 1e6
print pm_deg ugf_mhz
* k3: phase 1 held (INT1 integrates, INT2 drives C21 into b1) - 5 pF on the pins - broken at OTA1
alterparam hp=1
alterparam cl=5e-12
alterparam vj1=1
alterparam ij1=0
alterparam vj2=0
alterparam ij2=0
reset
ac dec 20 1e4 3e9
alterparam vj1=0
alterparam ij1=1
reset
ac dec 20 1e4 3e9
let tv = -(ac5.v(x1p) - ac5.v(x1n)) / (ac5.v(g1p) - ac5.v(g1n))
let iota = ac6.i(vz1n) - ac6.i(vz1p)
let ti = (2 - iota) / iota
let t_k3 = (tv * ti - 1) / (tv + ti + 2)
let tdb_k3 = db(t_k3)
let tph_k3 = 180 / pi * cph(t_k3)
meas ac ugf_k3 when tdb_k3=0 fall=1
meas ac ph_k3 find tph_k3 when tdb_k3=0 fall=1
echo case k3: phase 1 held (INT1 integrates, INT2 drives C21 into b1) - 5 pF on the pins - broken at OTA1
unlet pm_deg ugf_mhz
let pm_deg = 180 + ph_k3
let ugf_mhz = ugf_k3 / 1e6
print pm_deg ugf_mhz
* k4: phase 1 held (INT1 integrates, INT2 drives C21 into b1) - 5 pF on the pins - broken at OTA2
alterparam hp=1
alterparam cl=5e-12
alterparam vj2=1
alterparam ij2=0
alterparam vj1=0
alterparam ij1=0
reset
ac dec 20 1e4 3e9
alterparam vj2=0
alterparam ij2=1
reset
ac dec 20 1e4 3e9
let tv = -(ac7.v(x2p) - ac7.v(x2n)) / (ac7.v(g2p) - ac7.v(g2n))
let iota = ac8.i(vz2n) - ac8.i(vz2p)
let ti = (2 - iota) / iota
let t_k4 = (tv * ti - 1) / (tv + ti + 2)
let tdb_k4 = db(t_k4)
let tph_k4 = 180 / pi * cph(t_k4)
meas ac ugf_k4 when tdb_k4=0 fall=1
meas ac ph_k4 find tph_k4 when tdb_k4=0 fall=1
echo case k4: phase 1 held (INT1 integrates, INT2 drives C21 into b1) - 5 pF on the pins - broken at OTA2
unlet pm_deg ugf_mhz
let pm_deg = 180 + ph_k4
let ugf_mhz = ugf_k4 / 1e6
print pm_deg ugf_mhz
* k5: phase 2 held (INT1 drives C12 into b2 and Cd, INT2 integrates) - 1 pF on the pins - broken at OTA1
alterparam hp=2
alterparam cl=1e-12
alterparam vj1=1
alterparam ij1=0
alterparam vj2=0
alterparam ij2=0
reset
ac dec 20 1e4 3e9
alterparam vj1=0
alterparam ij1=1
reset
ac dec 20 1e4 3e9
let tv = -(ac9.v(x1p) - ac9.v(x1n)) / (ac9.v(g1p) - ac9.v(g1n))
let iota = ac10.i(vz1n) - ac10.i(vz1p)
let ti = (2 - iota) / iota
let t_k5 = (tv * ti - 1) / (tv + ti + 2)
let tdb_k5 = db(t_k5)
let tph_k5 = 180 / pi * cph(t_k5)
meas ac ugf_k5 when tdb_k5=0 fall=1
meas ac ph_k5 find tph_k5 when tdb_k5=0 fall=1
echo case k5: phase 2 held (INT1 drives C12 into b2 and Cd, INT2 integrates) - 1 pF on the pins - broken at OTA1
unlet pm_deg ugf_mhz
let pm_deg = 180 + ph_k5
let ugf_mhz = ugf_k5 / 1e6
print pm_deg ugf_mhz
* k6: phase 2 held (INT1 drives C12 into b2 and Cd, INT2 integrates) - 1 pF on the pins - broken at OTA2
alterparam hp=2
alterparam cl=1e-12
alterparam vj2=1
alterparam ij2=0
alterparam vj1=0
alterparam ij1=0
reset
ac dec 20 1e4 3e9
alterparam vj2=0
alterparam ij2=1
reset
ac dec 20 1e4 3e9
let tv = -(ac11.v(x2p) - ac11.v(x2n)) / (ac11.v(g2p) - ac11.v(g2n))
let iota = ac12.i(vz2n) - ac12.i(vz2p)
let ti = (2 - iota) / iota
let t_k6 = (tv * ti - 1) / (tv + ti + 2)
let tdb_k6 = db(t_k6)
let tph_k6 = 180 / pi * cph(t_k6)
meas ac ugf_k6 when tdb_k6=0 fall=1
meas ac ph_k6 find tph_k6 when tdb_k6=0 fall=1
echo case k6: phase 2 held (INT1 drives C12 into b2 and Cd, INT2 integrates) - 1 pF on the pins - broken at OTA2
unlet pm_deg ugf_mhz
let pm_deg = 180 + ph_k6
let ugf_mhz = ugf_k6 / 1e6
print pm_deg ugf_mhz
* k7: phase 2 held (INT1 drives C12 into b2 and Cd, INT2 integrates) - 5 pF on the pins - broken at OTA1
alterparam hp=2
alterparam cl=5e-12
alterparam vj1=1
alterparam ij1=0
alterparam vj2=0
alterparam ij2=0
reset
ac dec 20 1e4 3e9
alterparam vj1=0
alterparam ij1=1
reset
ac dec 20 1e4 3e9
let tv = -(ac13.v(x1p) - ac13.v(x1n)) / (ac13.v(g1p) - ac13.v(g1n))
let iota = ac14.i(vz1n) - ac14.i(vz1p)
let ti = (2 - iota) / iota
let t_k7 = (tv * ti - 1) / (tv + ti + 2)
let tdb_k7 = db(t_k7)
let tph_k7 = 180 / pi * cph(t_k7)
meas ac ugf_k7 when tdb_k7=0 fall=1
meas ac ph_k7 find tph_k7 when tdb_k7=0 fall=1
echo case k7: phase 2 held (INT1 drives C12 into b2 and Cd, INT2 integrates) - 5 pF on the pins - broken at OTA1
unlet pm_deg ugf_mhz
let pm_deg = 180 + ph_k7
let ugf_mhz = ugf_k7 / 1e6
print pm_deg ugf_mhz
* k8: phase 2 held (INT1 drives C12 into b2 and Cd, INT2 integrates) - 5 pF on the pins - broken at OTA2
alterparam hp=2
alterparam cl=5e-12
alterparam vj2=1
alterparam ij2=0
alterparam vj1=0
alterparam ij1=0
reset
ac dec 20 1e4 3e9
alterparam vj2=0
alterparam ij2=1
reset
ac dec 20 1e4 3e9
let tv = -(ac15.v(x2p) - ac15.v(x2n)) / (ac15.v(g2p) - ac15.v(g2n))
let iota = ac16.i(vz2n) - ac16.i(vz2p)
let ti = (2 - iota) / iota
let t_k8 = (tv * ti - 1) / (tv + ti + 2)
let tdb_k8 = db(t_k8)
let tph_k8 = 180 / pi * cph(t_k8)
meas ac ugf_k8 when tdb_k8=0 fall=1
meas ac ph_k8 find tph_k8 when tdb_k8=0 fall=1
echo case k8: phase 2 held (INT1 drives C12 into b2 and Cd, INT2 integrates) - 5 pF on the pins - broken at OTA2
unlet pm_deg ugf_mhz
let pm_deg = 180 + ph_k8
let ugf_mhz = ugf_k8 / 1e6
print pm_deg ugf_mhz
.endc
.end
