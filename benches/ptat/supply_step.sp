* supply_step.sp  output current of ptat_ref after supply steps
* ==========================================================================
* VDD falls from 3.6 V to 3.0 V with a 1 us edge and later rises back, with
* pwr_on tied to it and 2 pF on vbias. The figure is the largest deviation
* of I_out from its settled value after each edge, in percent of that
* value, from 50 ns after the edge starts to 48 us after it ends; the first
* 50 ns are left out, because the edge itself couples through the drain of
* T0.

Vdd   vdd 0 pwl(0 3.6 10u 3.6 11u 3.0 60u 3.0 61u 3.6 110u 3.6)
Vout  iout 0 1.0
Cload vbias vdd 2p

Xdut vdd 0 vdd iout vbias ptat_ref

.options reltol=1e-5

.control
tran 2n 110u 0 10n
meas tran settled_low find i(Vout) at=59u
meas tran least_low min i(Vout) from=10.05u to=59u
meas tran most_low max i(Vout) from=10.05u to=59u
meas tran settled_high find i(Vout) at=109u
meas tran least_high min i(Vout) from=60.05u to=109u
meas tran most_high max i(Vout) from=60.05u to=109u
let fall = 100 * max(abs(least_low - settled_low), abs(most_low - settled_low)) / settled_low
let rise = 100 * max(abs(least_high - settled_high), abs(most_high - settled_high)) / settled_high
let worst = max(fall, rise)
echo "di_percent = $&worst"
.endc
.end
