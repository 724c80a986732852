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

.csparam vthl   = {vthl}
.csparam vthh   = {vthh}
.csparam t_stb  = {t_stb}

* front end
xdut    vdd 0 iref vcm vrst vexc exc sns vout ph1 ph1e ph2 strobe vthl vthh
+       st_en st_up st_dn cmp_hi cmp_lo tsel0 tsel1 ten atest pd khucap

* Output level: charge from a bench capacitor on the sense plate moves vout
* during the transfer, as the sensor plate is held low in self-test. The
* level is inj_a from just after the transfer edge and inj_b from 0.71 tper.
.param  inj_ref = 0.9
.param  inj_a = 1.3 inj_b = 0.5
.param  t_s0 = {t_ph2 + 100n}
.param  t_sw = {0.71*tper}
binj    inj_s   0 v = pwl(time, 0, {inj_ref}, {t_s0}, {inj_ref}, {t_s0 + 20n}, {inj_a},
+                       {t_sw}, {inj_a}, {t_sw + 20n}, {inj_b}, {2*tper}, {inj_b})
rinj    inj_s   inj 200
cinj    inj     sns 1p

.control
save vout inj cmp_hi cmp_lo
let vhalf  = vdd/2
let t_pa   = 0.70*tper
let t_pb   = t_stb - 1n
let t_read = 0.985*tper
let tstop  = 0.99*tper
let gain   = 0
let vo0    = 0
let vi0    = 0
let lo_v   = vector(2)
let hi_v   = vector(2)
let lo_v[0] = vthl - 16m
let lo_v[1] = vthl + 16m
let hi_v[0] = vthh - 16m
let hi_v[1] = vthh + 16m
let seen    = vector(4)
let decisive = 1
let vo_now  = 0
let d_now   = 0

* pass 0, two levels give the line from inj to vout
tran 5n $&tstop 0 5n
meas tran m_voa find v(vout) at=$&t_pa
meas tran m_via find v(inj) at=$&t_pa
meas tran m_vob find v(vout) at=$&t_pb
meas tran m_vib find v(inj) at=$&t_pb
let const.gain = (m_vob - m_voa)/(m_vib - m_via)
let const.vo0  = m_voa
let const.vi0  = m_via
setplot const

* Bisection, one conversion and one fixture strobe a step, so every decision
* follows a full reset as in the self-test. Steps alternate cmp_lo and cmp_hi.
let step = 0
while step < 10
  let c      = step - 2*floor(step/2)
  let target = (1 - c)*0.5*(lo_v[0] + lo_v[1]) + c*0.5*(hi_v[0] + hi_v[1])
  let level  = vi0 + (target - vo0)/gain
  alterparam inj_a = $&level
  alterparam inj_b = $&level
  reset
  tran 5n $&tstop 0 5n
  meas tran m_vo find v(vout) at=$&t_pb
  meas tran m_lo find v(cmp_lo) at=$&t_read
  meas tran m_hi find v(cmp_hi) at=$&t_read
  let const.vo_now = m_vo
  let const.d_now  = (1 - c)*m_lo + c*m_hi
  setplot const

  let decisive = decisive*(abs(d_now - vhalf) gt 0.4*vdd)
  let up = d_now gt vhalf
  if c = 0
    let lo_v[up] = vo_now
  else
    let hi_v[up] = vo_now
  end
  let slot = 2*c + up
  let seen[slot] = 1
  let step = step + 1
end

* trip points, the middle of the last bracket
let search_ok = decisive*seen[0]*seen[1]*seen[2]*seen[3]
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
