* buffer.sp  dummy-node buffer of cp_core where the loop settles
* ==========================================================================
* ptat_ref drives vbias and out steps from 1.1 V to 1.6 V, where the loop
* settles and the two input pairs hand over to each other, in 50 mV steps
* with both switches off, UP alone and DN alone. offset is the distance of
* the dummy node from out with both off. The buffer's transconductance is
* I_dn, read with DN alone, over the move of the dummy node from off to UP
* alone, where the buffer sources I_dn.
* The points form one chain of operating points, each started from the one
* before it, as in dc.sp: both off from 1.1 V up, UP turned on at 1.6 V and
* run down, then turned off and DN on at 1.1 V, and DN run up.

.param level = 1.1
.param up_on = 0
.param dn_on = 0

Vdd   vdd 0 {vdd}
Von   pwr_on 0 {vdd}
Vref  iref 0 1.0
Vout  out 0 {level}
Vup   up 0 {up_on * vdd}
Vupb  upb 0 {(1 - up_on) * vdd}
Vdn   dn 0 {dn_on * vdd}
Vdnb  dnb 0 {(1 - dn_on) * vdd}

Xref  vdd 0 pwr_on iref vbias ptat_ref
Xdut  vdd 0 vbias up upb dn dnb out cp_core
.include nodeset.inc

.control
alterparam tset = $temp
alterparam oset = 1.1
reset
op
set first_op = $curplot

* levels of out
setplot const
let levels = 11
let outs   = 1.1 + 0.05 * vector(levels)
let dmy_off = vector(levels)
let dmy_up  = vector(levels)
let i_dn   = vector(levels)
let k      = 0
let at     = 0
let start  = 0
setplot $first_op

* both off, from 1.1 V up
let dmy_off[0] = v(xdut.dmy) - v(out)
let k = 1
while k < levels
  let at = outs[k]
  .include follow.inc
  alterparam level = $&at
  reset
  op
  let dmy_off[k] = v(xdut.dmy) - v(out)
  let k = k + 1
end

* UP turned on at 1.6 V, then UP alone from the top down: the buffer
* sources I_dn
.include follow.inc
alterparam up_on = 1
reset
op
let k = levels - 1
while k >= 0
  let at = outs[k]
  .include follow.inc
  alterparam level = $&at
  reset
  op
  let dmy_up[k] = v(xdut.dmy) - v(out)
  let k = k - 1
end

* UP turned off and DN on at 1.1 V, then DN alone from 1.1 V up: the buffer
* sinks I_up
.include follow.inc
alterparam up_on = 0
reset
op
.include follow.inc
alterparam dn_on = 1
reset
op
let k = 0
while k < levels
  let at = outs[k]
  .include follow.inc
  alterparam level = $&at
  reset
  op
  let i_dn[k] = -i(Vout)
  let k = k + 1
end

* figures
let offset_loop_mv = 1e3 * vecmax(abs(dmy_off))
let gm_loop_us = 1e6 * vecmin(i_dn / (dmy_off - dmy_up))
echo "offset_loop = $&offset_loop_mv"
echo "gm_loop = $&gm_loop_us"
.endc
.end
