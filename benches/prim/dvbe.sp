* dvbe.sp  delta-VBE of the 8:1 PNP array at 5 uA per side
* ==========================================================================

Xdut e0 e1 0 0 pnp_array_r8_c3x3_psub
I0 0 e0 5u
I1 0 e1 5u

.control
op
let dvbe_mv = (v(e1) - v(e0)) * 1000
echo "dvbe = $&dvbe_mv"
.endc
.end
