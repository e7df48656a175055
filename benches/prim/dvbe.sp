* dvbe.sp  delta-VBE of the PNP arrays at 5 uA per side
* ==========================================================================
* The 8:1 array is measured inside each of its guard rings and the 24:1
* array inside its psub ring, base and collector grounded. The nwell ring's
* own well goes to a 3.3 V supply.

Vdd vdd 0 3.3

Xpsub e0p e1p 0 0 pnp_array_r8_c3x3_psub
I0p 0 e0p 5u
I1p 0 e1p 5u

Xnwell e0n e1n 0 0 vdd pnp_array_r8_c3x3_nwell
I0n 0 e0n 5u
I1n 0 e1n 5u

Xr24 e0r e1r 0 0 pnp_array_r24_c5x5_psub
I0r 0 e0r 5u
I1r 0 e1r 5u

.control
op
let psub_mv  = (v(e1p) - v(e0p)) * 1000
let nwell_mv = (v(e1n) - v(e0n)) * 1000
let r24_mv   = (v(e1r) - v(e0r)) * 1000
echo "dvbe = $&psub_mv"
echo "dvbe = $&nwell_mv"
echo "dvbe_r24 = $&r24_mv"
.endc
.end
