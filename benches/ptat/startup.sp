* startup.sp  start-up of ptat_ref after a 10 us supply ramp
* ==========================================================================
* VDD ramps from 0 V in 10 us with pwr_on tied to it, from zero initial
* conditions, and vbias carries the 2 pF gate load of the port table. The
* output is held at 1.0 V, or at VDD while VDD is lower, as the charge
* pump's NMOS diode would hold it. I_out is written for the settling
* measure of the post script.

Vdd   vdd 0 pwl(0 0 10u {vdd})
Vout  iout 0 pwl(0 0 {10u / vdd} 1.0)
Cload vbias vdd 2p

Xdut vdd 0 vdd iout vbias ptat_ref

.control
tran 10n 110u 0 50n uic
wrdata startup.dat i(Vout)
.endc
.end
