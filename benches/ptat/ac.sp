* ac.sp  supply rejection of ptat_ref at 1 MHz
* ==========================================================================
* A unit AC signal on VDD, pwr_on tied to it; the change of the output
* current is read through Vout.
* The operating point starts from the nodesets of nodeset.inc.

Vdd   vdd 0 dc {vdd} ac 1
Vout  iout 0 1.0

Xdut vdd 0 vdd iout vbias ptat_ref
.include nodeset.inc

.control
alterparam tset = $temp
reset
ac dec 10 1k 10meg
let magnitude = mag(i(Vout))
meas ac current_1meg find magnitude at=1meg
let i_per_v = current_1meg * 1e9
echo "i_per_v_1meg = $&i_per_v"
.endc
.end
