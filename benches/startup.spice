startup: second conversion after a supply ramp
* ------------------------------------------------------------------------------
* startup.spice              conversion after a 10 us supply ramp
* ------------------------------------------------------------------------------

.param  tramp = 10u
.param  ramp_on = 1
vsup    vdd     0 pwl(0 {vdd*(1 - ramp_on)} {tramp} {vdd})
.param  csx = 5p

.include spice/window.spice
.include spice/khucap.spice
.include benches/frontend.spice
.include benches/conversion.spice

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
