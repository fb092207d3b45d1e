muntjac tb_int_settle: INT1's output settles within its phases, with the real INT2 as its next stage (rows settling, settling_stretch)
* The whole biquad (INT1 drives C12 into INT2, INT2 drives C21 back: the coupled phases), a 300 mV
* differential input step in phase 1 of cycle 20, while Cin is off the input: Cin takes it when
* phase 2 begins, and INT1 transfers it in the phase 1 after. Run twice: at fs = 20 MHz, then with a clock four
* times slower and the step in the same cycle, whose end-of-phase values are the reference.
* muntjac/settle.py prints settle_ns and settle01_ns: the last time INT1's differential output is
* outside 0.2 % (0.1 %) of its step, from the rise of the phase, in the transfer phase (phase 1)
* and in the read phase that follows (phase 2, driving C12), the worse of the two; likewise
* settle_int2_ns for INT2 (its transfer in that phase 2, its read phase after it, driving C21);
* nothing is printed if an output is still outside the band when the early phase opens.
.include ../spice/muntjac_biquad.spice

* frame: the supply ramps up from 0 in 200 ns and every node starts at 0 V (a power-up: the
* switched circuit has no DC operating point of its own); clk 0 to vdd, 200 ps edges, through
* 100 Ohm; vcm through 1 kOhm
Vdd vdd 0 pwl(0 0 200n {vdd})
Vclk clks 0 pulse(0 {vdd} 0 200p 200p 24.8n 50n)
Rclk clks clk 100
Vvcm vcms 0 {vcm}
Rvcm vcms vcm 1k

* stimulus: +/-150 mV per side at 1010 ns (mid phase 1 of cycle 20), 1 ns edges, through 1 kOhm
Vsp sp 0 pwl(0 {vcm} 1010n {vcm} 1011n {vcm+0.15})
Vsn sn 0 pwl(0 {vcm} 1010n {vcm} 1011n {vcm-0.15})
Rsp sp vinp 1k
Rsn sn vinn 1k

Xdut vdd 0 clk vcm vinp vinn voutp voutn muntjac_biquad

* load: 2 pF on each output
Clp voutp 0 2p
Cln voutn 0 2p

* accuracy: the band is 0.2 % (0.1 %) of a step of about 130 mV, so a tighter reltol than the
* configuration's 1e-3
.options reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(voutp) v(voutn) v(xdut.p1) v(xdut.p1e) v(xdut.p2) v(xdut.p2e) v(xdut.o2p) v(xdut.o2n)
tran 0.05n 1.25u uic
wrdata settle_fast.txt v(clk) v(xdut.p1) v(xdut.p1e) v(xdut.p2) v(xdut.p2e) v(voutp) v(voutn) v(xdut.o2p) v(xdut.o2n)
* the reference: the same sequence with a clock four times slower (period 200 ns)
alter @vclk[pulse] = [ 0 $&vdd 0 200p 200p 99.8n 200n ]
alter @vsp[pwl] = [ 0 $&vcm 4040n $&vcm 4041n $&vcmp ]
alter @vsn[pwl] = [ 0 $&vcm 4040n $&vcm 4041n $&vcmn ]
tran 0.2n 4.7u uic
wrdata settle_slow.txt v(clk) v(xdut.p1) v(xdut.p1e) v(xdut.p2) v(xdut.p2e) v(voutp) v(voutn) v(xdut.o2p) v(xdut.o2n)
.endc
.csparam vdd={vdd}
.csparam vcm={vcm}
.csparam vcmp={vcm+0.15}
.csparam vcmn={vcm-0.15}
.end
