* ------------------------------------------------------------------------------
* conversion.spice           front end in normal conversion
* ------------------------------------------------------------------------------

* self-test and mux off
vst_en  st_en_d 0 0
vst_up  st_up_d 0 0
vst_dn  st_dn_d 0 0
vtsel0  tsel0_d 0 0
vtsel1  tsel1_d 0 0
vten    ten_d   0 0

* front end
xdut    vdd 0 iref vcm vrst vexc exc sns vout ph1 ph1e ph2 strobe vthl vthh
+       st_en st_up st_dn cmp_hi cmp_lo tsel0 tsel1 ten atest pd khucap
