* supply.sp  supply sensitivity and amplifier offset of ptat_ref
* ==========================================================================
* VDD ramps slowly from 2.95 V to 3.6 V with pwr_on tied to it, after the
* block has settled from its operating point. The current is read every
* 10 mV from 3.0 V on, so the lag of vbias behind the ramp has settled by
* the first reading, and the sensitivity is the largest
* |(dI/I) / (dV/V)| over the ramp. The offset is the amplifier's input
* voltage, top of R1 less the Q1 emitter, and the gain against VDD is the
* ramp's 0.6 V over the change of that offset.
*
* A DC sweep fell back to gmin stepping at most points, and during that
* stepping the res_xhigh_po model can overflow and void the run, so the
* sweep is a transient at 0.5 V/ms, far slower than the loop and the
* filter.
* The operating point starts from the nodesets of nodeset.inc.

Vdd   vdd 0 pwl(0 2.95 100u 2.95 1.4m 3.6)
Vout  iout 0 1.0

* The difference over 10 mV steps needs the solution far below the
* default reltol.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

Xdut vdd 0 vdd iout vbias ptat_ref
.include nodeset.inc

.control
alterparam tset = $temp
alterparam vset = 2.95
reset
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
echo "sensitivity = $&worst"
echo "offset_mv = $&low_mv"
echo "offset_mv = $&high_mv"
echo "offset_drift_mv_per_v = $&drift"
echo "vdd_gain_db = $&vdd_gain"
.endc
.end
