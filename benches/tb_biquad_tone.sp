muntjac tb_biquad_tone: the whole biquad passes a 400 mVpp differential 2 MHz tone (rows gain_midband, thd, power, function_typical, thd_stretch)
* Prints gain_db (output tone over the source EMF's tone, once-a-cycle samples at the rising clk
* edge), phase_deg, thd_db, hd2_db and hd3_db (muntjac/tone.py, the post script), power_mw (supply).
.include ../spice/muntjac_biquad.spice

* frame: the supply ramps up from 0 in 200 ns and every node starts at 0 V (a power-up: the
* switched circuit has no DC operating point of its own); clk 0 to vdd, 200 ps edges, through
* 100 Ohm; vcm through 1 kOhm
Vdd vdd 0 pwl(0 0 200n {vdd})
Vclk clks 0 pulse(0 {vdd} 0 200p 200p 24.8n 50n)
Rclk clks clk 100
Vvcm vcms 0 {vcm}
Rvcm vcms vcm 1k

* stimulus: 2 MHz, 100 mV per side (400 mVpp differential), each side through 1 kOhm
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
save v(clk) v(voutp) v(voutn) v(sp) v(sn) i(vdd)
tran 0.5n 4.2u uic
* supply power over whole clock cycles (the 40 cycles that the tone is measured on)
meas tran idd avg i(vdd) from=2u to=4u
let power_mw = -idd * vdd_supply * 1e3
print power_mw
wrdata tone.txt v(clk) v(sp) v(sn) v(voutp) v(voutn)
.endc
.csparam vdd_supply={vdd}
.end
