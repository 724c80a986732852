comparator: trip points of the window comparator inside the front end
* ------------------------------------------------------------------------------
* comparator.spice           window comparator trip points
* ------------------------------------------------------------------------------

vsup    vdd     0 {vdd}
.param  csx = 3p

* self-test enabled at the zero step, mux off
vst_en  st_en_d 0 {vdd}
vst_up  st_up_d 0 {vdd}
vst_dn  st_dn_d 0 {vdd}
vtsel0  tsel0_d 0 0
vtsel1  tsel1_d 0 0
vten    ten_d   0 0

.include spice/window.spice
.include spice/khucap.spice
.include benches/frontend.spice

* strobe train over the transfer phase
.param  t_a  = {0.53*tper}
.param  t_sp = 400n
.param  t_hi = 100n
.csparam t_a  = {t_a}
.csparam t_sp = {t_sp}
.csparam vthl = {vthl}
.csparam vthh = {vthh}
.csparam t_k21 = {t_a + 21*t_sp}

* The comparator is strobed every 400 ns in place of the fixture's single
* strobe, so one conversion gives 22 decisions. The 300 ns low time lets the
* kickback of each decision settle before the next one.
.param  strobe_on = 1
vu_stc  u_stc    0 pulse(0 1 {t_a - tedge/2} {tedge} {tedge} {t_hi - tedge} {t_sp})
bstc    stc_s    0 v = v(vdd)*v(u_stc)*strobe_on
rstc    stc_s    strobe_c 100

* front end, strobed by the train
xdut    vdd 0 iref vcm vrst vexc exc sns vout ph1 ph1e ph2 strobe_c vthl vthh
+       st_en st_up st_dn cmp_hi cmp_lo tsel0 tsel1 ten atest khucap

* Output ramp: charge from a bench capacitor on the sense plate moves vout
* during the transfer, as the sensor plate is held low in self-test. Strobes 0 to 9 see the ramp from inj_a1 to inj_a2,
* strobes 12 to 21 the one from inj_b1 to inj_b2; 10 and 11 fall in the step.
.param  inj_ref = 0.9
.param  inj_a1 = 1.3 inj_a2 = 1.3 inj_b1 = 0.5 inj_b2 = 0.5
.param  t_s0 = {t_ph2 + 100n}
.param  t_k9 = {t_a + 9*t_sp}
.param  t_k12 = {t_a + 12*t_sp}
.param  t_k21 = {t_a + 21*t_sp}
binj    inj_s   0 v = pwl(time, 0, {inj_ref}, {t_s0}, {inj_ref}, {t_s0 + 20n}, {inj_a1},
+                       {t_a}, {inj_a1}, {t_k9}, {inj_a2}, {t_k9 + 0.5*t_sp}, {inj_a2},
+                       {t_k9 + 0.5*t_sp + 20n}, {inj_b1}, {t_k12}, {inj_b1}, {t_k21}, {inj_b2})
rinj    inj_s   inj 200
cinj    inj     sns 1p

.control
save vout inj cmp_hi cmp_lo
let vhalf = vdd/2
let n     = 22
let tstop = t_a + n*t_sp
let vo    = vector(n)
let vi    = vector(n)
let dlo   = vector(n)
let dhi   = vector(n)
let lo_v  = vector(2)
let hi_v  = vector(2)
let lo_v[0] = vthl - 20m
let lo_v[1] = vthl + 20m
let hi_v[0] = vthh - 20m
let hi_v[1] = vthh + 20m
let gain  = 0
let vo0   = 0
let vi0   = 0
let search_ok = 1

* pass 0 unstrobed, two inj levels give the line from inj to vout
alterparam strobe_on = 0
reset
tran 5n $&tstop 0 5n
meas tran m_vo0 find v(vout) at=$&t_a
meas tran m_vi0 find v(inj) at=$&t_a
meas tran m_vo1 find v(vout) at=$&t_k21
meas tran m_vi1 find v(inj) at=$&t_k21
let const.gain = (m_vo1 - m_vo0)/(m_vi1 - m_vi0)
let const.vo0  = m_vo0
let const.vi0  = m_vi0
setplot const
alterparam strobe_on = 1

