* ------------------------------------------------------------------------------
* frontend.spice             bench fixture around the khucap top
* ------------------------------------------------------------------------------
* The including deck supplies node vdd, .param csx (sensor), and the control
* nets st_en_d, st_up_d, st_dn_d, tsel0_d, tsel1_d, ten_d, and places the
* front end itself. A clock whose hold parameter is 0 or 1 stays at that level,
* for .op, .ac and .noise. The levels, iref and the clock drivers follow node
* vclean, which equals vdd unless the deck drives it (ripple on vdd alone).
* pd is high from t_sleep to t_wake. With sleep_levels = 1 the levels and iref
* are off over that time, and with sleep_clocks = 1 every clock is held low.

* conversion timing
.param tper    = {1/fs}
.param tedge   = 2n
.param t_clk   = {0.0500*tper}
.param t_ph1   = {0.0025*tper}
.param t_ph1x  = {0.4800*tper}
.param t_ph1ex = {0.4750*tper}
.param t_ph2   = {0.5000*tper}
.param t_ph2x  = {0.9900*tper}
.param t_stb   = {0.9000*tper}
.param t_stbx  = {0.9500*tper}
.param t_adc   = {0.9750*tper}
.csparam tper  = {tper}
.csparam t_ph1 = {t_ph1}
.csparam t_ph2 = {t_ph2}
.csparam t_adc = {t_adc}
.csparam vrst  = {vrst}
.csparam vexc  = {vexc}
.csparam vdd   = {vdd}

* clean supply, tied to vdd where the deck leaves it open
* The tie carries no current, because B-source inputs draw none. It is
* noiseless, because its 4kTR would otherwise reach every level in .noise.
rclean  vclean  vdd 1g noisy=0

* supply ratio, so clocks and levels ramp with the supply
bramp ramp 0 v = v(vclean)/{vdd}

* unit clocks, 2 ns edges, 50% points at the phase times
vu_clk  u_clk  0 pulse(0 1 {t_clk-tedge/2}     {tedge} {tedge} {0.5*tper-tedge}       {tper})
vu_ph1  u_ph1  0 pulse(0 1 {t_ph1-tedge/2}     {tedge} {tedge} {t_ph1x-t_ph1-tedge}   {tper})
vu_ph1e u_ph1e 0 pulse(0 1 {t_ph1-tedge/2}     {tedge} {tedge} {t_ph1ex-t_ph1-tedge}  {tper})
vu_ph2  u_ph2  0 pulse(0 1 {t_ph2-tedge/2}     {tedge} {tedge} {t_ph2x-t_ph2-tedge}   {tper})
vu_stb  u_stb  0 pulse(0 1 {t_stb-tedge/2}     {tedge} {tedge} {t_stbx-t_stb-tedge}   {tper})

* clock hold levels, -1 runs the clock
.param hold_ph1  = -1
.param hold_ph1e = -1
.param hold_ph2  = -1
.param hold_stb  = -1

* power-down, by default after the end of any run
.param t_sleep      = 1
.param t_wake       = 2
.param sleep_levels = 0
.param sleep_clocks = 0
vu_pd   u_pd   0 pulse(0 1 {t_sleep-tedge/2}   {tedge} {tedge} {t_wake-t_sleep-tedge} 10)
bu_lev  u_lev  0 v = 1 - sleep_levels*v(u_pd)
bu_run  u_run  0 v = 1 - sleep_clocks*v(u_pd)

* clock drivers, 1.8 V CMOS through 100 ohm
bclk    clk_s    0 v = v(vclean)*v(u_clk)*v(u_run)
bph1    ph1_s    0 v = v(vclean)*(hold_ph1  < 0 ? v(u_ph1)  : hold_ph1)*v(u_run)
bph1e   ph1e_s   0 v = v(vclean)*(hold_ph1e < 0 ? v(u_ph1e) : hold_ph1e)*v(u_run)
bph2    ph2_s    0 v = v(vclean)*(hold_ph2  < 0 ? v(u_ph2)  : hold_ph2)*v(u_run)
bstb    strobe_s 0 v = v(vclean)*(hold_stb  < 0 ? v(u_stb)  : hold_stb)*v(u_run)
rclk    clk_s    clk    100
rph1    ph1_s    ph1    100
rph1e   ph1e_s   ph1e   100
rph2    ph2_s    ph2    100
rstb    strobe_s strobe 100

* reference levels, 200 ohm with 10 pF at the pin
bvcm    vcm_s  0 v = {vcm}*min(v(ramp), 1)*v(u_lev)
bvrst   vrst_s 0 v = {vrst}*min(v(ramp), 1)*v(u_lev)
bvexc   vexc_s 0 v = {vexc}*min(v(ramp), 1)*v(u_lev)
bvthl   vthl_s 0 v = {vthl}*min(v(ramp), 1)*v(u_lev)
bvthh   vthh_s 0 v = {vthh}*min(v(ramp), 1)*v(u_lev)
rvcm    vcm_s  vcm  200
rvrst   vrst_s vrst 200
rvexc   vexc_s vexc 200
rvthl   vthl_s vthl 200
rvthh   vthh_s vthh 200
cvcm    vcm  0 10p
cvrst   vrst 0 10p
cvexc   vexc 0 10p
cvthl   vthl 0 10p
cvthh   vthh 0 10p

* bias reference, sourced from vdd
biref   vdd iref i = {iref}*min(max(v(ramp), 0), 1)*v(u_lev)

* control inputs, standard-cell output resistance
rst_en  st_en_d st_en 1k
rst_up  st_up_d st_up 1k
rst_dn  st_dn_d st_dn 1k
rtsel0  tsel0_d tsel0 1k
rtsel1  tsel1_d tsel1 1k
rten    ten_d   ten   1k
bpd     pd_s    0     v = v(vclean)*v(u_pd)
rpd     pd_s    pd    1k

* sensor, 0.5 pF to ground on each plate
.param csns = 0.5p
csens   exc sns {csx}
cexc    exc 0 0.5p
csns    sns 0 {csns}

* loads: ADC, tester pin, logic inputs
cadc    vout   0 {cadc}
catest  atest  0 20p
ratest  atest  0 100meg
chi     cmp_hi 0 5f
clo     cmp_lo 0 5f

