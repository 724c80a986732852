* ------------------------------------------------------------------------------
* powerdown.spice            front end and logic around a power-down
* ------------------------------------------------------------------------------
* The including deck sets the fixture's power-down parameters. The logic is
* the synthesised netlist at transistor level, on a supply branch of its own.

vsup    vdd     0 {vdd}
.param  csx = 3p

.include spice/window.spice
.include spice/khucap.spice
.include benches/frontend.spice
.include build/rtl/khucap_ctrl_gates.spice

* mux off
vtsel0  tsel0_d 0 0
vtsel1  tsel1_d 0 0
vten    ten_d   0 0

* front end
xdut    vdd 0 iref vcm vrst vexc exc sns vout ph1 ph1e ph2 strobe vthl vthh
+       st_en st_up st_dn cmp_hi cmp_lo tsel0 tsel1 ten atest pd khucap

* logic, reset released in the first period, no start request
vlogic  vdd      vdd_logic 0
vrstn   rst_n    0 pwl(0 0 {0.25*tper} 0 {0.25*tper + 2n} {vdd})
vstart  st_start 0 0
xctl    vdd_logic 0 clk rst_n st_start cmp_hi cmp_lo pd st_en_d st_up_d st_dn_d
+       st_done st_pass r5 r4 r3 r2 r1 r0 khucap_ctrl_gates
