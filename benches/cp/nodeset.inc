* nodeset.inc  starting point of the operating point of the cp benches
* ==========================================================================
* ptat_ref, placed as Xref, starts near its tt values on the extracted
* block (benches/ptat/fit.inc), as in ptat_ref's own benches. The core,
* placed as Xdut, starts near its tt values on the schematic with both
* switches off and out at oset, fitted from 0.7 V to VDD - 1.0 V: the switches' sources stay a gate-source
* voltage away from the rails, the n-pair works alone when out is high (hi)
* and the p-pair when it is low (lo), and each pair's tail stops at a rail.
* ngspice refuses a nodeset on a node that the netlist lacks, so a fault
* that takes a part out of the core must leave its nets in place.
* follow.inc sets follow and the node voltages of the last operating point
* as f_*, so that a bench can start each operating point from the one
* before it. A deck that includes this file sets tset to its temperature
* and resets before its first analysis.

.include ../ptat/fit.inc
.param oset   = {vdd / 2}
.param follow = 0

.param g_viref = {p_viref}
+      g_vbias = {p_viref}
+      g_va    = {p_va}
+      g_vb    = {p_va}
+      g_ve0   = {p_ve0}
+      g_tail  = {p_tail}
+      g_n1    = {p_n1}
+      g_o1    = {p_o1}
.param lo      = {min(max((oset - 0.7) / 0.8, 0), 1)}
.param hi      = {min(max((oset - vset / 2 - 0.1) / 0.4, 0), 1)}
.param g_dmy   = {oset}
+      g_nu    = {max(oset + 0.1 - 0.067 * (vset - 3.0), 1.45 + 0.15 * (vset - 3.0) - 0.0008 * (tset - 27))}
+      g_nd    = {min(oset - 0.035 - 0.00025 * (tset - 27), vset - 1.27 + 0.0015 * (tset - 27))}
+      g_ng    = {1.152 + 0.00025 * (tset - 27)}
+      g_bn    = {0.912 - 0.00066 * (tset - 27)}
+      g_bp    = {vset - 1.157 + 0.0012 * (tset - 27)}
+      g_tn    = {max(oset - 1.096 - 0.12 * (vset - 3.0) + 0.0004 * (tset - 27) - 0.15 * hi, 0)}
+      g_tp    = {min(oset + 1.263 + 0.115 * (vset - 3.0) - 0.00085 * (tset - 27) + 0.2 * (1 - lo), vset)}
+      g_na    = {vset - 1.06 - 0.53 * lo}
+      g_pa    = {1.27 + 0.00072 * (tset - 27) - 0.4 * hi}

.param f_viref = 0
+      f_vbias = 0
+      f_va    = 0
+      f_vb    = 0
+      f_ve0   = 0
+      f_tail  = 0
+      f_n1    = 0
+      f_o1    = 0
+      f_dmy   = 0
+      f_nu    = 0
+      f_nd    = 0
+      f_ng    = 0
+      f_bn    = 0
+      f_bp    = 0
+      f_tn    = 0
+      f_tp    = 0
+      f_na    = 0
+      f_pa    = 0

.nodeset v(xref.viref) = {follow * f_viref + (1 - follow) * g_viref}
+        v(vbias) = {follow * f_vbias + (1 - follow) * g_vbias}
+        v(xref.va) = {follow * f_va + (1 - follow) * g_va}
+        v(xref.vb) = {follow * f_vb + (1 - follow) * g_vb}
+        v(xref.ve0) = {follow * f_ve0 + (1 - follow) * g_ve0}
+        v(xref.tail) = {follow * f_tail + (1 - follow) * g_tail}
+        v(xref.n1) = {follow * f_n1 + (1 - follow) * g_n1}
+        v(xref.o1) = {follow * f_o1 + (1 - follow) * g_o1}
+        v(xdut.dmy) = {follow * f_dmy + (1 - follow) * g_dmy}
+        v(xdut.nu) = {follow * f_nu + (1 - follow) * g_nu}
+        v(xdut.nd) = {follow * f_nd + (1 - follow) * g_nd}
+        v(xdut.ng) = {follow * f_ng + (1 - follow) * g_ng}
+        v(xdut.bn) = {follow * f_bn + (1 - follow) * g_bn}
+        v(xdut.bp) = {follow * f_bp + (1 - follow) * g_bp}
+        v(xdut.tn) = {follow * f_tn + (1 - follow) * g_tn}
+        v(xdut.tp) = {follow * f_tp + (1 - follow) * g_tp}
+        v(xdut.na) = {follow * f_na + (1 - follow) * g_na}
+        v(xdut.pa) = {follow * f_pa + (1 - follow) * g_pa}
