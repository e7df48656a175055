* follow.inc  next operating point starts from the last one
* ==========================================================================
* Included in a control section after an operating point or a sweep,
* before the reset of the next one: the nodesets of nodeset.inc take the
* node voltages of the operating point just solved, or of the sweep's last
* point. ngspice cannot index the single value of an operating point, so
* only a longer vector is cut to its last value.

let start = v(xref.viref)
if length(start) > 1
  let start = start[length(start) - 1]
end
alterparam f_viref = $&start
let start = v(vbias)
if length(start) > 1
  let start = start[length(start) - 1]
end
alterparam f_vbias = $&start
let start = v(xref.va)
if length(start) > 1
  let start = start[length(start) - 1]
end
alterparam f_va = $&start
let start = v(xref.vb)
if length(start) > 1
  let start = start[length(start) - 1]
end
alterparam f_vb = $&start
let start = v(xref.ve0)
if length(start) > 1
  let start = start[length(start) - 1]
end
alterparam f_ve0 = $&start
let start = v(xref.tail)
if length(start) > 1
  let start = start[length(start) - 1]
end
alterparam f_tail = $&start
let start = v(xref.n1)
if length(start) > 1
  let start = start[length(start) - 1]
end
alterparam f_n1 = $&start
let start = v(xref.o1)
if length(start) > 1
  let start = start[length(start) - 1]
end
alterparam f_o1 = $&start
let start = v(xdut.dmy)
if length(start) > 1
  let start = start[length(start) - 1]
end
alterparam f_dmy = $&start
let start = v(xdut.nu)
if length(start) > 1
  let start = start[length(start) - 1]
end
alterparam f_nu = $&start
let start = v(xdut.nd)
if length(start) > 1
  let start = start[length(start) - 1]
end
alterparam f_nd = $&start
let start = v(xdut.ng)
if length(start) > 1
  let start = start[length(start) - 1]
end
alterparam f_ng = $&start
let start = v(xdut.bn)
if length(start) > 1
  let start = start[length(start) - 1]
end
alterparam f_bn = $&start
let start = v(xdut.bp)
if length(start) > 1
  let start = start[length(start) - 1]
end
alterparam f_bp = $&start
let start = v(xdut.tn)
if length(start) > 1
  let start = start[length(start) - 1]
end
alterparam f_tn = $&start
let start = v(xdut.tp)
if length(start) > 1
  let start = start[length(start) - 1]
end
alterparam f_tp = $&start
let start = v(xdut.na)
if length(start) > 1
  let start = start[length(start) - 1]
end
alterparam f_na = $&start
let start = v(xdut.pa)
if length(start) > 1
  let start = start[length(start) - 1]
end
alterparam f_pa = $&start
alterparam follow = 1
