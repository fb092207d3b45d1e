muntjac tb_sw_ron: on-resistance of the arrays' switch alone (row switch_ron of muntjac_sw)
* The switch muntjac_sw (drawn, extracted in signoff/muntjac_sw.toml) closed as the phase
* generator closes it, en at the corner's supply and enb at 0 V, at the signal levels of the
* arrays' bottom plates: 0.5, 0.6 and 0.7 V. Each instance sits at its level, fed through 1 kOhm,
* and 1 uA is forced through it; Ron = (v(b) - v(a)) / 1 uA from the operating point (a few mV
* across the switch, so its level stays within 5 mV of the target).

* frame: supply of the corner; the gates at the rails
Vdd vdd 0 {vdd}
Vss vss 0 0

* stimulus: each level at a through 1 kOhm; 1 uA from b to a through the switch
V05 s05 0 0.5
R05 s05 a05 1k
I05 0 b05 1u
V06 s06 0 0.6
R06 s06 a06 1k
I06 0 b06 1u
V07 s07 0 0.7
R07 s07 a07 1k
I07 0 b07 1u

* the switch under test at each level
Xsw05 a05 b05 vdd vss vdd vss muntjac_sw
Xsw06 a06 b06 vdd vss vdd vss muntjac_sw
Xsw07 a07 b07 vdd vss vdd vss muntjac_sw

* analysis and figures (ngspice stops with an error, printing nothing, if op fails)
.control
op
let ron_sw_0p5_ohm = (v(b05) - v(a05)) / 1e-6
let ron_sw_0p6_ohm = (v(b06) - v(a06)) / 1e-6
let ron_sw_0p7_ohm = (v(b07) - v(a07)) / 1e-6
let ron_sw_worst_ohm = ron_sw_0p5_ohm
if ron_sw_0p6_ohm > ron_sw_worst_ohm
  let ron_sw_worst_ohm = ron_sw_0p6_ohm
end
if ron_sw_0p7_ohm > ron_sw_worst_ohm
  let ron_sw_worst_ohm = ron_sw_0p7_ohm
end
print ron_sw_0p5_ohm ron_sw_0p6_ohm ron_sw_0p7_ohm ron_sw_worst_ohm
.endc
.end
