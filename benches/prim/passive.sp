* passive.sp  resistance of the poly arrays and capacitance of the MIM plates
* ==========================================================================
* Each array carries 1 uA from a to b with b and sub at ground, and the
* post script holds every value against the hand analysis at the run's
* corner. R1's two interdigitated halves are compared for the mismatch row.
* Each MIM plate is driven by 1 V at 1 MHz on its top plate.

Ir1  0 r1a 1u
Xr1  r1a r1m 0 0 res_high_po_w1p41_l5p49_s8_i
Irf  0 rfa 1u
Xrf  rfa 0 0 res_xhigh_po_w0p69_l19p81_s8
Ir4  0 r4a 1u
Xr4  r4a 0 0 res_high_po_w0p69_l10_s4
Irz  0 rza 1u
Xrz  rza 0 0 res_xhigh_po_w0p69_l15p85_s2

Vcc  cct 0 dc 0 ac 1
Xcc  cct 0 mim_cap_2pf
Vcf  cft 0 dc 0 ac 1
Xcf  cft 0 mim_cap_1pf
Vcs  cst 0 dc 0 ac 1
Xcs  cst 0 mim_cap_0p2pf
Vcc8 cc8 0 dc 0 ac 1
Xcc8 cc8 0 mim_cap_1p8pf

.control
op
let r_r1    = v(r1a) / 1u
let r_rf    = v(rfa) / 1u
let r_r4    = v(r4a) / 1u
let r_rz    = v(rza) / 1u
let first   = (v(r1a) - v(r1m)) / 1u
let second  = v(r1m) / 1u
let r1_half = 100 * (first - second) / ((first + second) / 2)
echo "PASSIVE res res_high_po_w1p41_l5p49_s8_i $&r_r1"
echo "PASSIVE res res_xhigh_po_w0p69_l19p81_s8 $&r_rf"
echo "PASSIVE res res_high_po_w0p69_l10_s4 $&r_r4"
echo "PASSIVE res res_xhigh_po_w0p69_l15p85_s2 $&r_rz"
echo "r1_half_mismatch = $&r1_half"

ac lin 1 1meg 1meg
let c_cc = mag(i(Vcc)) / (2 * pi * 1e6)
let c_cf = mag(i(Vcf)) / (2 * pi * 1e6)
let c_cs = mag(i(Vcs)) / (2 * pi * 1e6)
let c_c8 = mag(i(Vcc8)) / (2 * pi * 1e6)
echo "PASSIVE cap mim_cap_2pf $&c_cc"
echo "PASSIVE cap mim_cap_1pf $&c_cf"
echo "PASSIVE cap mim_cap_0p2pf $&c_cs"
echo "PASSIVE cap mim_cap_1p8pf $&c_c8"
.endc
.end
