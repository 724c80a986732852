power: average supply current over a conversion
* ------------------------------------------------------------------------------
* power.spice                supply current and energy of a conversion
* ------------------------------------------------------------------------------

vsup    vdd     0 {vdd}
.param  csx = 3p

.include spice/window.spice
.include spice/khucap.spice
.include benches/frontend.spice
.include benches/conversion.spice

.control
save vsup#branch cmp_hi cmp_lo
let t0    = tper
let t1    = 2*tper
tran 5n $&t1 0 10n

* second period, after the start-up transient; iref is drawn from vdd too
meas tran isup avg i(vsup) from=$&t0 to=$&t1
meas tran hi_max max v(cmp_hi) from=$&t0 to=$&t1
meas tran lo_max max v(cmp_lo) from=$&t0 to=$&t1
let idd_ua    = -1e6*isup
let energy_pj = -1e12*isup*const.vdd*const.tper
echo "idd_ua = $&idd_ua"
echo "energy_pj = $&energy_pj"
echo "cmp_hi_max_v = $&hi_max"
echo "cmp_lo_max_v = $&lo_max"
.endc
.end
