muntjac tb_ota_swing: muntjac_ota's differential gain against its output swing (row ota_swing_gain)
* Shows a_db_0 (small-signal differential gain at 0 V differential output), a_db_120 (the gain at
* +/-120 mV per side, +/-240 mV differential, the lower of the two signs), drop_p_pct and drop_n_pct
* (the drop at each sign, in percent of the gain at 0 V; negative where the gain rises) and
* gain_change_pct (the larger of their magnitudes): the OTA's share of the THD budget.
* Also vmargin_DEVICE_p120_mv and vmargin_DEVICE_n120_mv: |Vds| - Vdsat (the kit model's vdss) of
* each output-stack device at vod = +240 mV and -240 mV, so that a drop names the stack it comes
* from. At +240 mV outp is the high side (its PMOS stack MTp, MCPp squeezed) and outn the low side
* (its NMOS stack MCNn, MB1n, MB2n squeezed); at -240 mV the other way round.
* Method: a DC sweep of the differential input around the input common mode; the gain is
* d(vout)/d(vin) of the differential output, read where the output crosses 0 and +/-240 mV.
* Frame: the supply of the corner; the bias block makes vbp, vbn and vsum; the input common mode
* is vsum, the differential input comes through 1 kOhm per side. The output common mode is held
* at vcm by a bench-only loop (1 GOhm sensing resistors, a gain of 10 onto vcmfb through a 0.16 Hz
* low-pass), which acts at DC as a switched-capacitor CMFB does on average.
* Load: the integrators' output capacitors (2.6 pF per side); at DC they carry no current.

* ---- frame
Vdd vdd 0 {vdd}
Xbias vdd 0 vbp vbn vsum muntjac_bias
Vcm vcmx 0 {vcm}

* ---- stimulus: differential input vid, +vid/2 and -vid/2 about vsum, through 1 kOhm per side
Vid vid 0 0
Ep sp vsum vid 0 0.5
En sn vsum vid 0 -0.5
Rp sp inp 1k
Rn sn inn 1k

* ---- device under test and its load
Xdut vdd 0 inp inn outp outn vcmfb vbp vbn muntjac_ota
Clp outp 0 2.6p
Cln outn 0 2.6p

* ---- bench-only output common-mode hold: vcmfb = vbn + 10 (Vocm - vcm), low-passed
Rs1 outp cms 1G
Rs2 outn cms 1G
Ecm cmd 0 vol='v(vbn) + 10 * (v(cms) - v(vcmx))'
Rf cmd vcmfb 1Meg
Cf vcmfb 0 1u

* ---- analysis and figures: gain A = 500 to 700 at the corners, so +/-1.5 mV of input spans the
* output range; 1 uV steps. A measure that finds no crossing leaves its figures unprinted.
.control
dc Vid -1.5m 1.5m 1u
let vod = v(outp) - v(outn)
let g = deriv(vod)
meas dc g_0 find g when vod=0
meas dc g_p120 find g when vod=0.24
meas dc g_n120 find g when vod=-0.24
let a_db_0 = 20 * log10(g_0)
let g_low = g_p120
if g_n120 < g_p120
  let g_low = g_n120
end
let a_db_120 = 20 * log10(g_low)
let drop_p_pct = (1 - g_p120 / g_0) * 100
let drop_n_pct = (1 - g_n120 / g_0) * 100
* the row's figure: the larger change of the two signs, either way (a gain that rises with the
* swing distorts as one that falls)
let gain_change_pct = abs(drop_p_pct)
if abs(drop_n_pct) > gain_change_pct
  let gain_change_pct = abs(drop_n_pct)
end
print a_db_0 a_db_120 drop_p_pct drop_n_pct gain_change_pct

