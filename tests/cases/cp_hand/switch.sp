* switch.sp  switch drops of cp_core at tt, 27 C, 3.0 V
* ==========================================================================
* ptat_ref drives vbias and out sits at the middle of the range. UP and DN
* are both steered to out, so SU1 and SD1 each carry their own current.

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
.temp 27
.param vdd=3.0 mid=1.35

Vdd   vdd 0 {vdd}
Von   pwr_on 0 {vdd}
Vref  iref 0 1.0
Vout  out 0 {mid}
Vup   up 0 {vdd}
Vupb  upb 0 0
Vdn   dn 0 {vdd}
Vdnb  dnb 0 0

Xref  vdd 0 pwr_on iref vbias ptat_ref
Xdut  vdd 0 vbias up upb dn dnb out cp_core
.nodeset v(xref.viref)={vdd-1.8} v(vbias)={vdd-1.8}

.control
op
let up_drop = v(xdut.nu) - v(out)
let dn_drop = v(out) - v(xdut.nd)
let i_up = @m.xdut.xsu1.xm.msky130_fd_pr__pfet_g5v0d10v5[id]
let i_dn = @m.xdut.xsd1.xm.msky130_fd_pr__nfet_g5v0d10v5[id]
echo "up_drop = $&up_drop"
echo "dn_drop = $&dn_drop"
echo "i_up = $&i_up"
echo "i_dn = $&i_dn"
.endc
.end
