modechange: first normal conversion after the self-test sequence
* ------------------------------------------------------------------------------
* modechange.spice           normal conversion after self-test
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

* Settled start: the operating point is taken with the sense node at vcm, as at
* the end of a reset, instead of with the sense switch open.
.ic     v(sns) = {vcm}

* tester: reset released in the first period, start request in the third
vrstn   rst_n    0 pwl(0 0 {0.25*tper} 0 {0.25*tper + 2n} {vdd})
vstart  st_start 0 pwl(0 0 {2.5*tper} 0 {2.5*tper + 2n} {vdd} {3.5*tper} {vdd} {3.5*tper + 2n} 0)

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
save vout st_en done pass xdut.xsw.ctp xdut.xsw.ctn
+    xdut.xsw.exc_hi xdut.xsw.exc_hi_n xdut.xsw.exc_lo xdut.xsw.cb_hi xdut.xsw.cb_hi_n xdut.xsw.cb_lo
+    xdut.xsw.ctp_hi xdut.xsw.ctp_hi_n xdut.xsw.ctp_lo xdut.xsw.ctn_hi xdut.xsw.ctn_hi_n xdut.xsw.ctn_lo
let vhalf = vdd/2
let t_1   = tper + t_adc
let t_2   = 2*tper + t_adc
let t_end = 6*tper
let t_6   = t_end + t_adc
let tstop = t_6 + 50n

* Both conversions come from one run, because the co-simulation can't be
* loaded again after a reset. Period 2 is the settled reference, periods 3 to 5
* hold the self-test and period 6 is the first normal conversion after it.
tran 5n $&tstop 0 5n
meas tran t_done when v(done)=$&vhalf rise=1
meas tran st_en_pre max v(st_en) from=0 to=$&t_2
meas tran st_en_max max v(st_en) from=$&t_2 to=$&t_6
meas tran v_pass find v(pass) at=$&t_6
meas tran ctp_end find v(xdut.xsw.ctp) at=$&t_end
meas tran ctn_end find v(xdut.xsw.ctn) at=$&t_end
meas tran v_first find v(vout) at=$&t_1
meas tran v_ready find v(vout) at=$&t_2
meas tran v_after find v(vout) at=$&t_6

* Instants from the first ph1 at which a plate has both sides on, through the
* entry into self-test and the return. A switch counts as on once its gate is
* 0.3 V away from its off rail.
let gate_on  = 0.3
let gate_off = vdd - 0.3
let exc_both = (v(xdut.xsw.exc_lo) gt gate_on) * (((v(xdut.xsw.exc_hi) gt gate_on) + (v(xdut.xsw.exc_hi_n) lt gate_off)) gt 0)
let cb_both  = (v(xdut.xsw.cb_lo)  gt gate_on) * (((v(xdut.xsw.cb_hi)  gt gate_on) + (v(xdut.xsw.cb_hi_n)  lt gate_off)) gt 0)
let ctp_both = (v(xdut.xsw.ctp_lo) gt gate_on) * (((v(xdut.xsw.ctp_hi) gt gate_on) + (v(xdut.xsw.ctp_hi_n) lt gate_off)) gt 0)
let ctn_both = (v(xdut.xsw.ctn_lo) gt gate_on) * (((v(xdut.xsw.ctn_hi) gt gate_on) + (v(xdut.xsw.ctn_hi_n) lt gate_off)) gt 0)
let overlap  = ((exc_both + cb_both + ctp_both + ctn_both) gt 0) * (time ge t_ph1)
let plate_overlap = floor(mean(overlap)*length(overlap) + 0.5)

* sequence as planned, reference already settled
let sequence_ok  = (floor(t_done/tper) eq 6) * (st_en_pre lt vhalf) * (st_en_max gt vhalf) * (v_pass gt vhalf)
let reference_drift_mv = 1000*abs(v_ready - v_first)
let error_mv = 1000*abs(v_after - v_ready)
echo "ctp_left_v = $&ctp_end"
echo "ctn_left_v = $&ctn_end"
echo "vout_settled_v = $&v_ready"
echo "vout_after_selftest_v = $&v_after"
echo "reference_drift_mv = $&reference_drift_mv"
echo "plate_overlap = $&plate_overlap"
echo "sequence_ok = $&sequence_ok"
echo "error_mv = $&error_mv"
.endc
.end
