muntjac tb_int2_settle: the drawn INT2 alone settles within its phases, loaded by its next stage (row int2_settling)
* INT2 (muntjac_int2, extracted in signoff/muntjac_int2.toml) with the IP's own bias and phase
* generator. Its input, INT1's output, steps by +/-120 mV per side in phase 1 of cycle 20 while C12
* rests at vcm: C12 takes it when phase 2 begins and INT2 transfers it in that same phase (a step
* of about 130 mV at its output), then drives its next stage in the phase 1 after. Run twice: at
* fs = 20 MHz, then with a clock four times slower and the step in the same cycle, whose
* end-of-phase values are the reference.
* muntjac/settle.py (int2) prints settle_ns and settle01_ns: the last time INT2's differential
* output is outside 0.2 % (0.1 %) of its step, from the rise of the phase, in the transfer phase
* (phase 2) and the read phase after it (phase 1), the worse of the two; nothing if it is still
* outside the band when the early phase opens. INT2 alone has no DC loop, so the two runs start
* the step from slightly different levels: each run's step is taken from its own level.
* Source: the step through 100 Ohm stands in for INT1's output (tb_int_settle runs the two
* integrators together, where INT1 drives C12 in the coupled phase).
* Next stage: INT1's C21 branch (7 units of 149.0 fF a side, its two switches as in muntjac_sc1:
* to INT2's output in phase 1, to vcm in phase 2) into INT1's summing side, which OTA1 holds at its
* level: here vsum; its bottom plate's wiring, 126 fF as the drawn INT1's extraction gives c21lp
* and c21ln (make pex on 1bdb92a); the estimated wire from INT2's output to INT1 (30 fF, as in
* muntjac_biquad).
* The phase lines carry the biquad's estimated wire loads (40 fF).

* frame: the supply ramps up from 0 in 200 ns and every node starts at 0 V (a power-up: the
* switched circuit has no DC operating point of its own); clk 0 to vdd, 200 ps edges, through
* 100 Ohm; vcm through 1 kOhm, decoupled on chip as in the biquad (20 pF)
Vdd vdd 0 pwl(0 0 200n {vdd})
Vclk clks 0 pulse(0 {vdd} 0 200p 200p 24.8n 50n)
Rclk clks clk 100
Vvcm vcms 0 {vcm}
Rvcm vcms vcm 1k
Xcdec vcm 0 cap_cmim w=20e-6 l=20e-6 m=33

* stimulus: INT1's output, +/-120 mV per side at 1010 ns (mid phase 1 of cycle 20), 1 ns edges
Vsp sp 0 pwl(0 {vcm} 1010n {vcm} 1011n {vcm+0.12})
Vsn sn 0 pwl(0 {vcm} 1010n {vcm} 1011n {vcm-0.12})
Rsp sp o1p 100
Rsn sn o1n 100

* the IP's bias and phase generator, the phase lines' wire loads
Xbias vdd 0 vbp vbn vsum muntjac_bias
Xpg vdd 0 clk p1 p1b p2 p2b p1e p1eb p2e p2eb muntjac_phasegen
Cwp1 p1 0 40f
Cwp1b p1b 0 40f
Cwp2 p2 0 40f
Cwp2b p2b 0 40f
Cwp1e p1e 0 40f
Cwp2e p2e 0 40f

Xdut vdd 0 vcm vsum vbp vbn o1p o1n voutp voutn p1 p1b p2 p2b p1e p2e muntjac_int2

* load: INT1's C21 branch on each side (to INT2's output in phase 1, to vcm in phase 2) with its
* bottom plate's wiring, and the wire to INT1
Xs21op voutp c21lp p1 p1b vdd 0 muntjac_sw
Xs21cp vcm c21lp p2 p2b vdd 0 muntjac_sw
XC21p vsum c21lp cap_cmim w=9.915e-6 l=9.915e-6 m=7
Xs21on voutn c21ln p1 p1b vdd 0 muntjac_sw
Xs21cn vcm c21ln p2 p2b vdd 0 muntjac_sw
XC21n vsum c21ln cap_cmim w=9.915e-6 l=9.915e-6 m=7
Cw21lp c21lp 0 126f
Cw21ln c21ln 0 126f
Cw2p voutp 0 30f
Cw2n voutn 0 30f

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
.csparam vcmp={vcm+0.12}
.csparam vcmn={vcm-0.12}
.end
