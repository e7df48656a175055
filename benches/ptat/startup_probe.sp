* startup_probe.sp  start-up of ptat_ref with the filter's own figures
* ==========================================================================
* The startup bench, which also prints the time after the ramp at which
* VDD - viref first reaches 90% of its final value (t_core_us, 0 when it
* is there by the ramp's end), and the
* final VSG and gm/ID of T0, for the start-up budget of the study.

Vdd   vdd 0 pwl(0 0 10u {vdd})
Vout  iout 0 pwl(0 0 {10u / vdd} 1.0)
Cload vbias vdd 2p

Xdut vdd 0 vdd iout vbias ptat_ref

.control
tran 10n 110u 0 50n uic
wrdata startup.dat i(Vout)
let gate_drop = v(vdd) - v(xdut.viref)
let bias_drop = v(vdd) - v(vbias)
meas tran gate_final find gate_drop at=109u
meas tran bias_final find bias_drop at=109u
let vsg_t0 = bias_final
let target = 0.9 * gate_final
meas tran drop_at_ramp find gate_drop at=10u
if drop_at_ramp >= target
  let t_core_us = 0
else
  meas tran core_at when gate_drop=$&target cross=1 td=10u
  let t_core_us = (core_at - 10u) * 1e6
end
let gm_id_t0 = @m.xdut.xtp.xt0.msky130_fd_pr__pfet_g5v0d10v5[gm] / abs(@m.xdut.xtp.xt0.msky130_fd_pr__pfet_g5v0d10v5[id])
echo "t_core_us = $&t_core_us"
echo "vsg_t0 = $&vsg_t0"
echo "gm_id_t0 = $&gm_id_t0"
.endc
.end
