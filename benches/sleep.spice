sleep: supply current in power-down, clocks stopped, levels and iref off
* ------------------------------------------------------------------------------
* sleep.spice                supply current in power-down
* ------------------------------------------------------------------------------

.include benches/powerdown.spice

* pd from the middle of the second transfer on
.param  t_sleep      = {1.75*tper}
.param  sleep_levels = 1
.param  sleep_clocks = 1
.csparam t_sleep     = {t_sleep}

.control
save vsup#branch vlogic#branch vout sns exc xdut.xsw.cb
let t0    = t_sleep + tper
let t1    = t_sleep + 2*tper
tran 5n $&t1 0 100n

* one period after pd rose, as a transient average
meas tran isup avg i(vsup) from=$&t0 to=$&t1
meas tran ilogic avg i(vlogic) from=$&t0 to=$&t1
meas tran vout_max max v(vout) from=$&t0 to=$&t1
meas tran sns_max max v(sns) from=$&t0 to=$&t1
meas tran sns_min min v(sns) from=$&t0 to=$&t1
meas tran exc_max max v(exc) from=$&t0 to=$&t1
meas tran cb_max max v(xdut.xsw.cb) from=$&t0 to=$&t1
let sleep_na  = -1e9*isup
let logic_na  = 1e9*ilogic
let vout_mv   = 1000*vout_max
let sns_mv    = 1000*max(sns_max, -sns_min)
let plates_mv = 1000*max(exc_max, cb_max)
echo "logic_na = $&logic_na"
echo "vout_mv = $&vout_mv"
echo "sns_mv = $&sns_mv"
echo "plates_mv = $&plates_mv"
echo "sleep_na = $&sleep_na"
.endc
.end
