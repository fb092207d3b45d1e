muntjac tb_tg_ron: on-resistance of the arrays' switch, of one transmission-gate unit and of the summing-node NMOS switch
* Shows the row switch_ron (ron_sw_worst_ohm: the arrays' switch muntjac_sw, eight muntjac_tg units as
* one fingered gate, at 0.5, 0.6 and 0.7 V), ron_tg_worst_ohm (one muntjac_tg unit, as the CMFB
* uses it) and the summing-node switch that the arrays place as a kit NMOS (W 10 um, L 0.2 um) at
* 0.30, 0.35, 0.42 V.
* Method: each switch sits at its signal voltage, fed through 1 kOhm, with its gates at the rails of
* the corner's supply; 1 uA is forced through it and Ron = (v(b) - v(a)) / 1 uA from the operating
* point (a few mV across the switch, so its DC level stays within 5 mV of the target).

* ---- frame: supply of the corner; gates at the rails (en = vdd, enb = vss)
Vdd vdd 0 {vdd}
Vss vss 0 0

* ---- stimulus: the signal level at a, through 1 kOhm; 1 uA from b to a through the switch
V05 s05 0 0.5
R05 s05 a05 1k
I05 0 b05 1u
V06 s06 0 0.6
R06 s06 a06 1k
I06 0 b06 1u
V07 s07 0 0.7
R07 s07 a07 1k
I07 0 b07 1u
V30 s30 0 0.30
R30 s30 a30 1k
I30 0 b30 1u
V35 s35 0 0.35
R35 s35 a35 1k
I35 0 b35 1u
V42 s42 0 0.42
R42 s42 a42 1k
I42 0 b42 1u

* ---- devices under test: the array switch and one TG unit per signal level; the summing-node NMOS
V05s s05s 0 0.5
R05s s05s a05s 1k
I05s 0 b05s 1u
V06s s06s 0 0.6
R06s s06s a06s 1k
I06s 0 b06s 1u
V07s s07s 0 0.7
R07s s07s a07s 1k
I07s 0 b07s 1u
Xsw05 a05s b05s vdd vss vdd vss muntjac_sw
Xsw06 a06s b06s vdd vss vdd vss muntjac_sw
Xsw07 a07s b07s vdd vss vdd vss muntjac_sw
Xtg05 a05 b05 vdd vss vdd vss muntjac_tg
Xtg06 a06 b06 vdd vss vdd vss muntjac_tg
Xtg07 a07 b07 vdd vss vdd vss muntjac_tg
* summing-node switch: kit NMOS, W 10 um in 2 fingers, L 0.2 um, gate at vdd, bulk at vss
Xn30 b30 vdd a30 vss sg13_lv_nmos w=10u l=0.2u ng=2
Xn35 b35 vdd a35 vss sg13_lv_nmos w=10u l=0.2u ng=2
Xn42 b42 vdd a42 vss sg13_lv_nmos w=10u l=0.2u ng=2

* ---- analysis and figures (ngspice stops with an error, printing nothing, if op fails)
.control
op
let ron_tg_0p5_ohm = (v(b05) - v(a05)) / 1e-6
let ron_tg_0p6_ohm = (v(b06) - v(a06)) / 1e-6
let ron_tg_0p7_ohm = (v(b07) - v(a07)) / 1e-6
let ron_tg_worst_ohm = ron_tg_0p5_ohm
if ron_tg_0p6_ohm > ron_tg_worst_ohm
  let ron_tg_worst_ohm = ron_tg_0p6_ohm
end
if ron_tg_0p7_ohm > ron_tg_worst_ohm
  let ron_tg_worst_ohm = ron_tg_0p7_ohm
end
let ron_sw_0p5_ohm = (v(b05s) - v(a05s)) / 1e-6
let ron_sw_0p6_ohm = (v(b06s) - v(a06s)) / 1e-6
let ron_sw_0p7_ohm = (v(b07s) - v(a07s)) / 1e-6
let ron_sw_worst_ohm = ron_sw_0p5_ohm
if ron_sw_0p6_ohm > ron_sw_worst_ohm
  let ron_sw_worst_ohm = ron_sw_0p6_ohm
end
if ron_sw_0p7_ohm > ron_sw_worst_ohm
  let ron_sw_worst_ohm = ron_sw_0p7_ohm
end
let ron_nsw_0p30_ohm = (v(b30) - v(a30)) / 1e-6
let ron_nsw_0p35_ohm = (v(b35) - v(a35)) / 1e-6
let ron_nsw_0p42_ohm = (v(b42) - v(a42)) / 1e-6
print ron_sw_0p5_ohm ron_sw_0p6_ohm ron_sw_0p7_ohm ron_sw_worst_ohm
print ron_tg_0p5_ohm ron_tg_0p6_ohm ron_tg_0p7_ohm ron_tg_worst_ohm
print ron_nsw_0p30_ohm ron_nsw_0p35_ohm ron_nsw_0p42_ohm
.endc
.end
