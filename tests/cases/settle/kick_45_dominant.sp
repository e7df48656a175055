* kick_45_dominant.sp  two-pole loop kicked at its dominant node, 45 degrees
* ==========================================================================
* The test reads the .param lines as well, for its hand values. The kick is
* 1 uA for 19 ns with 1 ns edges, 20 fC in all.

.param gm1=31.94e-6 r1=1e6 c1=159.15e-12 gm2=1e-3 r2=26.61e3 c2=10e-12
.param ikick=1e-6 tkick=5e-6 tedge=1e-9 twidth=19e-9
.include twopole.spice
.options reltol=1e-7 abstol=1e-15 vntol=1e-12

Vref  ref 0 1
Xloop ref out twopole
Ikick 0 xloop.n1 pulse(0 {ikick} {tkick} {tedge} {tedge} {twidth} 1)

.control
tran 1n 25u 0 2n
wrdata kick.dat v(xloop.n1)
.endc
.end
