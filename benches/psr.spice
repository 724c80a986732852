psr: 20 mV supply ripple at the sampled output, 50 kHz and 1 MHz
* ------------------------------------------------------------------------------
* psr.spice                  supply ripple at the sampled output
* ------------------------------------------------------------------------------

* levels, iref and clocks on vclean, ripple on vdd alone
vsup    vclean  0      {vdd}
vrip    vdd     vclean dc 0 ac {ac_rip} sin(0 {ripple} {fripple} 0 0 {phase})
.param  ripple  = 0
.param  fripple = 50k
.param  phase   = 0
.param  ac_rip  = 0
.param  csx     = 3p
.param  rhold   = 1e15
.param  lhold   = 1n

* Step ceiling of 20 ns, 50 points a cycle at 1 MHz. Ceilings of 5 and 10 ns
* moved each error by under 1 uV, at up to twice the run time.
.param  tmax    = 20n
.csparam tmax   = {tmax}

.include spice/window.spice
.include spice/khucap.spice
.include benches/frontend.spice
.include benches/conversion.spice

* DC hold for the transfer-phase .ac, open (rhold 1e15) in the conversions;
* lhold is 1e12 only for .ac (a 1e12 H branch stalls the transient)
vlevel  level   0      {vrst + vexc*(csx - 3p)/4p}
lhold_s sns     hold_s {lhold}
rhold_s hold_s  vcm    {rhold}
lhold_o vout    hold_o {lhold}
rhold_o hold_o  level  {rhold}

.control
save vout
let ts    = tper + t_adc
let tstop = ts + 50n

* Each case runs in a fresh plot, so a failed meas leaves no vs to read and
* its error keeps the 1 V start value.
let v_quiet = 0
let err     = vector(6)*0 + 1
let k       = 0

* conversion without ripple
tran 5n $&tstop 0 $&tmax
meas tran vs find v(vout) at=$&ts
let const.v_quiet = vs
destroy

* 20 mV at 50 kHz and 1 MHz, phases 0, 90 and 180 deg at t = 0
* 1 MHz is 20 x fs, so like 50 kHz it meets every sample at one phase. A
* DC-DC converter is not locked to the clock and its ripple drifts through
* every phase, so the worst phase at 1 MHz bounds it.
alterparam ripple = 20m
foreach freq 50k 1meg
  foreach deg 0 90 180
    alterparam fripple = $freq
    alterparam phase = $deg
    reset
    tran 5n $&tstop 0 $&tmax
    meas tran vs find v(vout) at=$&ts
    let err[k] = vs - v_quiet
    let k = k + 1
    destroy
  end
end

* worst phase
* The error is linear in the ripple, e = c + a cos(phase) + b sin(phase), with
* c its small rectified part. Phases 0, 90 and 180 give c, a and b, and the
* worst error is |c| + sqrt(a^2 + b^2), at the phase of a + jb (180 deg more
* for c < 0).
setplot const
let c50     = (err[0] + err[2])/2
let a50     = (err[0] - err[2])/2
let b50     = err[1] - c50
let c1m     = (err[3] + err[5])/2
let a1m     = (err[3] - err[5])/2
let b1m     = err[4] - c1m
let worst50 = abs(c50) + sqrt(a50^2 + b50^2)
let worst1m = abs(c1m) + sqrt(a1m^2 + b1m^2)
let deg50   = 180/pi*cph(a50 + j(b50)) + 180*(c50 lt 0)
let deg1m   = 180/pi*cph(a1m + j(b1m)) + 180*(c1m lt 0)

* vdd to vout in the transfer phase, loop held at DC only
alterparam ripple = 0
alterparam ac_rip = 1
alterparam lhold = 1e12
alterparam rhold = 1
alterparam hold_ph1 = 0
alterparam hold_ph1e = 0
alterparam hold_ph2 = 1
alterparam hold_stb = 0
reset
ac dec 10 1k 10meg
meas ac g50 find vdb(vout) at=50k
meas ac g1m find vdb(vout) at=1meg

* figures
let rectified_50k_mv  = 1000*c50
let rectified_1meg_mv = 1000*c1m
let error_50k_mv      = 1000*worst50
let error_1meg_mv     = 1000*worst1m
let error_mv          = max(error_50k_mv, error_1meg_mv)
echo "vout_quiet_v = $&v_quiet"
echo "rectified_50k_mv = $&rectified_50k_mv"
echo "rectified_1meg_mv = $&rectified_1meg_mv"
echo "phase_50k_deg = $&deg50"
echo "phase_1meg_deg = $&deg1m"
echo "error_50k_mv = $&error_50k_mv"
echo "error_1meg_mv = $&error_1meg_mv"
echo "gain_1meg_db = $&g1m"
echo "gain_db = $&g50"
echo "error_mv = $&error_mv"
.endc
.end
