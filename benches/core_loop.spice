core_loop: charge-amplifier loop of the drawn OTA and bias, Tian probe at the OTA output
* ------------------------------------------------------------------------------
* core_loop.spice            loop phase margin of the core alone
* ------------------------------------------------------------------------------

vsup    vdd     0 {vdd}
.param  cs    = 1p
.param  cload = 10p
.param  alt   = 0

* pins: reference levels as the bench fixture drives them, 1 uA reference
vvcm    vcm_s   0     {vcm}
rvcm    vcm_s   vcm   200
cvcm    vcm     0     10p
iiref   vdd     iref  {iref}

* core, with the OTA's well on its own filter as in the transfer (vw open)
xbias   vdd 0 iref nb pb 0 pd_n bias
xota    vdd 0 vcm sns ota_out nb pb vw 0 pd_n ota

* feedback capacitor Cf, four 1 pF units, and its bottom plate at vout
xcf1    sns vout sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
xcf2    sns vout sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
xcf3    sns vout sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
xcf4    sns vout sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
cfbot   vout    0     80f

* baseline capacitor Cb, three units, its plate driven low in transfer
xcb1    sns 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
xcb2    sns 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
xcb3    sns 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1

* test capacitors outside self-test, plates held low
xctp    sns 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
xctn    sns 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1

* The drive plate is held low in transfer, so its own 0.5 pF is shorted.
csens   sns     0     {cs}
csns    sns     0     0.5p

* ADC load
cadc    vout    0     {cadc}

* MIM load at vout, ten 1 pF units in the switch network, taken here as
* one kit MIM of the same area so that it follows the MIM corners, with the
* units' bottom plates at 20 fF/pF
.param  cload_side = {max(sqrt(cload/2f) - 0.15, 0.15)}
xcload  0 vout sky130_fd_pr__cap_mim_m3_1 W={cload_side} L={cload_side} MF=1
cloadbp vout    0     {20f*cload/1p}

* Tian probe, voltage run (alt = 0) and current run (alt = 1)
vprobe  ota_out vout dc 0 ac {1-alt}
iprobe  0 vout dc 0 ac {alt}

* DC hold, open above a few hertz, so sns sits at vcm and vout at its settled level
vlevel  level   0 {vrst + vexc*(cs - 3p)/4p}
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