* passes 1 and 2 ramp each comparator's bracket, widened by a tenth
let pass = 1
while pass < 3
  let widen = 0.1*(lo_v[1] - lo_v[0]) + 0.2m
  let a1 = vi0 + (lo_v[0] - widen - vo0)/gain
  let a2 = vi0 + (lo_v[1] + widen - vo0)/gain
  let widen = 0.1*(hi_v[1] - hi_v[0]) + 0.2m
  let b1 = vi0 + (hi_v[0] - widen - vo0)/gain
  let b2 = vi0 + (hi_v[1] + widen - vo0)/gain
  alterparam inj_a1 = $&a1
  alterparam inj_a2 = $&a2
  alterparam inj_b1 = $&b1
  alterparam inj_b2 = $&b2
  reset
  tran 5n $&tstop 0 5n

  * input just before each strobe, latched decision in the low time
  let k = 0
  while k < n
    let tk = t_a + k*t_sp - 1n
    let td = t_a + (k + 0.75)*t_sp
    meas tran m_vo find v(vout) at=$&tk
    meas tran m_vi find v(inj) at=$&tk
    meas tran m_lo find v(cmp_lo) at=$&td
    meas tran m_hi find v(cmp_hi) at=$&td
    let const.vo[k]  = m_vo
    let const.vi[k]  = m_vi
    let const.dlo[k] = m_lo gt vhalf
    let const.dhi[k] = m_hi gt vhalf
    let k = k + 1
  end
  setplot const

  * bracket of each comparator: the single 0 to 1 step over its strobes
  let c = 0
  while c < 2
    let k_first = 12*c
    let k_last  = 9 + 12*c
    let steps = 0
    let prev  = -1
    let k_prev = k_first
    let k = k_first
    while k <= k_last
      let d = dlo[k]*(1 - c) + dhi[k]*c
      if (prev eq 0) & (d eq 1)
        if c = 0
          let lo_v[0] = vo[k_prev]
          let lo_v[1] = vo[k]
        else
          let hi_v[0] = vo[k_prev]
          let hi_v[1] = vo[k]
        end
      end
      if (prev ge 0) & (d ne prev)
        let steps = steps + 1
      end
      if k = k_first
        let search_ok = search_ok*(d eq 0)
      end
      let prev   = d
      let k_prev = k
      let k = k + 1
    end
    let search_ok = search_ok*(prev eq 1)*(steps eq 1)
    let c = c + 1
  end
  let lo_a = lo_v[0]
  let lo_b = lo_v[1]
  let hi_a = hi_v[0]
  let hi_b = hi_v[1]
  echo "pass $&pass: lo $&lo_a to $&lo_b, hi $&hi_a to $&hi_b, ok $&search_ok"
  let pass = pass + 1
end

* trip points, the middle of the last bracket
let trip_lo = 0.5*(lo_v[0] + lo_v[1])
let trip_hi = 0.5*(hi_v[0] + hi_v[1])
let cmp_lo_offset_mv = 1000*(trip_lo - vthl)
let cmp_hi_offset_mv = 1000*(trip_hi - vthh)
let res_lo = lo_v[1] - lo_v[0]
let res_hi = hi_v[1] - hi_v[0]
let resolution_mv = 1000*(res_lo*(res_lo ge res_hi) + res_hi*(res_hi gt res_lo))
echo "resolution_mv = $&resolution_mv"
echo "search_ok = $&search_ok"
if search_ok > 0
  echo "cmp_lo_trip_v = $&trip_lo"
  echo "cmp_hi_trip_v = $&trip_hi"
  echo "cmp_lo_offset_mv = $&cmp_lo_offset_mv"
  echo "cmp_hi_offset_mv = $&cmp_hi_offset_mv"
end
.endc
.end
