rate: sampled output at the fast rate against the corner rate
* ------------------------------------------------------------------------------
* rate.spice                 conversion at the fast rate against 50 kS/s
* ------------------------------------------------------------------------------

vsup    vdd     0 {vdd}
.param  cs      = 3p
.param  csx     = {cs}
.param  fs_fast = 400k
.csparam fs_fast = {fs_fast}

.include spice/window.spice
.include spice/khucap.spice
.include benches/frontend.spice
.include benches/conversion.spice

* Each rate samples its second conversion, so the reset before it starts from a
* full transfer. The fixture's .param and .csparam values are rebuilt from fs by
* reset, and the period is measured on ph2 to show it.
.control
save vout ph2
let v_slow  = 0
let v_fast  = 0
let t_slow  = 0
let t_fast  = 0

* corner rate
setplot const
let ts    = tper + t_adc
let tstop = ts + 50n
let vmid  = vdd/2
tran 5n $&tstop 0 5n
meas tran vs find v(vout) at=$&ts
meas tran edge1 when v(ph2)=$&vmid rise=1
meas tran edge2 when v(ph2)=$&vmid rise=2
let const.v_slow = vs
let const.t_slow = edge2 - edge1

* fast rate
alterparam fs = $&fs_fast
reset
setplot const
let ts    = tper + t_adc
let tstop = ts + 50n
tran 5n $&tstop 0 5n
meas tran vs find v(vout) at=$&ts
meas tran edge1 when v(ph2)=$&vmid rise=1
meas tran edge2 when v(ph2)=$&vmid rise=2
let const.v_fast = vs
let const.t_fast = edge2 - edge1

setplot const
let period_slow_us = t_slow/1u
let period_fast_us = t_fast/1u
let rate_error_mv  = 1000*abs(v_fast - v_slow)
echo "period_slow_us = $&period_slow_us"
echo "period_fast_us = $&period_fast_us"
echo "vout_slow_v = $&v_slow"
echo "vout_fast_v = $&v_fast"
echo "rate_error_mv = $&rate_error_mv"
.endc
.end
