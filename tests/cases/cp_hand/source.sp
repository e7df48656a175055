* source.sp  UP source headroom of cp_core at ss, 125 C, 3.0 V
* ==========================================================================
* The kit is set up as the sign-off runs set up the specification's ss
* corner (res and cap high). ptat_ref drives vbias and UP is steered to
* out. The edge is the out at which I_up has fallen 5% below its value at
* the middle of the range.

.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.include build/spice/ptat_ref.spice
.include build/spice/cp_core.spice
.temp 125
.param vdd=3.0 mid=1.35

Vdd   vdd 0 {vdd}
Von   pwr_on 0 {vdd}
Vref  iref 0 1.0
Vout  out 0 {mid}
Vup   up 0 {vdd}
Vupb  upb 0 0
Vdn   dn 0 0
Vdnb  dnb 0 {vdd}

Xref  vdd 0 pwr_on iref vbias ptat_ref
Xdut  vdd 0 vbias up upb dn dnb out cp_core
.nodeset v(xref.viref)={vdd-1.8} v(vbias)={vdd-1.8}

.control
op
let vsg = v(vdd) - v(vbias)
let i_up = i(Vout)
let i_unit = i_up / 4
let vsd = v(vdd) - v(xdut.nu)
let vdsat = @m.xdut.xmp.xmu_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
echo "vsg = $&vsg"
echo "i_unit = $&i_unit"
echo "vsd = $&vsd"
echo "vdsat = $&vdsat"

* edge of the range
let floor = 0.95 * i_up
set floor = "$&floor"
dc Vout 1.35 2.9 0.005
meas dc edge when i(Vout)=$floor fall=1
echo "edge = $&edge"
.endc
.end
