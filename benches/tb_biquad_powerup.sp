muntjac tb_biquad_powerup: the whole biquad wakes from a slow supply ramp with its clock and a tone running (row powerup_wake)
* Design-review F6: a slow ramp once left INT1's output common mode at 0.14 V and the filter at
* -14 dB for good. muntjac/powerup.py prints wake_us, the time from the ramp's end until the 2 MHz
* tone's gain (over a sliding window of one tone period) and the output common mode stay at their
* final values, and prints nothing unless that final state is the filter's own: gain within 0.5 dB
* of 0 dB and output common mode within 20 mV of vcm. Also printed: end_gain_db, end_cm_mv.
.include ../spice/muntjac_biquad.spice

* frame: the supply ramps from 0 to vdd in 2 us (ten times the other benches' ramp), every node at
* 0 V; the clock runs from the start, its driver on the same supply (its high level follows the
* ramp), 200 ps edges, through 100 Ohm; vcm (a reference already up) through 1 kOhm
Vdd vdd 0 pwl(0 0 2u {vdd})
Vck ck 0 pulse(0 1 0 200p 200p 24.8n 50n)
Bclk clks 0 V = v(vdd) * v(ck)
Rclk clks clk 100
Vvcm vcms 0 {vcm}
Rvcm vcms vcm 1k

* stimulus: 2 MHz, 100 mV per side (400 mVpp differential) from the start, each side through 1 kOhm
Vsp sp 0 sin({vcm} 0.1 2meg 0 0 0)
Vsn sn 0 sin({vcm} -0.1 2meg 0 0 0)
Rsp sp vinp 1k
Rsn sn vinn 1k

Xdut vdd 0 clk vcm vinp vinn voutp voutn muntjac_biquad

* load: 2 pF on each output
Clp voutp 0 2p
Cln voutn 0 2p

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(voutp) v(voutn) v(sp) v(sn)
tran 0.5n 3.6u uic
wrdata powerup.txt v(vdd) v(clk) v(sp) v(sn) v(voutp) v(voutn)
.endc
.end
