recovery: open and over-range sensors, then a 3 pF conversion
* ------------------------------------------------------------------------------
* recovery.spice             recovery from out-of-range sensors
* ------------------------------------------------------------------------------

vsup    vdd     0 {vdd}
.param  csx = 0
.param  faults_on = 1

.include spice/window.spice
.include spice/khucap.spice
.include benches/frontend.spice
.include benches/conversion.spice

* Sensor states, switched on the sense plate by the bench inside each reset:
* period 0 at 3 pF, period 1 open (Cs = 0), period 2 at 6 pF, period 3 at
* 3 pF again. The fixture's own sensor is set to zero.
.param  t_swap = {0.2*tper}
c_in    exc     sns_in   3p
c_over  exc     sns_over 6p
s_in    sns_in   sns on_in   0 sensor_switch
s_over  sns_over sns on_over 0 sensor_switch
von_in  on_in   0 pwl(0 1 {tper + t_swap} 1 {tper + t_swap + 2n} {1 - faults_on}
+                   {3*tper + t_swap} {1 - faults_on} {3*tper + t_swap + 2n} 1)
von_over on_over 0 pwl(0 0 {2*tper + t_swap} 0 {2*tper + t_swap + 2n} {faults_on}
+                   {3*tper + t_swap} {faults_on} {3*tper + t_swap + 2n} 0)
.model  sensor_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e15)

.control
save vout sns
let t_open  = tper + t_adc
let t_over  = 2*tper + t_adc
let t_back  = 3*tper + t_adc
let tstop   = t_back + 50n
let v_open  = 0
let v_over  = 0
let v_back  = 0
let v_ready = 0

* open, over-range, then 3 pF
tran 5n $&tstop 0 5n
meas tran vs_open find v(vout) at=$&t_open
meas tran vs_over find v(vout) at=$&t_over
meas tran vs_back find v(vout) at=$&t_back
let const.v_open = vs_open
let const.v_over = vs_over
let const.v_back = vs_back

* 3 pF in every period
alterparam faults_on = 0
reset
tran 5n $&tstop 0 5n
meas tran vs_ready find v(vout) at=$&t_back
let const.v_ready = vs_ready

setplot const
let error_mv = 1000*abs(v_back - v_ready)
echo "vout_open_v = $&v_open"
echo "vout_over_v = $&v_over"
echo "vout_after_v = $&v_back"
echo "vout_settled_v = $&v_ready"
echo "error_mv = $&error_mv"
.endc
.end