* output-stack margins: the operating point at each end of the swing
meas dc vid_p120 find v(vid) when vod=0.24
meas dc vid_n120 find v(vid) when vod=-0.24
* keep both levels as variables: the first op makes its own plot current
set vid_p120 = $&vid_p120
set vid_n120 = $&vid_n120
alter vid dc = $vid_p120
op
let vmargin_mtp_p120_mv = (abs(@n.xdut.xmtp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmtp.nsg13_lv_pmos[vdss])) * 1000
let vmargin_mcpp_p120_mv = (abs(@n.xdut.xmcpp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmcpp.nsg13_lv_pmos[vdss])) * 1000
let vmargin_mcnp_p120_mv = (abs(@n.xdut.xmcnp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcnp.nsg13_lv_nmos[vdss])) * 1000
let vmargin_mb1p_p120_mv = (abs(@n.xdut.xmb1p.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmb1p.nsg13_lv_nmos[vdss])) * 1000
let vmargin_mb2p_p120_mv = (abs(@n.xdut.xmb2p.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmb2p.nsg13_lv_nmos[vdss])) * 1000
let vmargin_mtn_p120_mv = (abs(@n.xdut.xmtn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmtn.nsg13_lv_pmos[vdss])) * 1000
let vmargin_mcpn_p120_mv = (abs(@n.xdut.xmcpn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmcpn.nsg13_lv_pmos[vdss])) * 1000
let vmargin_mcnn_p120_mv = (abs(@n.xdut.xmcnn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcnn.nsg13_lv_nmos[vdss])) * 1000
let vmargin_mb1n_p120_mv = (abs(@n.xdut.xmb1n.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmb1n.nsg13_lv_nmos[vdss])) * 1000
let vmargin_mb2n_p120_mv = (abs(@n.xdut.xmb2n.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmb2n.nsg13_lv_nmos[vdss])) * 1000
print vmargin_mtp_p120_mv vmargin_mcpp_p120_mv vmargin_mcnp_p120_mv vmargin_mb1p_p120_mv vmargin_mb2p_p120_mv
print vmargin_mtn_p120_mv vmargin_mcpn_p120_mv vmargin_mcnn_p120_mv vmargin_mb1n_p120_mv vmargin_mb2n_p120_mv
alter vid dc = $vid_n120
op
let vmargin_mtp_n120_mv = (abs(@n.xdut.xmtp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmtp.nsg13_lv_pmos[vdss])) * 1000
let vmargin_mcpp_n120_mv = (abs(@n.xdut.xmcpp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmcpp.nsg13_lv_pmos[vdss])) * 1000
let vmargin_mcnp_n120_mv = (abs(@n.xdut.xmcnp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcnp.nsg13_lv_nmos[vdss])) * 1000
let vmargin_mb1p_n120_mv = (abs(@n.xdut.xmb1p.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmb1p.nsg13_lv_nmos[vdss])) * 1000
let vmargin_mb2p_n120_mv = (abs(@n.xdut.xmb2p.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmb2p.nsg13_lv_nmos[vdss])) * 1000
let vmargin_mtn_n120_mv = (abs(@n.xdut.xmtn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmtn.nsg13_lv_pmos[vdss])) * 1000
let vmargin_mcpn_n120_mv = (abs(@n.xdut.xmcpn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmcpn.nsg13_lv_pmos[vdss])) * 1000
let vmargin_mcnn_n120_mv = (abs(@n.xdut.xmcnn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcnn.nsg13_lv_nmos[vdss])) * 1000
let vmargin_mb1n_n120_mv = (abs(@n.xdut.xmb1n.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmb1n.nsg13_lv_nmos[vdss])) * 1000
let vmargin_mb2n_n120_mv = (abs(@n.xdut.xmb2n.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmb2n.nsg13_lv_nmos[vdss])) * 1000
print vmargin_mtp_n120_mv vmargin_mcpp_n120_mv vmargin_mcnp_n120_mv vmargin_mb1p_n120_mv vmargin_mb2p_n120_mv
print vmargin_mtn_n120_mv vmargin_mcpn_n120_mv vmargin_mcnn_n120_mv vmargin_mb1n_n120_mv vmargin_mb2n_n120_mv
.endc
.end
