muntjac tb_bias_startup: the constant-gm bias reaches its current from a dead start (row bias_startup)
* The supply ramps from 0 to vdd in 1 us, and in a second run in 1 ms; every node starts at 0 V (uic).
* The bias cell's supply current (through the 0 V meter Vmeter in series with its vdd pin) is written
* with the supply to bias_ramp_1us.txt and bias_ramp_1ms.txt. A unit NMOS diode (W 3 L 1.2 um) and
* the law's reference rppd (W 1 L 17.6 um; the bias's R1 is two 19.8 um pieces of the same rppd,
* carrying Iu/2) are characterised at the same corner (bias_law.txt), from which
* muntjac/startup.py takes the constant-gm design value (gm * R = 0.911) and prints start_us for each
* ramp: the last entry into the 2 % band after the ramp's end, clamped at 0, and only if the final
* current is within 30 % of the design value (else nothing, and the row fails). The deck also prints
* vsum_v, the summing-node reference 18.5 us after the 1 us ramp.

* ---- frame: the supply ramp (tramp: 1 us, then 1 ms) and the meter
.param tramp=1u
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vmeter vdd vddb 0

* ---- the bias cell
Xb vddb 0 vbp vbn vsum muntjac_bias

* ---- load: its next stages as in the biquad
* vbp: each OTA's MPN (W 2 um, L 1 um, feeding its NMOS cascode bias): 4 um of L 1 um PMOS gate
* (source, drain, bulk at vdd)
XLp vdd vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=1
* vbn: each OTA's MBL (3 um), MBP (1.5 um) and bottom sources MB2p, MB2n (3 um each): 21 um of
* L 1.2 um NMOS gate for the two OTAs (source, drain, bulk at 0); the CMFBs' vbn is a switched
* reference (below)
XLn 0 vbn 0 0 sg13_lv_nmos w=21u l=1.2u ng=7 m=1
* the two CMFBs' sampling capacitors being refreshed to vbn (one pair each at any time): 4 x 0.15 pF
XLc vbn 0 cap_cmim w=20e-6 l=20e-6 m=1
* the summing-node switches on vsum: their drain junctions, about 8 x 10 um of NMOS (off: gate and bulk at 0)
XLs vsum 0 vsum 0 sg13_lv_nmos w=80u l=0.2u ng=16 m=1

* ---- the law's reference devices at this corner: the unit NMOS diode and the reference rppd
Iref 0 gref 25u
XMref gref gref 0 0 sg13_lv_nmos w=3u l=1.2u ng=1 m=1
Vrref rr 0 0.12
* L 17.6 um: the length at which the unit diode's gm times R is startup.py's 0.911 at typical, at
* the bias's typical Iu (with the W 3 L 1.2 um unit the W 2 L 1 um unit's 19.5 um no longer gives
* 0.911 there)
XRref rr 0 0 rppd w=1e-6 l=17.6e-6 m=1 b=0

* ---- analysis: the law (dc sweep), then both ramps (uic: every node at 0 V)
.control
set wr_singlescale
set wr_vecnames
dc iref 5u 60u 0.25u
wrdata bias_law.txt v(gref) v(rr) i(vrref)
save v(vddb) i(vmeter) v(vsum)
tran 10n 20u 0 20n uic
wrdata bias_ramp_1us.txt v(vddb) i(vmeter)
* the summing-node reference once settled (target 0.30 to 0.42 V)
meas tran vsum_v find v(vsum) at=19.5u
alterparam tramp=1m
reset
tran 100n 1.02m 0 50n uic
wrdata bias_ramp_1ms.txt v(vddb) i(vmeter)
.endc
.end
