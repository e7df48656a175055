* buffer.sp  dummy-node buffer of cp_core where the loop settles
* ==========================================================================
* ptat_ref drives vbias and out is swept from 1.1 V to 1.6 V, where the loop
* settles and the two input pairs hand over to each other, in 50 mV steps
* with both switches off, UP alone and DN alone. offset is the distance of
* the dummy node from out with both off. The buffer's transconductance is
* I_dn, read with DN alone, over the move of the dummy node from off to UP
* alone, where the buffer sources I_dn.
* The nodeset starts viref and vbias near the working point, as in
* ptat_ref's own benches.

Vdd   vdd 0 {vdd}
Von   pwr_on 0 {vdd}
Vref  iref 0 1.0
Vout  out 0 {vdd / 2}
Vup   up 0 0
Vupb  upb 0 {vdd}
Vdn   dn 0 0
Vdnb  dnb 0 {vdd}

Xref  vdd 0 pwr_on iref vbias ptat_ref
Xdut  vdd 0 vbias up upb dn dnb out cp_core
.nodeset v(xref.viref)={vdd-1.8} v(vbias)={vdd-1.8}

.control
op
let vsup = v(vdd)
set high = "$&vsup"

* both off
dc Vout 1.1 1.6 0.05
let off = v(xdut.dmy) - v(out)
set off_plot = $curplot

* UP alone: the buffer sources I_dn
alter Vup dc = $high
alter Vupb dc = 0
alter Vdn dc = 0
alter Vdnb dc = $high
dc Vout 1.1 1.6 0.05
let up = v(xdut.dmy) - v(out)
set up_plot = $curplot

* DN alone: the buffer sinks I_up
alter Vup dc = 0
alter Vupb dc = $high
alter Vdn dc = $high
alter Vdnb dc = 0
dc Vout 1.1 1.6 0.05
let i_dn = -i(Vout)

* figures
let off = {$off_plot}.off
let up = {$up_plot}.up
let offset_loop_mv = 1e3 * vecmax(abs(off))
let gm_loop_us = 1e6 * vecmin(i_dn / (off - up))
echo "offset_loop = $&offset_loop_mv"
echo "gm_loop = $&gm_loop_us"
.endc
.end
