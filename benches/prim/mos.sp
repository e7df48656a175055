* mos.sp  mirror ratio errors and pair offset at the block's currents
* ==========================================================================
* The PMOS mirror takes 4.87 uA in its diode T18, with viref and vbias
* joined, and every output is held at the diode's voltage. The tail T5 is
* a single device of its own since the block carries it at 3/4 of a branch. The NMOS load
* takes half of it in T12, its output held the same way. The pair shares a
* 4.87 uA tail with both gates at 0.8 V and both drains at 0.5 V; its input
* offset is the difference of the drain currents over the differential
* transconductance, which a 1 mV step on ga measures. The other sizes of
* each cell run beside them at their own currents: the 1:2:4 PMOS mirror
* and the NMOS mirror at 2 uA in the diode, the NMOS pair on a 4 uA tail
* with its drains at VDD. T17, the T16 stack and the PMOS device run beside
* the kit's own devices of the same sizes at the same bias, and so does T5.

Vdd   vdd 0 3.3

Xp    pd0 po1 po2 po4 pd0 pd0 vdd vdd mirror_p_w6_l12_r1_1_1_1_g2_t18_t9_t10_t0
Ip    pd0 0 4.87u
Ep    ph 0 pd0 0 1
Vp1   ph po1 0
Vp2   ph po2 0
Vp4   ph po4 0

Xn    nd0 no1 nd0 0 0 mirror_n_w6_l16_r1_1_g1_t12_t13
In    vdd nd0 2.435u
En    nh 0 nd0 0 1
Vn1   no1 nh 0

Xq    qd0 qo1 qo2 qd0 vdd vdd mirror_p_w2_l4_r1_2_4_g1
Iq    qd0 0 2u
Eq    qh 0 qd0 0 1
Vq1   qh qo1 0
Vq2   qh qo2 0

Xm    md0 mo1 md0 0 0 mirror_n_w4_l8_r1_1_g1
Im    vdd md0 2u
Em    mh 0 md0 0 1
Vm1   mo1 mh 0

Xc    nda ndb nga ngb ntail 0 pair_n_w8_l2_u4
Ic    ntail 0 4u
Vnga  nga 0 1.5
Vngb  ngb 0 1.5
Vnda  vdd nda 0
Vndb  vdd ndb 0

* single devices against the kit's own devices of the same sizes
Xs17  s17 s17g 0 0 mos_n_w3_l4
Vs17  s17 0 1.0
Vs17g s17g 0 1.0
Xk17  k17 s17g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=4 nf=1
Vk17  k17 0 1.0
Xs16  s16 vdd 0 0 mos_n_w0p42_l20_s4
Vs16  s16 0 1.5
Xk16a k16 vdd k1 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1
Xk16b k1 vdd k2 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1
Xk16c k2 vdd k3 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1
Xk16d k3 vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1
Vk16  k16 0 1.5
Xsp   sp spg vdd vdd mos_p_w2_l1
Vsp   sp 0 1.8
Vspg  spg 0 2.0
Xkp   kp spg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1
Vkp   kp 0 1.8
Xs5   s5 s5g vdd vdd mos_p_w3_l8
Vs5   s5 0 1.8
Vs5g  s5g 0 1.8
Xk5   k5 s5g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=8 nf=1
Vk5   k5 0 1.8

Xa    pda pdb pga pgb ptail vdd pair_p_w100_l8_u4_t1_t4
It    vdd ptail 4.87u
Vga   pga 0 0.8
Vgb   pgb 0 0.8
Vda   pda 0 0.5
Vdb   pdb 0 0.5

.control
op
let t18   = 4.87u
let t9    = -i(Vp1)
let t10   = -i(Vp2)
let t0    = -i(Vp4)
let t13   = -i(Vn1)
let e9    = 100 * (t9 / t18 - 1)
let e10   = 100 * (t10 / t18 - 1)
let e0    = 100 * (t0 / t18 - 1)
let e13   = 100 * (t13 / 2.435u - 1)
let m9_10 = 100 * (t9 - t10) / ((t9 + t10) / 2)
let ia    = i(Vda)
let ib    = i(Vdb)
let a9    = abs(e9)
let a10   = abs(e10)
let a0    = abs(e0)
let a13   = abs(e13)
let a21   = abs(100 * (-i(Vq1) / 4u - 1))
let a41   = abs(100 * (-i(Vq2) / 8u - 1))
let am    = abs(100 * (-i(Vm1) / 2u - 1))
let d17   = abs(100 * (i(Vs17) / i(Vk17) - 1))
let d16   = abs(100 * (i(Vs16) / i(Vk16) - 1))
let dp    = abs(100 * (i(Vsp) / i(Vkp) - 1))
let d5    = abs(100 * (i(Vs5) / i(Vk5) - 1))
let na    = i(Vnda)
let nb    = i(Vndb)
echo "mirror_error = $&a9"
echo "mirror_error = $&a10"
echo "mirror_error = $&a0"
echo "mirror_error = $&a13"
echo "mirror_error = $&a21"
echo "mirror_error = $&a41"
echo "mirror_error = $&am"
echo "single_error = $&d17"
echo "single_error = $&d16"
echo "single_error = $&dp"
echo "single_error = $&d5"
echo "t9_t10_mismatch = $&m9_10"
echo "t0_mismatch = $&e0"
echo "t13_mismatch = $&e13"
alter Vga dc = 0.801
alter Vnga dc = 1.501
op
let gm       = ((i(Vda) - i(Vdb)) - (op1.ia - op1.ib)) / 1m
let offset   = (op1.ia - op1.ib) / gm * 1000
let drawn    = abs(offset)
let ngm      = ((i(Vnda) - i(Vndb)) - (op1.na - op1.nb)) / 1m
let noffset  = abs((op1.na - op1.nb) / ngm * 1000)
echo "pair_offset_mv = $&offset"
echo "pair_systematic_mv = $&drawn"
echo "pair_systematic_mv = $&noffset"
.endc
.end
