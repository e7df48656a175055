* temp.sp  temperature ratio of the ptat_ref output current
* ==========================================================================
* A DC sweep of the circuit temperature from -40 C to 125 C replaces the
* bench temperature. The sweep is written for the datasheet's plot, in
* steps of 15 C: every point of the sweep starts a gmin stepping, in which
* the res_xhigh_po model of RF once overflowed and voided the run.
* The nodeset starts viref and vbias near the working point (see dc.sp).

Vdd   vdd 0 {vdd}
Vout  iout 0 1.0

Xdut vdd 0 vdd iout vbias ptat_ref
.nodeset v(xdut.viref)={vdd-1.8} v(vbias)={vdd-1.8}

.control
dc temp -40 125 15
wrdata temp.dat i(Vout)
let cold = i(Vout)[0]
let hot  = i(Vout)[length(i(Vout)) - 1]
let ratio_value = hot / cold
echo "ratio = $&ratio_value"
.endc
.end
