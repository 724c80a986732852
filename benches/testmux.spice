testmux: each test-mux code read on atest into the tester load
* ------------------------------------------------------------------------------
* testmux.spice              analog test pin, every select code
* ------------------------------------------------------------------------------

vsup    vdd     0 {vdd}
.param  csx = 3p
.param  sel0 = 0 sel1 = 0 enable = 1

* normal conversion, mux driven by the tester
vst_en  st_en_d 0 0
vst_up  st_up_d 0 0
vst_dn  st_dn_d 0 0
vtsel0  tsel0_d 0 {vdd*sel0}
vtsel1  tsel1_d 0 {vdd*sel1}
vten    ten_d   0 {vdd*enable}

.include spice/window.spice
.include spice/khucap.spice
.include benches/frontend.spice

* front end
xdut    vdd 0 iref vcm vrst vexc exc sns vout ph1 ph1e ph2 strobe vthl vthh
+       st_en st_up st_dn cmp_hi cmp_lo tsel0 tsel1 ten atest pd khucap

.control
save vout sns xdut.nb xdut.pb atest
let ta    = t_adc
let tstop = t_adc + 50n
let err_v = vector(4)
let off_v = 0

* codes 0 to 3: vout, sns, nb, pb
let code = 0
while code < 4
  let s0 = code - 2*floor(code/2)
  let s1 = floor(code/2)
  alterparam sel0 = $&s0
  alterparam sel1 = $&s1
  reset
  tran 5n $&tstop 0 5n
  meas tran v_pin find v(atest) at=$&ta
  if code = 0
    meas tran v_node find v(vout) at=$&ta
  end
  if code = 1
    meas tran v_node find v(sns) at=$&ta
  end
  if code = 2
    meas tran v_node find v(xdut.nb) at=$&ta
  end
  if code = 3
    meas tran v_node find v(xdut.pb) at=$&ta
  end
  let const.err_v[code] = abs(v_pin - v_node)
  let code = code + 1
end

* mux disabled, pin pulled low
alterparam enable = 0
reset
tran 5n $&tstop 0 5n
meas tran v_pin find v(atest) at=$&ta
let const.off_v = abs(v_pin)

setplot const
let atest_error_mv = 1000*vecmax(err_v)
let atest_off_mv   = 1000*off_v
let err_mv = 1000*err_v
print err_mv
echo "atest_error_mv = $&atest_error_mv"
echo "atest_off_mv = $&atest_off_mv"
.endc
.end
