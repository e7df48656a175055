* proof.sp  ptat_ref output current over temperature
* ==========================================================================
* iout is held at 1.0 V and pwr_on tied high, as in the dc bench. The
* current is printed every 15 C from -40 C to 125 C.

Vdd   vdd 0 {vdd}
Vout  iout 0 1.0

Xdut vdd 0 vdd iout vbias ptat_ref

.control
dc temp -40 125 15
let current = i(Vout)
let i_m40 = current[0]
echo "i_out_m40 = $&i_m40"
let i_m25 = current[1]
echo "i_out_m25 = $&i_m25"
let i_m10 = current[2]
echo "i_out_m10 = $&i_m10"
let i_5 = current[3]
echo "i_out_5 = $&i_5"
let i_20 = current[4]
echo "i_out_20 = $&i_20"
let i_35 = current[5]
echo "i_out_35 = $&i_35"
let i_50 = current[6]
echo "i_out_50 = $&i_50"
let i_65 = current[7]
echo "i_out_65 = $&i_65"
let i_80 = current[8]
echo "i_out_80 = $&i_80"
let i_95 = current[9]
echo "i_out_95 = $&i_95"
let i_110 = current[10]
echo "i_out_110 = $&i_110"
let i_125 = current[11]
echo "i_out_125 = $&i_125"
.endc
.end
