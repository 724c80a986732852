wakeup: first conversion after power-down against the settled one
* ------------------------------------------------------------------------------
* wakeup.spice               first conversion after power-down
* ------------------------------------------------------------------------------

vsup    vdd     0 {vdd}
.param  cs  = 5p
.param  csx = {cs}

.include spice/window.spice
.include spice/khucap.spice
.include benches/frontend.spice
.include benches/conversion.spice

* pd from the middle of the second transfer to the start of the fifth reset,
* with the clocks stopped and the levels and iref off in between
.param  t_sleep      = {1.75*tper}
.param  t_wake       = {4*tper + t_ph1}
.param  sleep_levels = 1
.param  sleep_clocks = 1
.csparam t_wake      = {t_wake}

.control
save vout vsup#branch xdut.xsw.exc_hi xdut.xsw.exc_hi_n xdut.xsw.exc_lo xdut.xsw.cb_hi xdut.xsw.cb_hi_n xdut.xsw.cb_lo
+    xdut.xsw.ctp_hi xdut.xsw.ctp_hi_n xdut.xsw.ctp_lo xdut.xsw.ctn_hi xdut.xsw.ctn_hi_n xdut.xsw.ctn_lo
let ts      = 4*tper + t_adc
let tstop   = ts + 50n
let v_wake  = 0
let v_ready = 0
let plate_overlap = 0
let wake_energy_pj = 0

tran 5n $&tstop 0 5n
meas tran vs find v(vout) at=$&ts
let const.v_wake = vs

* energy from pd falling to the sample, iref included
meas tran qsup integ i(vsup) from=$&t_wake to=$&ts
let const.wake_energy_pj = -1e12*qsup*vdd

* Instants from the first ph1 at which a plate has both sides on, through pd
* rising and falling. A switch counts as on once its gate is 0.3 V away from
* its off rail.
let gate_on  = 0.3
let gate_off = vdd - 0.3
let exc_both = (v(xdut.xsw.exc_lo) gt gate_on) * (((v(xdut.xsw.exc_hi) gt gate_on) + (v(xdut.xsw.exc_hi_n) lt gate_off)) gt 0)
let cb_both  = (v(xdut.xsw.cb_lo)  gt gate_on) * (((v(xdut.xsw.cb_hi)  gt gate_on) + (v(xdut.xsw.cb_hi_n)  lt gate_off)) gt 0)
let ctp_both = (v(xdut.xsw.ctp_lo) gt gate_on) * (((v(xdut.xsw.ctp_hi) gt gate_on) + (v(xdut.xsw.ctp_hi_n) lt gate_off)) gt 0)
let ctn_both = (v(xdut.xsw.ctn_lo) gt gate_on) * (((v(xdut.xsw.ctn_hi) gt gate_on) + (v(xdut.xsw.ctn_hi_n) lt gate_off)) gt 0)
let overlap  = ((exc_both + cb_both + ctp_both + ctn_both) gt 0) * (time ge t_ph1)
let count    = floor(mean(overlap)*length(overlap) + 0.5)
let const.plate_overlap = count

* the same conversion without the power-down
alterparam t_sleep = 1
alterparam t_wake = 2
reset
tran 5n $&tstop 0 5n
meas tran vs find v(vout) at=$&ts
let const.v_ready = vs

setplot const
let error_mv = 1000*abs(v_wake - v_ready)
echo "vout_wake_v = $&v_wake"
echo "vout_settled_v = $&v_ready"
echo "plate_overlap = $&plate_overlap"
echo "wake_energy_pj = $&wake_energy_pj"
echo "error_mv = $&error_mv"
.endc
.end
