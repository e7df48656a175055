* loop.sp  loop gain of ptat_ref by double injection at viref
* ==========================================================================
* ptat_ref_loop is ptat_ref with the drain of T17 moved off viref onto its
* own net, with the probe sources between them. Xv carries the voltage
* injection and Xi the current injection; the loop-gain tool writes that
* subcircuit and the analysis. vbias carries the 2 pF gate load of the
* port table.

Vdd    vdd 0 {vdd}
Vout_v iout_v 0 1.0
Vout_i iout_i 0 1.0

Xv vdd 0 vdd iout_v vbias_v ptat_ref_loop vac=1
Xi vdd 0 vdd iout_i vbias_i ptat_ref_loop iac=1

Cload_v vbias_v vdd 2p
Cload_i vbias_i vdd 2p
.end
