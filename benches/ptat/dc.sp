* dc.sp  output and supply current of ptat_ref
* ==========================================================================
* iout is held at 1.0 V, the gate of the charge pump's NMOS diode. pwr_on
* is tied high, as in normal operation. The operating point starts from the
* nodesets of nodeset.inc.

Vdd   vdd 0 {vdd}
Von   pwr_on 0 {vdd}
Vout  iout 0 1.0

Xdut vdd 0 pwr_on iout vbias ptat_ref
.include nodeset.inc

.control
alterparam tset = $temp
reset
op
let i_out_ua = i(Vout) * 1e6
let i_vdd_ua = -i(Vdd) * 1e6 - i_out_ua
echo "i_out = $&i_out_ua"
echo "i_vdd = $&i_vdd_ua"
.endc
.end
