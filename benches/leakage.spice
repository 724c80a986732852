leakage: conversion with a resistance across the sensor
* ------------------------------------------------------------------------------
* leakage.spice              conversion with a leaking sensor
* ------------------------------------------------------------------------------

vsup    vdd     0 {vdd}
.param  cs    = 3p
.param  csx   = {cs}
.param  rleak = 0

.include spice/window.spice
.include spice/khucap.spice
.include benches/frontend.spice
.include benches/conversion.spice

* leak across the sensor, exc to sns; rleak = 0 leaves it open
rleak   exc     sns    {rleak > 0 ? rleak : 1e30}

.csparam rleak_ohm = {rleak}
.csparam cs_f      = {cs}
.csparam vcm       = {vcm}
.csparam t_ph1ex   = {t_ph1ex}
.csparam t_ph1x    = {t_ph1x}

.control
save vout
let ta    = t_adc
let tb    = t_adc - 1u
let tstop = t_adc + 50n

* kept before the reset, which evaluates rleak_ohm again as 0
let r_ohm = rleak_ohm
let vout_leak_v   = 0
let vout_ref_v    = 0
let early_leak_v  = 0
let early_ref_v   = 0
let gain_v_per_pf = 0

* leaking conversion, at the rleak of the run; the shift 1 us before the
* sample gives the slope of the output ramp
tran 5n $&tstop 0 5n
meas tran vleak find v(vout) at=$&ta
meas tran vleak_early find v(vout) at=$&tb
let const.vout_leak_v  = vleak
let const.early_leak_v = vleak_early

* the same conversion without the leak
alterparam rleak = 0
reset
tran 5n $&tstop 0 5n
meas tran vref find v(vout) at=$&ta
meas tran vref_early find v(vout) at=$&tb
let const.vout_ref_v  = vref
let const.early_ref_v = vref_early

* charge gain from a 1 pF step, no leak
let cs_up = cs_f + 1p
alterparam csx = $&cs_up
reset
tran 5n $&tstop 0 5n
meas tran vup find v(vout) at=$&ta
let const.gain_v_per_pf = vup - const.vout_ref_v

setplot const
let shift_mv       = 1000*(vout_leak_v - vout_ref_v)
let shift_early_mv = 1000*(early_leak_v - early_ref_v)
let t_ph1ex_us = t_ph1ex/1u
let t_ph1x_us  = t_ph1x/1u
let t_ph2_us   = t_ph2/1u
let t_adc_us   = t_adc/1u
let t_early_us = tb/1u

echo "rleak_ohm = $&r_ohm"
echo "vcm_v = $&vcm"
echo "vexc_v = $&vexc"
echo "t_ph1ex_us = $&t_ph1ex_us"
echo "t_ph1x_us = $&t_ph1x_us"
echo "t_ph2_us = $&t_ph2_us"
echo "t_adc_us = $&t_adc_us"
echo "t_early_us = $&t_early_us"
echo "vout_ref_v = $&vout_ref_v"
echo "vout_leak_v = $&vout_leak_v"
echo "gain_v_per_pf = $&gain_v_per_pf"
echo "shift_mv = $&shift_mv"
echo "shift_early_mv = $&shift_early_mv"
.endc
.end
