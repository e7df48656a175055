* nodeset.inc  starting point of ptat_ref's operating point
* ==========================================================================
* Each node of the loop starts near its tt value on the extracted block,
* fitted over -40 C to 125 C at 3.0 V and 3.6 V. A deck that includes this
* file sets tset to its temperature and resets before its first analysis,
* because the cold points converged only through gmin stepping from the
* 27 C values, and a gmin step can overflow in the res_xhigh_po model of RF.
* vset is the supply at the operating point, where it is not vdd.

.param tset = 27
.param vset = {vdd}
.nodeset v(xdut.viref) = {vset - 1.79 - 0.00098 * (tset - 27)}
+        v(vbias)      = {vset - 1.79 - 0.00098 * (tset - 27)}
+        v(xdut.va)    = {0.789 - 0.00147 * (tset - 27)}
+        v(xdut.vb)    = {0.789 - 0.00147 * (tset - 27)}
+        v(xdut.ve0)   = {0.729 - 0.00169 * (tset - 27)}
+        v(xdut.tail)  = {2.15 + 0.2 * (vset - 3.0) - 0.00232 * (tset - 27)}
+        v(xdut.n1)    = 1.095
+        v(xdut.o1)    = 1.12
