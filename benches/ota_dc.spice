ota_dc: OTA quiescent point, transconductance, gain and FVF headroom
* ------------------------------------------------------------------------------
* ota_dc.spice               OTA and bias at DC
* ------------------------------------------------------------------------------

vsup    vdd     0 {vdd}
.param  vid   = 0
.param  vhold = {vrst}
.csparam vcm = {vcm}
.csparam vdd = {vdd}

* bias from the 1 uA reference
biref   vdd     iref i = {iref}
xbias   vdd 0 iref nb pb 0 pd_n bias

* OTA with its own supply ammeter, output held by the bench, and its well
* on the OTA's own filter as in the transfer (vw open)
vmeter  vdd     vdd_ota 0
vinp    inp     0 {vcm}
vinn    inn     0 {vcm - vid}
vout    out     0 {vhold}
xota    vdd_ota 0 inp inn out nb pb vw 0 pd_n ota

.control
save all

* quiescent point
op
let iq_ua  = 1e6*i(vmeter)
let x_headroom_v  = vdd - v(xota.xa)
let f_vsd_v       = v(xota.xa) - v(xota.fa)
let y_headroom_v  = v(xota.ya)
let h_vds_v       = v(xota.ha) - v(xota.ya)
let m1_vsd_v      = v(xota.xb) - v(xota.g3)
echo "iq_ua = $&iq_ua"
echo "x_headroom_v = $&x_headroom_v"
echo "follower_vsd_v = $&f_vsd_v"
echo "y_headroom_v = $&y_headroom_v"
echo "nfollower_vds_v = $&h_vds_v"
echo "m1_vsd_v = $&m1_vsd_v"

* output current against Vid from -60 to 60 mV, out at vrst
dc vinn 0.66 0.54 -0.001
let vd   = vcm - v(inn)
let iout = i(vout)
meas dc i10 find iout when vd=0.01
meas dc i50 find iout when vd=0.05
meas dc in50 find iout when vd=-0.05
let iout_10mv_ua  = 1e6*i10
let iout_50mv_ua  = 1e6*i50
let iout_m50mv_ua = 1e6*in50
echo "iout_10mv_ua = $&iout_10mv_ua"
echo "iout_50mv_ua = $&iout_50mv_ua"
echo "iout_m50mv_ua = $&iout_m50mv_ua"

* Gm and output conductance over the output range
alterparam vid = -0.5m
reset
dc vout 0.45 1.45 0.05
let i_lo = i(vout)
alterparam vid = 0.5m
reset
dc vout 0.45 1.45 0.05
let i_hi = i(vout)
let gm_v   = (i_hi - dc2.i_lo)/1m
let gout_v = -deriv(0.5*(i_hi + dc2.i_lo))
let av_v   = gm_v/gout_v
meas dc gm_mid find gm_v at=0.9
meas dc av_mid find av_v at=0.9
let gm_us        = 1e6*gm_mid
let gm_min_us    = 1e6*vecmin(gm_v)
let gain_db      = db(av_mid)
let gain_min_db  = db(vecmin(av_v))
let gain_droop_pct = 100*(1 - vecmin(av_v)/av_mid)
echo "gm_us = $&gm_us"
echo "gm_min_us = $&gm_min_us"
echo "gain_db = $&gain_db"
echo "gain_min_db = $&gain_min_db"
echo "gain_droop_pct = $&gain_droop_pct"
.endc
.end
