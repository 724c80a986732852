settling: full-scale transfer step, settling and slew
* ------------------------------------------------------------------------------
* settling.spice             transfer settling and output slew
* ------------------------------------------------------------------------------

vsup    vdd     0 {vdd}
.param  cs  = 5p
.param  csx = {cs}

.include spice/window.spice
.include spice/khucap.spice
.include benches/frontend.spice
.include benches/conversion.spice

.control
save vout
let ta    = t_adc
let te    = t_ph2
let tstop = t_adc + 50n
tran 5n $&tstop 0 5n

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

* 20 to 80% of the step
let v20 = vstart + 0.2*step
let v80 = vstart + 0.8*step
meas tran t20 when v(vout)=$&v20 cross=1 td=$&te
meas tran t80 when v(vout)=$&v80 cross=1 td=$&te
let slew_v_per_us = 0.6*abs(step)/((t80 - t20)/1u)

echo "step_v = $&step"
echo "settle_us = $&settle_us"
echo "slew_v_per_us = $&slew_v_per_us"
.endc
.end
