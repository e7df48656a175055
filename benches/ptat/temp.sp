* temp.sp  temperature ratio of the ptat_ref output current
* ==========================================================================
* The operating point is solved on its own at each temperature from -40 C
* to 125 C in steps of 15 C, each from the nodesets of nodeset.inc at that
* temperature, and the points are written for the datasheet's plot. A DC
* sweep of the temperature fell back to gmin stepping at most points,
* however fine its steps, and the res_xhigh_po model of RF once overflowed
* in such a step and voided the run.

Vdd   vdd 0 {vdd}
Vout  iout 0 1.0

Xdut vdd 0 vdd iout vbias ptat_ref
.include nodeset.inc

.control
let points  = 12
let temps   = vector(points) * 15 - 40
let current = vector(points)
let k = 0
while k < points
  let celsius = temps[k]
  alterparam tset = $&celsius
  reset
  option temp = $&celsius
  op
  let current[k] = i(Vout)
  let k = k + 1
end

setplot const
setscale temps
wrdata temp.dat current
let ratio_value = current[points - 1] / current[0]
echo "ratio = $&ratio_value"
.endc
.end
