noise: input-referred noise per sample, estimate from .noise and kT/C
* ------------------------------------------------------------------------------
* noise.spice                noise per sample, referred to the sensor
* ------------------------------------------------------------------------------

vsup    vdd     0 dc {vdd} ac {ac_sup}
.param  ac_sup = 1
.param  ac_cm  = 0
.param  cs  = 5p
.param  csx = {cs}
.param  rhold = 1e15
.param  lhold = 1n
.param  cxl = 0
.csparam cs   = {cs}

.include spice/window.spice
.include spice/khucap.spice
.include benches/frontend.spice
.include benches/conversion.spice

* simulation temperature, read back for kT
btemp   tcelsius 0 v = temper

* DC hold for the transfer-phase .noise, open (rhold 1e15) in the conversions;
* lhold is 1e12 only for .noise and .ac (a 1e12 H branch stalls the transient)
vlevel  level   0 {vrst + vexc*(csx - 3p)/4p}
lhold_s sns     hold_s {lhold}
rhold_s hold_s  vcm    {rhold}
lhold_o vout    hold_o {lhold}
rhold_o hold_o  level  {rhold}

* AC probe at the non-inverting input (vcm pin, 200 ohm source), for the noise
* gain of the transfer phase: time constant and input-referred density
iac_cm  0       vcm    dc 0 ac {ac_cm}

* bench load at vout, for the load sweep only (0 in sign-off)
cxload  vout    0      {cxl}

.control
save vout tcelsius
let ta    = t_adc
let tstop = t_adc + 50n
let c_hi  = cs
let c_lo  = cs - 1p
let v_hi  = 0
let v_lo  = 0
let t_c   = 0
let vn_reset    = 0
let vn_transfer = 0
let vn_lf = 0
let vn_1meg = 0
let tau_ns = 0
let hn_1meg = 0
let noise_gain = 0

* gain from two conversions
tran 5n $&tstop 0 5n
meas tran v_hi find v(vout) at=$&ta
meas tran t_c  find v(tcelsius) at=$&ta
let const.v_hi = v_hi
let const.t_c  = t_c
alterparam csx = $&c_lo
reset
tran 5n $&tstop 0 5n
meas tran v_lo find v(vout) at=$&ta
let const.v_lo = v_lo

* reset phase, noise held on Cf when ph1e opens
alterparam lhold = 1e12
alterparam csx = $&c_hi
alterparam hold_ph1 = 1
alterparam hold_ph1e = 1
alterparam hold_ph2 = 0
alterparam hold_stb = 0
reset
noise v(vout, sns) vsup dec 20 1 1g
let const.vn_reset = onoise_total

* transfer phase, switches conducting, loop held at DC only
alterparam hold_ph1 = 0
alterparam hold_ph1e = 0
alterparam hold_ph2 = 1
alterparam rhold = 1
reset
noise v(vout) vsup dec 20 1 1g
let const.vn_transfer = onoise_total
setplot previous
let const.vn_1meg = vecmax((abs(frequency - 1e6) lt 1)*onoise_spectrum)

* transfer phase below 100 kHz (flicker)
noise v(vout) vsup dec 20 1 100k
let const.vn_lf = onoise_total

* noise gain from the non-inverting input: time constant and density at 1 MHz
alterparam ac_sup = 0
alterparam ac_cm = 1
reset
ac dec 40 1k 100meg
let hn = abs(v(vout)/v(vcm))
meas ac hn_lo find hn at=1e3
let hn_3db = hn_lo/sqrt(2)
meas ac f3db when hn=$&hn_3db fall=1
meas ac hn_1meg find hn at=1e6
let const.tau_ns = 1e9/(2*pi*f3db)
let const.hn_1meg = hn_1meg
let const.noise_gain = hn_lo

* plate kT/C, capacitors scaled by the measured gain
setplot const
let gain     = (v_hi - v_lo)/(c_hi - c_lo)
let boltz    = 1.380649e-23
let cscale   = (vexc/gain)/4p
let c_plates = c_hi + 5p*cscale
let q_plates = sqrt(boltz*(t_c + 273.15)*c_plates)/vexc

let ff_transfer = 1e15*vn_transfer/gain
let noise_lf_ff = 1e15*vn_lf/gain
let s_in_nv_rthz = 1e9*vn_1meg/hn_1meg
let ff_reset    = 1e15*vn_reset/gain
let ff_plates   = 1e15*q_plates
let noise_ff    = sqrt(ff_transfer^2 + ff_reset^2 + ff_plates^2)
let gain_mv_ff  = gain*1e-12

echo "gain_mv_per_ff = $&gain_mv_ff"
echo "noise_transfer_ff = $&ff_transfer"
echo "noise_reset_ff = $&ff_reset"
echo "noise_plates_ff = $&ff_plates"
echo "noise_lf_ff = $&noise_lf_ff"
echo "tau_ns = $&tau_ns"
echo "noise_gain = $&noise_gain"
echo "s_in_nv_rthz = $&s_in_nv_rthz"
echo "noise_ff = $&noise_ff"
.endc
.end
