offset: output offset of one conversion at the baseline
* ------------------------------------------------------------------------------
* offset.spice               output offset at Cs = 3 pF
* ------------------------------------------------------------------------------

vsup    vdd     0 {vdd}
.param  csx = 3p

.include spice/window.spice
.include spice/khucap.spice
.include benches/frontend.spice
.include benches/conversion.spice

.control
save vout
let ta    = t_adc
let tstop = t_adc + 50n
tran 5n $&tstop 0 5n
meas tran vsample find v(vout) at=$&ta
let offset_mv = 1000*(vsample - vrst)
echo "offset_mv = $&offset_mv"
.endc
.end
