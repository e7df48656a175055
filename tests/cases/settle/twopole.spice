* twopole.spice  two-pole loop of transconductors, R and C
* ==========================================================================
* The values are global parameters that each deck sets. G1 compares out
* with ref into the dominant node n1, and G2 drives out, the node that the
* loop regulates.

.subckt twopole ref out
G1 0 n1 ref out {gm1}
R1 n1 0 {r1}
C1 n1 0 {c1}
G2 0 out n1 0 {gm2}
R2 out 0 {r2}
C2 out 0 {c2}
.ends twopole
