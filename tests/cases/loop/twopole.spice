* twopole.spice  two-pole test loop of transconductors, R and C
* ==========================================================================
* The values are global parameters that each deck sets. The loop is broken
* at the output of X1, whose own output resistance stays on the driver side
* while R1 and C1 stay on the load side.

.subckt ota out inp inn gm=1e-3 ro=1e6
G1 0 out inp inn {gm}
Ro out 0 {ro}
.ends ota

.subckt twopole ref
X1 n1 ref n2 ota
+ gm={gm1} ro={ro1}
R1 n1 0 {r1}
C1 n1 0 {c1}
G2 0 n2 n1 0 {gm2}
R2 n2 0 {r2}
C2 n2 0 {c2}
.ends twopole
