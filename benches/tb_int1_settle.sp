muntjac tb_int1_settle: the drawn INT1 alone settles within its phases, loaded by its next stage (row int1_settling)
* INT1 (muntjac_int1, extracted in signoff/muntjac_int1.toml) with the IP's own bias and phase
* generator, a 300 mV differential input step in phase 1 of cycle 20, while Cin is off the input:
* Cin takes it when phase 2 begins, and INT1 transfers it in the phase 1 after and drives its next
* stage in the phase 2 after that. Run twice: at fs = 20 MHz, then with a clock four times slower
* and the step in the same cycle, whose end-of-phase values are the reference.
* muntjac/settle.py (int1) prints settle_ns and settle01_ns: the last time the differential output
* is outside 0.2 % (0.1 %) of its step, from the rise of the phase, in the transfer phase and in the
* read phase, the worse of the two; nothing if it is still outside the band when the early phase
* opens.
* Next stage: INT2's C12 branch (7 units of 149.0 fF a side, its two switches as in muntjac_sc2:
* to INT1's opposite output in phase 2, to vcm in phase 1) into INT2's summing node, which OTA2
* holds at its level: here vsum; the 2 pF pin load; INT2's output, which INT1's C21 samples in
* phase 1, at rest at vcm. The phase lines carry the biquad's estimated wire loads (40 fF); INT2's
* own switch gates are not on them, so the edges are a little faster than in the biquad.

* frame: the supply ramps up from 0 in 200 ns and every node starts at 0 V (a power-up: the
* switched circuit has no DC operating point of its own); clk 0 to vdd, 200 ps edges, through
* 100 Ohm; vcm through 1 kOhm, decoupled on chip as in the biquad (20 pF)
Vdd vdd 0 pwl(0 0 200n {vdd})
Vclk clks 0 pulse(0 {vdd} 0 200p 200p 24.8n 50n)
Rclk clks clk 100
Vvcm vcms 0 {vcm}
Rvcm vcms vcm 1k
Xcdec vcm 0 cap_cmim w=20e-6 l=20e-6 m=33

* stimulus: +/-150 mV per side at 1010 ns (mid phase 1 of cycle 20), 1 ns edges, through 1 kOhm
Vsp sp 0 pwl(0 {vcm} 1010n {vcm} 1011n {vcm+0.15})
Vsn sn 0 pwl(0 {vcm} 1010n {vcm} 1011n {vcm-0.15})
Rsp sp vinp 1k
Rsn sn vinn 1k

* the IP's bias and phase generator, the phase lines' wire loads
Xbias vdd 0 vbp vbn vsum muntjac_bias
Xpg vdd 0 clk p1 p1b p2 p2b p1e p1eb p2e p2eb muntjac_phasegen
Cwp1 p1 0 40f
Cwp1b p1b 0 40f
Cwp2 p2 0 40f
Cwp2b p2b 0 40f
Cwp1e p1e 0 40f
Cwp2e p2e 0 40f

Xdut vdd 0 vcm vsum vbp vbn vinp vinn voutp voutn vcm vcm p1 p1b p2 p2b p1e p2e muntjac_int1

* load: INT2's C12 branch on each side with its bottom plate's wiring (as the drawn INT2
* extracts it), and 2 pF on each output pin
Xs12op voutn c12lp p2 p2b vdd 0 muntjac_sw
Xs12cp vcm c12lp p1 p1b vdd 0 muntjac_sw
XC12p vsum c12lp cap_cmim w=9.915e-6 l=9.915e-6 m=7
Xs12on voutp c12ln p2 p2b vdd 0 muntjac_sw
Xs12cn vcm c12ln p1 p1b vdd 0 muntjac_sw
XC12n vsum c12ln cap_cmim w=9.915e-6 l=9.915e-6 m=7
Cw12lp c12lp 0 133f
Cw12ln c12ln 0 133f
Clp voutp 0 2p
Cln voutn 0 2p

* accuracy: the band is 0.2 % (0.1 %) of a step of about 130 mV, so a tighter reltol than the
* configuration's 1e-3
.options reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(voutp) v(voutn) v(p1) v(p1e) v(p2) v(p2e)
tran 0.05n 1.25u uic
wrdata settle_fast.txt v(clk) v(p1) v(p1e) v(p2) v(p2e) v(voutp) v(voutn)
* the reference: the same sequence with a clock four times slower (period 200 ns)
alter @vclk[pulse] = [ 0 $&vdd 0 200p 200p 99.8n 200n ]
alter @vsp[pwl] = [ 0 $&vcm 4040n $&vcm 4041n $&vcmp ]
alter @vsn[pwl] = [ 0 $&vcm 4040n $&vcm 4041n $&vcmn ]
tran 0.2n 4.7u uic
wrdata settle_slow.txt v(clk) v(p1) v(p1e) v(p2) v(p2e) v(voutp) v(voutn)
.endc
.csparam vdd={vdd}
.csparam vcm={vcm}
.csparam vcmp={vcm+0.15}
.csparam vcmn={vcm-0.15}
.end
