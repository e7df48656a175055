* dc.sp  UP and DN currents of cp_core over the output range
* ==========================================================================
* ptat_ref drives vbias, with its own output held at 1.0 V. out is swept
* from 0.7 V to VDD - 1.0 V in 50 mV steps with UP alone, DN alone and both
* off; the step puts VDD/2 on a sweep point at 3.0 V and 3.6 V. Each state
* is set by altering the switch sources. With UP alone the buffer sources
* I_dn into the dummy node, and with DN alone it sinks I_up; hold is the
* largest distance of the dummy node from out in either case.
* The operating point starts from the nodesets of nodeset.inc. The sweeps
* still fall back to gmin stepping at a few points each, where Newton,
* started from the point before, does not settle onto the buffer's
* solution. Separate operating points, each started from the one before,
* stepped only where a chain began, but took ten times as long.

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
.include nodeset.inc

.control
alterparam tset = $temp
reset
op
let vtop = v(top)
let vmid = v(vdd) / 2
let vsup = v(vdd)
set top = "$&vtop"
set mid = "$&vmid"
set high = "$&vsup"

* UP alone
alter Vup dc = $high
alter Vupb dc = 0
alter Vdn dc = 0
alter Vdnb dc = $high
dc Vout 0.7 $top 0.05
let i_up = i(Vout)
let hold_up = v(xdut.dmy) - v(out)
set up_plot = $curplot

* DN alone
alter Vup dc = 0
alter Vupb dc = $high
alter Vdn dc = $high
alter Vdnb dc = 0
dc Vout 0.7 $top 0.05
let i_dn = -i(Vout)
let hold_dn = v(xdut.dmy) - v(out)
set dn_plot = $curplot

* both off
alter Vup dc = 0
alter Vupb dc = $high
alter Vdn dc = 0
alter Vdnb dc = $high
dc Vout 0.7 $top 0.05
let i_off = i(Vout)

* figures, with VDD/2 the sweep point nearest to it
let i_up = {$up_plot}.i_up
let i_dn = {$dn_plot}.i_dn
let hold_mv = 1e3 * max(vecmax(abs({$up_plot}.hold_up)), vecmax(abs({$dn_plot}.hold_dn)))
let at_mid = floor(($mid - 0.7) / 0.05 + 0.5)
let up_mid = i_up[at_mid]
let dn_mid = i_dn[at_mid]
let mean = (i_up + i_dn) / 2
let compliance_pct = 100 * max(vecmax(abs(i_up / up_mid - 1)), vecmax(abs(i_dn / dn_mid - 1)))
let mismatch_range_pct = 100 * vecmax(abs(i_up - i_dn) / mean)
let mismatch_signed_pct = 100 * (up_mid - dn_mid) / mean[at_mid]
let mismatch_pct = abs(mismatch_signed_pct)
let leakage_na = 1e9 * vecmax(abs(i_off))
let i_up_ua = 1e6 * up_mid
let i_dn_ua = 1e6 * dn_mid
echo "i_up = $&i_up_ua"
echo "i_dn = $&i_dn_ua"
echo "compliance = $&compliance_pct"
echo "leakage = $&leakage_na"
echo "mismatch = $&mismatch_pct"
echo "mismatch_range = $&mismatch_range_pct"
echo "mismatch_signed = $&mismatch_signed_pct"
echo "hold = $&hold_mv"
.endc
.end
