* vbias.sp  vbias load and DN mirror pole of cp_core at tt, 27 C, 3.0 V
* ==========================================================================
* ptat_ref is left out and Vbias holds vbias at its working point. The
* load is the imaginary part of the current into vbias at 100 kHz with an
* AC volt on Vbias. UP is steered to the dummy node and DN to out, so the
* current into Vout is the DN sink's. The pole is where that current, fed
* by an AC current into the diode node alone, has fallen 3 dB below its
* value at 1 kHz. Driven from vbias, a feedthrough masks the pole above
* 10 MHz.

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
.param vdd=3.0 mid=1.35 bias=1.2

Vdd   vdd 0 {vdd}
Vbias vbias 0 dc {bias} ac 1
Vout  out 0 {mid}
Vup   up 0 0
Vupb  upb 0 {vdd}
Vdn   dn 0 {vdd}
Vdnb  dnb 0 0

Xdut  vdd 0 vbias up upb dn dnb out cp_core
Idiode 0 xdut.ng dc 0 ac 0

.control
op
let i_dn = i(Vout)
echo "i_dn = $&i_dn"
ac dec 50 1k 1g
let load = -imag(i(Vbias)) / (2 * pi * frequency)
meas ac vbias_load find load at=100k
echo "vbias_load = $&vbias_load"
alter @Vbias[acmag] = 0
alter @Idiode[acmag] = 1
ac dec 50 1k 1g
let gain = mag(i(Vout))
let corner = gain[0] / sqrt(2)
set corner = "$&corner"
meas ac pole when gain=$corner fall=1
let mirror = gain[0]
echo "mirror = $&mirror"
echo "pole = $&pole"
.endc
.end
