sleep_clocked: supply current in power-down, clocks, iref and levels running
* ------------------------------------------------------------------------------
* sleep_clocked.spice        power-down with clocks and levels left on
* ------------------------------------------------------------------------------

.include benches/powerdown.spice

* pd from the middle of the second transfer on, nothing else turned off
.param  t_sleep  = {1.75*tper}
.csparam t_sleep = {t_sleep}
.csparam iref    = {iref}

.control
save vsup#branch vlogic#branch vcm vcm_s vrst vrst_s vexc vexc_s vthl vthl_s vthh vthh_s vout
let t0    = t_sleep + tper
let t1    = t_sleep + 2*tper
tran 5n $&t1 0 100n

* One period after pd rose. A level's current is the one through its 200 ohm,
* whose 10 pF averages out over the period.
meas tran isup avg i(vsup) from=$&t0 to=$&t1
meas tran ilogic avg i(vlogic) from=$&t0 to=$&t1
let level_i = (v(vcm_s) - v(vcm) + v(vrst_s) - v(vrst) + v(vexc_s) - v(vexc) + v(vthl_s) - v(vthl) + v(vthh_s) - v(vthh))/200
meas tran ilevels avg level_i from=$&t0 to=$&t1
meas tran vout_max max v(vout) from=$&t0 to=$&t1
let levels_na = 1e9*ilevels
let logic_na  = 1e9*ilogic
let vout_mv   = 1000*vout_max
let sleep_ua  = 1e6*(-isup + ilevels - const.iref)
echo "levels_na = $&levels_na"
echo "logic_na = $&logic_na"
echo "vout_mv = $&vout_mv"
echo "sleep_ua = $&sleep_ua"
.endc
.end
