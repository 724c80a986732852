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
+    xdut.xsw.exc_hi xdut.xsw.exc_hi_n xdut.xsw.exc_lo xdut.xsw.cb_hi xdut.xsw.cb_hi_n xdut.xsw.cb_lo
+    xdut.xsw.ctp_hi xdut.xsw.ctp_hi_n xdut.xsw.ctp_lo xdut.xsw.ctn_hi xdut.xsw.ctn_hi_n xdut.xsw.ctn_lo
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

* Instants from the first ph1 at which a plate has both sides on. A switch
* counts as on once its gate is 0.3 V away from its off rail.
let gate_on  = 0.3
let gate_off = vdd - 0.3
let exc_both = (v(xdut.xsw.exc_lo) gt gate_on) * (((v(xdut.xsw.exc_hi) gt gate_on) + (v(xdut.xsw.exc_hi_n) lt gate_off)) gt 0)
let cb_both  = (v(xdut.xsw.cb_lo)  gt gate_on) * (((v(xdut.xsw.cb_hi)  gt gate_on) + (v(xdut.xsw.cb_hi_n)  lt gate_off)) gt 0)
let ctp_both = (v(xdut.xsw.ctp_lo) gt gate_on) * (((v(xdut.xsw.ctp_hi) gt gate_on) + (v(xdut.xsw.ctp_hi_n) lt gate_off)) gt 0)
let ctn_both = (v(xdut.xsw.ctn_lo) gt gate_on) * (((v(xdut.xsw.ctn_hi) gt gate_on) + (v(xdut.xsw.ctn_hi_n) lt gate_off)) gt 0)
let overlap  = ((exc_both + cb_both + ctp_both + ctn_both) gt 0) * (time ge t_ph1)
let plate_overlap = floor(mean(overlap)*length(overlap) + 0.5)

echo "step_v = $&step"
echo "t20_ns = $&t20_ns"
echo "t80_ns = $&t80_ns"
echo "sns_up_mv = $&sns_up_mv"
echo "sns_down_mv = $&sns_down_mv"
echo "plate_overlap = $&plate_overlap"
echo "settle_us = $&settle_us"
echo "slew_v_per_us = $&slew_v_per_us"
.endc
.end
