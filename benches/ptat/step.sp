* step.sp  kick response of the ptat_ref loop
* ==========================================================================
* 1 uA for 19 ns with 1 ns edges (20 fC) is pushed into the first-stage
* output o1, the loop's dominant node, reached by name, from the DC
* operating point, and v(o1) is written for the kick measure of the post
* script. The kick starts 1 us in, which gives the post script its 1 us of
* baseline, and the window after the kick is five times the settle limit.
* vbias carries the 2 pF gate load of the port table. The tight reltol
* keeps the simulator's error far below the swing.
* The operating point starts from the nodesets of nodeset.inc.

Vdd   vdd 0 {vdd}
Vout  iout 0 1.0
Cload vbias vdd 2p

Xdut vdd 0 vdd iout vbias ptat_ref
.include nodeset.inc

Ikick 0 xdut.o1 pulse(0 1u 1u 1n 1n 19n 1)

.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
alterparam tset = $temp
reset
tran 2n 7.6u 0 5n
wrdata step.dat v(xdut.o1)
.endc
.end
