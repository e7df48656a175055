* nodeset.inc  starting point of ptat_ref's operating point
* ==========================================================================
* Each node of the loop starts near its tt value on the extracted block
* (fit.inc). A deck that includes this file sets tset to its temperature
* and resets before its first analysis, because the cold points converged only through gmin stepping from the
* 27 C values, and a gmin step can overflow in the res_xhigh_po model of RF.
* vset is the supply at the operating point, where it is not vdd.

.include fit.inc
.nodeset v(xdut.viref) = {p_viref}
+        v(vbias)      = {p_viref}
+        v(xdut.va)    = {p_va}
+        v(xdut.vb)    = {p_va}
+        v(xdut.ve0)   = {p_ve0}
+        v(xdut.tail)  = {p_tail}
+        v(xdut.n1)    = {p_n1}
+        v(xdut.o1)    = {p_o1}
