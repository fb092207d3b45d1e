* muntjac_biquad: fully differential switched-capacitor band-pass biquad, fo 2.0 MHz, Q 1, 0 dB,
* fs 20 MHz (clk), two-integrator loop of finite-gain-insensitive integrators.
* Ports: vdd vss; clk (20 MHz, 0 to vdd); vcm (0.6 V reference pin: output common mode and every
*        switched bottom plate's reference); vinp vinn (input, common mode vcm);
*        voutp voutn (band-pass output; valid at the rising edge of clk, the end of phase 2).
* H(z) = kin z^-1 (1 - z^-1) / (1 - (2 - kd - k) z^-1 + (1 - kd) z^-2) from the input sampled at
* the end of phase 2 to the output read at the end of phase 2 one cycle later (muntjac/ratios.py).
* muntjac_int1 is drawn: the sign-off supplies it, extracted from build/gds/muntjac_int1.gds (or its
* schematic spice/muntjac_int1.spice with --schematic); INT2 is included here.
.include muntjac_int2.spice
.subckt muntjac_biquad vdd vss clk vcm vinp vinn voutp voutn
Xbias vdd vss vbp vbn vsum muntjac_bias
Xpg vdd vss clk p1 p1b p2 p2b p1e p1eb p2e p2eb muntjac_phasegen
Xi1 vdd vss vcm vsum vbp vbn vinp vinn voutp voutn o2p o2n p1 p1b p2 p2b p1e p2e muntjac_int1
Xi2 vdd vss vcm vsum vbp vbn voutp voutn o2p o2n p1 p1b p2 p2b p1e p2e muntjac_int2
* vcm decoupling on chip: the bottom plates of ~12 pF switch against it every phase; 20 pF keeps
* the common-mode kick small while the 1 kOhm pin source recharges it (tau 20 ns, a common-mode
* disturbance only: both halves draw alike).
Xcdec vcm vss cap_cmim w=20e-6 l=20e-6 m=33
* estimated wire loads of the long nets: outputs to the pins and across both integrators, phases
Xwop voutp vss cparasitic C=40f
Xwon voutn vss cparasitic C=40f
Xw2p o2p vss cparasitic C=30f
Xw2n o2n vss cparasitic C=30f
* the bias line vbn from the bias to both integrators (the bias cell carries the 241 fF of an
* integrator's own vbn wiring, as INT1's extraction has it)
Xwvbn vbn vss cparasitic C=40f
* the phase nets between the phase generator and the integrators (as in tb_phasegen); each array
* carries its own share
Xwp1 p1 vss cparasitic C=40f
Xwp1b p1b vss cparasitic C=40f
Xwp2 p2 vss cparasitic C=40f
Xwp2b p2b vss cparasitic C=40f
Xwp1e p1e vss cparasitic C=40f
Xwp2e p2e vss cparasitic C=40f
.ends muntjac_biquad
