* follow.inc  next operating point starts from the last one
* ==========================================================================
* Included in a control section after an operating point, before the
* reset of the next one: the nodesets of nodeset.inc take the node
* voltages of the operating point just solved.

let start = v(xref.viref)
alterparam f_viref = $&start
let start = v(vbias)
alterparam f_vbias = $&start
let start = v(xref.va)
alterparam f_va = $&start
let start = v(xref.vb)
alterparam f_vb = $&start
let start = v(xref.ve0)
alterparam f_ve0 = $&start
let start = v(xref.tail)
alterparam f_tail = $&start
let start = v(xref.n1)
alterparam f_n1 = $&start
let start = v(xref.o1)
alterparam f_o1 = $&start
let start = v(xdut.dmy)
alterparam f_dmy = $&start
let start = v(xdut.nu)
alterparam f_nu = $&start
let start = v(xdut.nd)
alterparam f_nd = $&start
let start = v(xdut.ng)
alterparam f_ng = $&start
let start = v(xdut.bn)
alterparam f_bn = $&start
let start = v(xdut.bp)
alterparam f_bp = $&start
let start = v(xdut.tn)
alterparam f_tn = $&start
let start = v(xdut.tp)
alterparam f_tp = $&start
let start = v(xdut.na)
alterparam f_na = $&start
let start = v(xdut.pa)
alterparam f_pa = $&start
alterparam follow = 1
