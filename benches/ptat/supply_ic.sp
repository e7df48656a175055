* supply_ic.sp  supply sensitivity of ptat_ref with the start-up device off
* ==========================================================================
* pwr_on stays at 0 V, so T16 draws only leakage. The core is started by
* an initial condition on viref and vbias instead, then VDD ramps slowly
* from 2.95 V to 3.6 V. The current is read every 10 mV from 3.0 V on, so
* the lag of vbias behind the ramp has settled by the first reading, and a
* run whose core has fallen into its zero-current state prints no
* sensitivity. The gain against VDD is the ramp's 0.6 V over the change of
* the amplifier's input offset.

Vdd   vdd 0 pwl(0 2.95 100u 2.95 1.4m 3.6)
Von   pwr_on 0 0
Vout  iout 0 1.0

.ic v(xdut.viref)=1.9 v(vbias)=1.9

* The difference over 10 mV steps needs the solution far below the
* default reltol.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

Xdut vdd 0 pwr_on iout vbias ptat_ref

.control
tran 1u 1.4m 0 1u
let points  = 61
let supply  = vector(points)
let current = vector(points)
let offset  = vector(points)
let k = 0
while k < points
  let at = 200u + k * 20u
  meas tran supply_k find v(vdd) at=$&at
  meas tran current_k find i(Vout) at=$&at
  meas tran va_k find v(xdut.va) at=$&at
  meas tran vb_k find v(xdut.vb) at=$&at
  let supply[k]  = supply_k
  let current[k] = current_k
  let offset[k]  = (va_k - vb_k) * 1000
  let k = k + 1
end

let worst = 0
let k = 1
while k < points - 1
  let slope = (current[k + 1] - current[k - 1]) / (supply[k + 1] - supply[k - 1])
  let slope = abs(slope * supply[k] / current[k])
  if slope > worst
    let worst = slope
  end
  let k = k + 1
end

let last     = points - 1
let low_mv   = offset[0]
let high_mv  = offset[last]
let drift    = (high_mv - low_mv) / (supply[last] - supply[0])
let vdd_gain = 20 * log10((supply[last] - supply[0]) * 1000 / abs(high_mv - low_mv))
let least_ua = vecmin(current) * 1e6
if least_ua > 1
  echo "sensitivity = $&worst"
  echo "offset_mv = $&low_mv"
  echo "offset_mv = $&high_mv"
  echo "offset_drift_mv_per_v = $&drift"
  echo "vdd_gain_db = $&vdd_gain"
end
let low_ua   = current[0] * 1e6
let high_ua  = current[last] * 1e6
echo "i_out_least = $&least_ua"
echo "i_out_3v0 = $&low_ua"
echo "i_out_3v6 = $&high_ua"
.endc
.end
