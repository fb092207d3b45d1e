muntjac tb_biquad_offset: differential output offset, untrimmed, over the mismatch run (row offset)
* Inputs at vcm through 1 kOhm each; offset_mv is the mean differential output over 6 cycles from 1 us,
* sampled at the rising clk edge (the end of phase 2, where the output is read and INT1's own
* offset is cancelled); offset_other_mv is the same at the falling edge (the end of phase 1, where
* the output holds OTA1's offset, finding R8), printed and not judged (muntjac/offset.py).
.include ../spice/muntjac_biquad.spice

* frame: the supply ramps up from 0 in 200 ns and every node starts at 0 V (a power-up: the
* switched circuit has no DC operating point of its own); clk 0 to vdd, 200 ps edges, through
* 100 Ohm; vcm through 1 kOhm
Vdd vdd 0 pwl(0 0 200n {vdd})
Vclk clks 0 pulse(0 {vdd} 0 200p 200p 24.8n 50n)
Rclk clks clk 100
Vvcm vcms 0 {vcm}
Rvcm vcms vcm 1k

* stimulus: none; both inputs at vcm through their 1 kOhm sources
Vsp sp 0 {vcm}
Vsn sn 0 {vcm}
Rsp sp vinp 1k
Rsn sn vinn 1k

Xdut vdd 0 clk vcm vinp vinn voutp voutn muntjac_biquad

* load: 2 pF on each output
Clp voutp 0 2p
Cln voutn 0 2p

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(voutp) v(voutn)
tran 0.5n 1.35u uic
wrdata offset.txt v(clk) v(voutp) v(voutn)
.endc
.end
