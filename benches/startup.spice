startup: second conversion after a supply ramp
* ------------------------------------------------------------------------------
* startup.spice              conversion after a 10 us supply ramp
* ------------------------------------------------------------------------------

.param  tramp = 10u
.param  ramp_on = 1
vsup    vdd     0 pwl(0 {vdd*(1 - ramp_on)} {tramp} {vdd})
.param  csx = 5p

* normal conversion, self-test and mux off
vst_en  st_en_d 0 0
vst_up  st_up_d 0 0
vst_dn  st_dn_d 0 0
vtsel0  tsel0_d 0 0
vtsel1  tsel1_d 0 0
vten    ten_d   0 0

.include spice/window.spice
.include spice/khucap.spice
.include benches/frontend.spice

* front end
xdut    vdd 0 iref vcm vrst vexc exc sns vout ph1 ph1e ph2 strobe vthl vthh
+       st_en st_up st_dn cmp_hi cmp_lo tsel0 tsel1 ten atest khucap

.control
save vout
let ts    = tper + t_adc
let tstop = ts + 50n
let v_ramp  = 0
let v_ready = 0

* clocks run from t = 0 while the supply ramps
tran 5n $&tstop 0 5n
meas tran vs find v(vout) at=$&ts
let const.v_ramp = vs

* the same conversion from a settled supply
alterparam ramp_on = 0
reset
tran 5n $&tstop 0 5n
meas tran vs find v(vout) at=$&ts
let const.v_ready = vs

setplot const
let error_mv = 1000*abs(v_ramp - v_ready)
echo "vout_ramp_v = $&v_ramp"
echo "vout_settled_v = $&v_ready"
echo "error_mv = $&error_mv"
.endc
.end
