settling: full-scale transfer step, settling and slew
* ------------------------------------------------------------------------------
* settling.spice             transfer settling and output slew
* ------------------------------------------------------------------------------

vsup    vdd     0 {vdd}
.param  cs  = 5p
.param  csx = {cs}
.param  cxl = 0

* bench load at vout, for the load sweep only (0 in sign-off)
cxload  vout    0      {cxl}

.include spice/window.spice
.include spice/khucap.spice
.include benches/frontend.spice
.include benches/conversion.spice

.control
save vout sns
set wr_singlescale
set wr_vecnames
let ta    = t_adc
let te    = t_ph2
let tstop = t_adc + 50n
tran 5n $&tstop 0 5n
wrdata settling_wave.txt v(vout) v(sns)

* levels before the edge and at the ADC sample
let tpre = te - 20n
meas tran vstart find v(vout) at=$&tpre
meas tran vfinal find v(vout) at=$&ta
let step = vfinal - vstart
let band = 0.0005*abs(step)

* last exit from the band, from the transfer edge to the sample
let inwin   = (time ge te) * (time le ta)
let outside = abs(v(vout) - vfinal) gt band
let tlast   = vecmax(inwin * outside * time)
let settle_us = (tlast - te)/1u

* 20 to 80% of the step, t20 the last 20% crossing before t80
let v20 = vstart + 0.2*step
let v80 = vstart + 0.8*step
meas tran t80 when v(vout)=$&v80 cross=1 td=$&te
meas tran t20 when v(vout)=$&v20 cross=last from=$&te to=$&t80
let slew_v_per_us = 0.6*abs(step)/((t80 - t20)/1u)
let t20_ns = (t20 - te)/1n
let t80_ns = (t80 - te)/1n

* sense-node excursion in the first 100 ns of the transfer
let tsns  = te + 100n
meas tran sns_pre find v(sns) at=$&tpre
meas tran sns_max max v(sns) from=$&te to=$&tsns
meas tran sns_min min v(sns) from=$&te to=$&tsns
let sns_up_mv   = 1000*(sns_max - sns_pre)
let sns_down_mv = 1000*(sns_min - sns_pre)

echo "step_v = $&step"
echo "t20_ns = $&t20_ns"
echo "t80_ns = $&t80_ns"
echo "sns_up_mv = $&sns_up_mv"
echo "sns_down_mv = $&sns_down_mv"
echo "settle_us = $&settle_us"
echo "slew_v_per_us = $&slew_v_per_us"
.endc
.end
