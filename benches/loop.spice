loop: charge-amplifier loop gain, Tian probe at the OTA output
* ------------------------------------------------------------------------------
* loop.spice                 loop gain and phase margin, transfer and gap
* ------------------------------------------------------------------------------

vsup    vdd     0 {vdd}
.param  cs  = 1p
.param  csx = {cs}
.param  alt = 0
.param  gap = 0

* normal conversion, self-test and mux off
vst_en  st_en_d 0 0
vst_up  st_up_d 0 0
vst_dn  st_dn_d 0 0
vtsel0  tsel0_d 0 0
vtsel1  tsel1_d 0 0
vten    ten_d   0 0

.include spice/window.spice
.include benches/frontend.spice

* transfer phase held, after the fixture's defaults, or with gap = 1 every
* clock low, as between the end of reset and the transfer edge
.param  hold_ph1 = 0 hold_ph1e = 0 hold_ph2 = {1 - gap} hold_stb = 0

* front end, opened at the OTA output
xbias   vdd 0 iref nb pb 0 pd_n bias
xota    vdd 0 vcm sns ota_out nb pb vw 0 pd_n ota
xsw     vdd 0 ph1 ph1e ph2 st_en st_up st_dn vcm vrst vexc exc sns vout vw 0 switches
xwin    vdd 0 vout vthh vthl strobe st_en cmp_hi cmp_lo 0 window
xmux    vdd 0 vout sns nb pb vcm tsel0 tsel1 ten atest 0 testmux

* Tian probe, voltage run (alt = 0) and current run (alt = 1)
vprobe  ota_out vout dc 0 ac {1-alt}
iprobe  0 vout dc 0 ac {alt}

* DC hold, open above a few hertz, so sns sits at vcm and vout at its settled level
vlevel  level   0 {vrst + (1 - gap)*vexc*(csx - 3p)/4p}
lhold_s sns     vcm   1e12
lhold_o vout    level 1e12

.control
save ota_out vout vprobe#branch
ac dec 40 10 1g
alterparam alt = 1
reset
ac dec 40 10 1g

let tv  = -ac1.v(ota_out)/ac1.v(vout)
let ti  = -ac2.i(vprobe)/(1 + ac2.i(vprobe))
let tl  = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt tdb tph

meas ac fc  when tdb=0 fall=1
meas ac phc find tph at=fc
meas ac dc_gain_db find tdb at=10
let pm_deg = 180 + phc
let fc_mhz = fc/1e6
echo "pm_deg = $&pm_deg"
echo "fc_mhz = $&fc_mhz"
echo "loop_gain_db = $&dc_gain_db"
.endc
.end
