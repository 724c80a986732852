power: average supply current over a conversion
* ------------------------------------------------------------------------------
* power.spice                supply current at 50 kS/s
* ------------------------------------------------------------------------------

vsup    vdd     0 {vdd}
.param  csx = 3p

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
save vsup#branch cmp_hi cmp_lo
let t0    = tper
let t1    = 2*tper
tran 5n $&t1 0 10n

* second period, after the start-up transient; iref is drawn from vdd too
meas tran isup avg i(vsup) from=$&t0 to=$&t1
meas tran hi_max max v(cmp_hi) from=$&t0 to=$&t1
meas tran lo_max max v(cmp_lo) from=$&t0 to=$&t1
let idd_ua = -1e6*isup
echo "idd_ua = $&idd_ua"
echo "cmp_hi_max_v = $&hi_max"
echo "cmp_lo_max_v = $&lo_max"
.endc
.end
