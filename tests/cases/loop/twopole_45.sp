* twopole_45.sp  two-pole test loop, 45 degrees of phase margin
* ==========================================================================
* The test reads the .param line as well, for its hand margin.

.param gm1=1e-3 ro1=200e3 r1=200e3 c1=1.59e-9 gm2=1e-3 r2=10e3 c2=22.6e-12

Vref ref 0 0
Xv   ref twopole_loop vac=1
Xi   ref twopole_loop iac=1
.end
