linearity: transfer sweep over the sensor range
* ------------------------------------------------------------------------------
* linearity.spice            transfer sweep, Cs 1 to 5 pF
* ------------------------------------------------------------------------------

vsup    vdd     0 {vdd}
.param  csx = 3p
.param  cs  = 0
.csparam cs_one = {cs}

.include spice/window.spice
.include spice/khucap.spice
.include benches/frontend.spice
.include benches/conversion.spice

.control
save vout
let ta    = t_adc
let tstop = t_adc + 50n

* one conversion at the value given as cs, for make run CS=...
if cs_one > 0
  alterparam csx = $&cs_one
  reset
  tran 5n $&tstop 0 5n
  meas tran vsample find v(vout) at=$&ta
  echo "vout_v = $&vsample"
  quit
end

* one conversion a sensor value, Cs 1 to 5 pF in 0.5 pF steps
let cs_v = vector(9)*0.5p + 1p
let vo_v = vector(9)
let k = 0
while k < 9
  let csnow = cs_v[k]
  alterparam csx = $&csnow
  reset
  tran 5n $&tstop 0 5n
  meas tran vsample find v(vout) at=$&ta
  let const.vo_v[k] = vsample
  let k = k + 1
end
setplot const
print cs_v vo_v > transfer.txt

* best-fit line
let n     = length(vo_v)
let mx    = mean(cs_v)
let my    = mean(vo_v)
let slope = mean((cs_v - mx)*(vo_v - my)) / mean((cs_v - mx)*(cs_v - mx))
let fit   = my + slope*(cs_v - mx)
let ideal = vrst + vexc*(cs_v - 3p)/4p

let inl_pct        = 100*vecmax(abs(vo_v - fit))/vexc
let gain_error_pct = 100*(slope/(vexc/4p) - 1)
let conv_error_mv  = 1000*vecmax(abs(vo_v - ideal))
let span_v         = vo_v[n-1] - vo_v[0]

print cs_v vo_v fit ideal
echo "inl_pct = $&inl_pct"
echo "gain_error_pct = $&gain_error_pct"
echo "conv_error_mv = $&conv_error_mv"
echo "span_v = $&span_v"
.endc
.end
