* buffer.sp  dummy-node buffer of cp_core over the output range
* ==========================================================================
* ptat_ref drives vbias and out is swept from 0.7 V to VDD - 1.0 V in 50 mV
* steps with both switches off, UP alone and DN alone. With UP alone the
* buffer sources I_dn into the dummy node, and with DN alone it sinks I_up;
* hold is the largest distance of the dummy node from out in either case.
* offset is the distance with both off, over the whole range and over
* 1.1 V to 1.6 V, where the loop settles. The buffer's transconductance
* there is I_dn over the move of the dummy node from off to UP alone.
* The nodeset starts viref and vbias near the working point, as in
* ptat_ref's own benches.

Vdd   vdd 0 {vdd}
Von   pwr_on 0 {vdd}
Vref  iref 0 1.0
Vout  out 0 {vdd / 2}
Vtop  top 0 {vdd - 1.0}
Vup   up 0 0
Vupb  upb 0 {vdd}
Vdn   dn 0 0
Vdnb  dnb 0 {vdd}

Xref  vdd 0 pwr_on iref vbias ptat_ref
Xdut  vdd 0 vbias up upb dn dnb out cp_core
.nodeset v(xref.viref)={vdd-1.8} v(vbias)={vdd-1.8}

.control
op
let vtop = v(top)
let vsup = v(vdd)
set top = "$&vtop"
set high = "$&vsup"

* both off
dc Vout 0.7 $top 0.05
let off = v(xdut.dmy) - v(out)
set off_plot = $curplot

* UP alone: the buffer sources I_dn
alter Vup dc = $high
alter Vupb dc = 0
alter Vdn dc = 0
alter Vdnb dc = $high
dc Vout 0.7 $top 0.05
let up = v(xdut.dmy) - v(out)
set up_plot = $curplot

* DN alone: the buffer sinks I_up
alter Vup dc = 0
alter Vupb dc = $high
alter Vdn dc = $high
alter Vdnb dc = 0
dc Vout 0.7 $top 0.05
let dn = v(xdut.dmy) - v(out)
let i_dn = -i(Vout)

* figures; sweep points 8 to 18 run from 1.1 V to 1.6 V
let off = {$off_plot}.off
let up = {$up_plot}.up
let hold_mv = 1e3 * max(vecmax(abs(up)), vecmax(abs(dn)))
let offset_mv = 1e3 * vecmax(abs(off))
let off_loop = off[8,18]
let gm = i_dn[8,18] / (off[8,18] - up[8,18])
let offset_loop_mv = 1e3 * vecmax(abs(off_loop))
let gm_loop_us = 1e6 * vecmin(gm)
echo "hold = $&hold_mv"
echo "offset = $&offset_mv"
echo "offset_loop = $&offset_loop_mv"
echo "gm_loop = $&gm_loop_us"
.endc
.end
