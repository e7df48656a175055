* fit.inc  tt operating point of ptat_ref as lines in temperature and supply
* ==========================================================================
* Node voltages of the extracted block at tt, fitted over -40 C to 125 C at
* 3.0 V and 3.6 V, for the nodesets of the benches that place ptat_ref. A
* deck that includes this file sets tset and vset, the temperature and the
* supply of its operating point.

.param tset = 27
.param vset = {vdd}
.param p_viref = {vset - 1.79 - 0.00098 * (tset - 27)}
+      p_va    = {0.789 - 0.00147 * (tset - 27)}
+      p_ve0   = {0.729 - 0.00169 * (tset - 27)}
+      p_tail  = {2.15 + 0.2 * (vset - 3.0) - 0.00232 * (tset - 27)}
+      p_n1    = 1.095
+      p_o1    = 1.12
