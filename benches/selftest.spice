selftest: self-test sequence, front end with the sequencer in d_cosim
* ------------------------------------------------------------------------------
* selftest.spice             self-test with the logic in the loop
* ------------------------------------------------------------------------------

vsup    vdd     0 {vdd}
.param  csx = 3p

* mux off
vtsel0  tsel0_d 0 0
vtsel1  tsel1_d 0 0
vten    ten_d   0 0

.include spice/window.spice
.include spice/khucap.spice
.include benches/frontend.spice

* front end
xdut    vdd 0 iref vcm vrst vexc exc sns vout ph1 ph1e ph2 strobe vthl vthh
+       st_en st_up st_dn cmp_hi cmp_lo tsel0 tsel1 ten atest pd khucap

* tester: reset released in the first period, start request in the fourth
vrstn   rst_n    0 pwl(0 0 {0.25*tper} 0 {0.25*tper + 2n} {vdd})
vstart  st_start 0 pwl(0 0 {3.5*tper} 0 {3.5*tper + 2n} {vdd} {4.5*tper} {vdd} {4.5*tper + 2n} 0)

* sequencer, Icarus through d_cosim
aadc    [clk rst_n st_start cmp_hi cmp_lo pd] [d_clk d_rst_n d_start d_hi d_lo d_pd] to_logic
actl    [d_clk d_rst_n d_start d_hi d_lo d_pd]
+       [d_en d_up d_dn d_done d_pass d_r5 d_r4 d_r3 d_r2 d_r1 d_r0] sequencer
adac    [d_en d_up d_dn d_done d_pass d_r5 d_r4 d_r3 d_r2 d_r1 d_r0]
+       [st_en_d st_up_d st_dn_d done pass r5 r4 r3 r2 r1 r0] from_logic

.model  to_logic   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model  from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model  sequencer  d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/khucap_ctrl.vvp"] delay=1e-12

.control
save vout cmp_hi cmp_lo st_en st_start done pass r5 r4 r3 r2 r1 r0
let tstop = 8*tper
tran 10n $&tstop 0 10n

* start request to done, in clock cycles
let vhalf = vdd/2
meas tran t_req  when v(st_start)=$&vhalf rise=1
meas tran t_done when v(done)=$&vhalf rise=1
let cycles = floor((t_done - t_req)/tper) + 1

* flag and result half a period after done
let t_read = t_done + 0.5*tper
meas tran v_pass find v(pass) at=$&t_read
meas tran v_r5 find v(r5) at=$&t_read
meas tran v_r4 find v(r4) at=$&t_read
meas tran v_r3 find v(r3) at=$&t_read
meas tran v_r2 find v(r2) at=$&t_read
meas tran v_r1 find v(r1) at=$&t_read
meas tran v_r0 find v(r0) at=$&t_read
let result = 32*(v_r5 gt vhalf) + 16*(v_r4 gt vhalf) + 8*(v_r3 gt vhalf) + 4*(v_r2 gt vhalf) + 2*(v_r1 gt vhalf) + (v_r0 gt vhalf)
let ok = (v_pass gt vhalf) * (result eq 7)

* sampled output of each step
let t_m = 4*tper + t_adc
let t_z = 5*tper + t_adc
let t_p = 6*tper + t_adc
meas tran v_minus find v(vout) at=$&t_m
meas tran v_zero  find v(vout) at=$&t_z
meas tran v_plus  find v(vout) at=$&t_p
echo "step_minus_v = $&v_minus"
echo "step_zero_v = $&v_zero"
echo "step_plus_v = $&v_plus"

echo "result_code = $&result"
echo "cycles = $&cycles"
echo "ok = $&ok"
.endc
.end
