* psrr.sp  supply rejection of ptat_ref at 300 kHz and 3 MHz
* ==========================================================================
* A unit AC signal on VDD with pwr_on tied to it, as in ac.sp. The change of
* the output current is read through Vout, which holds iout at 1.0 V.
* vbias is unloaded, the case where the filter has only CF. The share of
* the ripple that reaches the mirror's gate and source, |1 - v(viref)|, is
* printed for the hand figures.
* The operating point starts from the nodesets of nodeset.inc.

Vdd   vdd 0 dc {vdd} ac 1
Vout  iout 0 1.0

Xdut vdd 0 vdd iout vbias ptat_ref
.include nodeset.inc

.control
alterparam tset = $temp
reset
ac dec 50 100k 10meg
let i_per_v = mag(i(Vout)) * 1e9
meas ac i_per_v_300k find i_per_v at=300k
meas ac i_per_v_3meg find i_per_v at=3meg
let share = mag(1 - v(xdut.viref))
meas ac viref_share_300k find share at=300k
meas ac viref_share_3meg find share at=3meg
.endc
.end
