settling: full-scale transfer step, settling and slew
* ------------------------------------------------------------------------------
* settling.spice             transfer settling and output slew
* ------------------------------------------------------------------------------

vsup    vdd     0 {vdd}
.param  cs  = 5p
.param  csx = {cs}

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
