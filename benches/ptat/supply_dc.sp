* supply_dc.sp  supply sensitivity of ptat_ref by a DC sweep
* ==========================================================================
* The DC sweep that the supply bench's slow ramp stands in for, kept to
* compare the two. At most points the sweep falls back to gmin stepping,
* where the res_xhigh_po model can overflow and void the run.
*
* VDD is swept from 3.0 V to 3.6 V with pwr_on tied to it. The sensitivity
* is the largest |(dI/I) / (dV/V)| over the sweep. The offset is the
* amplifier's input voltage, top of R1 less the Q1 emitter, and the gain
* against VDD is the sweep's 0.6 V over the change of that offset.

Vdd   vdd 0 3.3
Vout  iout 0 1.0

* The derivative over 10 mV steps needs the solution far below the
* default reltol, which otherwise shows as steps of about 2 nA.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 itl2=200

Xdut vdd 0 vdd iout vbias ptat_ref

.control
dc Vdd 3.0 3.6 0.01
let current  = i(Vout)
let slope    = deriv(current) / current * v(vdd)
let worst    = vecmax(abs(slope))
let offset   = (v(xdut.va) - v(xdut.vb)) * 1000
let last     = length(offset) - 1
let low_mv   = offset[0]
let high_mv  = offset[last]
let drift    = (high_mv - low_mv) / 0.6
let vdd_gain = 20 * log10(600 / abs(high_mv - low_mv))
echo "sensitivity = $&worst"
echo "offset_mv = $&low_mv"
echo "offset_mv = $&high_mv"
echo "offset_drift_mv_per_v = $&drift"
echo "vdd_gain_db = $&vdd_gain"
.endc
.end
