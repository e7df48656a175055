* tail.sp  buffer tail current of cp_core at tt, 125 C, 3.0 V
* ==========================================================================
* ptat_ref drives vbias, both switches are off and out sits at the middle
* of the range. The tail is the drain current of the six NT units.

.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.include build/spice/ptat_ref.spice
.include build/spice/cp_core.spice
.temp 125
.param vdd=3.0 mid=1.35

Vdd   vdd 0 {vdd}
Von   pwr_on 0 {vdd}
Vref  iref 0 1.0
Vout  out 0 {mid}
Vup   up 0 0
Vupb  upb 0 {vdd}
Vdn   dn 0 0
Vdnb  dnb 0 {vdd}

Xref  vdd 0 pwr_on iref vbias ptat_ref
Xdut  vdd 0 vbias up upb dn dnb out cp_core
.nodeset v(xref.viref)={vdd-1.8} v(vbias)={vdd-1.8}

.control
op
let tail = 6 * @m.xdut.xbn.xnt_1.msky130_fd_pr__nfet_g5v0d10v5[id]
let p_tail = 6 * abs(@m.xdut.xbp.xpt_1.msky130_fd_pr__pfet_g5v0d10v5[id])
let unit = @m.xdut.xmp.xmb.msky130_fd_pr__pfet_g5v0d10v5[id]
echo "tail = $&tail"
echo "p_tail = $&p_tail"
echo "unit = $&unit"
.endc
.end
