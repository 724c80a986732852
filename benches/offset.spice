offset: output offset of one conversion at the baseline
* ------------------------------------------------------------------------------
* offset.spice               output offset at Cs = 3 pF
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
save vout
let ta    = t_adc
let tstop = t_adc + 50n
tran 5n $&tstop 0 5n
meas tran vsample find v(vout) at=$&ta
let offset_mv = 1000*(vsample - vrst)
echo "offset_mv = $&offset_mv"
.endc
.end
