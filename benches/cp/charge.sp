* charge.sp  net charge and phase-lead charge of cp_core
* ==========================================================================
* ptat_ref drives vbias and Vout holds out at three levels in turn: the two
* ends of the range, 0.7 V and VDD - 1.0 V, where the sink and the source
* near their triode edges, and 1.3 V, where the loop settles. The operating
* point at each level takes the sources' DC values, UP alone on, and gives
* I_up there. The transient then runs four 100 ns periods from the idle state, with DN high
* from 40 ns to 45 ns of each: UP and DN equal with edges of 100 ps, equal
* with edges of 300 ps, UP leading by 1 ns and UP leading by 3 ns, both with
* edges of 100 ps, and both falling together as a PFD resets them. An edge
* is the whole linear ramp, centred on the 50% time.
* Fcount copies the current into Vout onto Ccount, at 1 V per pC, and each
* period's charge is read off Ccount at its ends. A capacitor integrates
* with the same steps as the charges of the devices at out, which a sum of
* the current over the time points does not after a breakpoint. Ccount
* starts each transient at zero, so that a DC current into out, as under a
* fault, cannot swamp the count's resolution; Rcount is its DC path.
* abstol and chgtol are ngspice's defaults, because tighter ones stop at
* the first DN edge for out below 1.0 V. reltol of 3e-4 and trtol of 1 hold
* the lead error within 0.15 points of a run with 5 ps steps at fs_rhigh,
* -40 C, 3.0 V; at the defaults the charge of a period moved by up to 0.3 fC
* with the time step, 2% of a 1 ns lead when cold.
* At each level the operating point with both switches off is solved from
* the nodesets of nodeset.inc, the transient starts its own from it, and
* the operating point with UP on, for I_up, starts from it (follow.inc).

.param level = 0.7
.param up_on = 0

Vdd   vdd 0 {vdd}
Von   pwr_on 0 {vdd}
Vref  iref 0 1.0
Vout  out 0 {level}
Vtop  top 0 {vdd - 1.0}

* edges: fast ramps of 2 * 50 ps, slow ramps of 2 * 150 ps
Vup   up 0 dc {up_on * vdd} pwl(0 0
+ {40e-9-50e-12} 0 {40e-9+50e-12} {vdd} {45e-9-50e-12} {vdd} {45e-9+50e-12} 0
+ {140e-9-150e-12} 0 {140e-9+150e-12} {vdd} {145e-9-150e-12} {vdd} {145e-9+150e-12} 0
+ {239e-9-50e-12} 0 {239e-9+50e-12} {vdd} {245e-9-50e-12} {vdd} {245e-9+50e-12} 0
+ {337e-9-50e-12} 0 {337e-9+50e-12} {vdd} {345e-9-50e-12} {vdd} {345e-9+50e-12} 0)
Vupb  upb 0 dc {(1 - up_on) * vdd} pwl(0 {vdd}
+ {40e-9-50e-12} {vdd} {40e-9+50e-12} 0 {45e-9-50e-12} 0 {45e-9+50e-12} {vdd}
+ {140e-9-150e-12} {vdd} {140e-9+150e-12} 0 {145e-9-150e-12} 0 {145e-9+150e-12} {vdd}
+ {239e-9-50e-12} {vdd} {239e-9+50e-12} 0 {245e-9-50e-12} 0 {245e-9+50e-12} {vdd}
+ {337e-9-50e-12} {vdd} {337e-9+50e-12} 0 {345e-9-50e-12} 0 {345e-9+50e-12} {vdd})
Vdn   dn 0 dc 0 pwl(0 0
+ {40e-9-50e-12} 0 {40e-9+50e-12} {vdd} {45e-9-50e-12} {vdd} {45e-9+50e-12} 0
+ {140e-9-150e-12} 0 {140e-9+150e-12} {vdd} {145e-9-150e-12} {vdd} {145e-9+150e-12} 0
+ {240e-9-50e-12} 0 {240e-9+50e-12} {vdd} {245e-9-50e-12} {vdd} {245e-9+50e-12} 0
+ {340e-9-50e-12} 0 {340e-9+50e-12} {vdd} {345e-9-50e-12} {vdd} {345e-9+50e-12} 0)
Vdnb  dnb 0 dc {vdd} pwl(0 {vdd}
+ {40e-9-50e-12} {vdd} {40e-9+50e-12} 0 {45e-9-50e-12} 0 {45e-9+50e-12} {vdd}
+ {140e-9-150e-12} {vdd} {140e-9+150e-12} 0 {145e-9-150e-12} 0 {145e-9+150e-12} {vdd}
+ {240e-9-50e-12} {vdd} {240e-9+50e-12} 0 {245e-9-50e-12} 0 {245e-9+50e-12} {vdd}
+ {340e-9-50e-12} {vdd} {340e-9+50e-12} 0 {345e-9-50e-12} 0 {345e-9+50e-12} {vdd})

* charge counter, cleared for each transient
Fcount count 0 Vout -1
Ccount count 0 1e-12
Rcount count 0 1e12
.ic v(count)=0

Xref  vdd 0 pwr_on iref vbias ptat_ref
Xdut  vdd 0 vbias up upb dn dnb out cp_core
.include nodeset.inc

.option reltol=3e-4 trtol=1

.control
alterparam tset = $temp
alterparam oset = 0.7
reset
op
let vtop = v(top)
set top = "$&vtop"
set net_worst = 0
set lead_worst = 0

foreach level 0.7 1.3 $top
  alterparam follow = 0
  alterparam level = $level
  alterparam oset = $level
  alterparam up_on = 0
  reset
  op
  .include follow.inc
  reset
  tran 1e-9 400e-9
  foreach p 0 1 2 3 4
    let at = $p * 100e-9
    meas tran c$p find v(count) at=$&at
  end
  set charge_plot = $curplot
  op
  .include follow.inc
  alterparam up_on = 1
  reset
  op
  let i_up = i(Vout)
  set i_up = "$&i_up"
  setplot $charge_plot
  let net_fast = 1e15 * 1e-12 * (c1 - c0)
  let net_slow = 1e15 * 1e-12 * (c2 - c1)
  let unit = max(abs($i_up), 1e-12)
  let err1 = 100 * abs(1e-12 * (c3 - c2 - c1 + c0) / (unit * 1e-9) - 1)
  let err3 = 100 * abs(1e-12 * (c4 - c3 - c1 + c0) / (unit * 3e-9) - 1)
  let i_up_ua = 1e6 * $i_up
  echo "point: level $level i_up $&i_up_ua uA net $&net_fast $&net_slow fC lead errors $&err1 $&err3 %"
  let worst = max($net_worst, max(abs(net_fast), abs(net_slow)))
  set net_worst = "$&worst"
  let worst = max($lead_worst, max(err1, err3))
  set lead_worst = "$&worst"
end

echo "net = $net_worst"
echo "lead_error = $lead_worst"
.endc
.end
