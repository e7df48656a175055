* r1_network.spice  extracted-style netlist of R1 between va and ve0
* Written for tests/test_proof.py: eight strips from va to the eight
* emitters of Q0, a dummy strip, Q1 on vb, the mirror drains and pair gates
* on va and vb, and one MOS off both. By hand, va's wiring from T9 to the
* gates is 50.5 ohm and vb's from T10 to the mean of its gates 160 ohm.
.subckt ptat_ref vdd vss pwr_on iout vbias
X0 vss vss__label3xt1 vb sky130_fd_pr__pnp_05v5_W0p68L0p68
X1 vss vss__label3xt1 ve0 sky130_fd_pr__pnp_05v5_W0p68L0p68
X2 vss vss__label3xt1 ve0__a_100_200t1 sky130_fd_pr__pnp_05v5_W0p68L0p68
X3 vss vss__label3xt1 ve0__a_100_200t2 sky130_fd_pr__pnp_05v5_W0p68L0p68
X4 vss vss__label3xt1 ve0__a_100_200t3 sky130_fd_pr__pnp_05v5_W0p68L0p68
X5 vss vss__label3xt1 ve0__a_100_200t4 sky130_fd_pr__pnp_05v5_W0p68L0p68
X6 vss vss__label3xt1 ve0__a_100_200t5 sky130_fd_pr__pnp_05v5_W0p68L0p68
X7 vss vss__label3xt1 ve0__a_100_200t6 sky130_fd_pr__pnp_05v5_W0p68L0p68
X8 vss vss__label3xt1 ve0__a_100_200t7 sky130_fd_pr__pnp_05v5_W0p68L0p68
X9 vss__label3xt2 vss__label3xt1 vss__label3xt2 sky130_fd_pr__pnp_05v5_W0p68L0p68
X10 va__label7xt1 net_1_00_1_00 vss__label3xt3 sky130_fd_pr__res_high_po_1p41 l=5.49
X11 net_1_00_1_00 net_2_00_1_00 vss__label3xt4 sky130_fd_pr__res_high_po_1p41 l=5.49
X12 net_2_00_1_00 net_3_00_1_00 vss__label3xt5 sky130_fd_pr__res_high_po_1p41 l=5.49
X13 net_3_00_1_00 net_4_00_1_00 vss__label3xt6 sky130_fd_pr__res_high_po_1p41 l=5.49
X14 net_4_00_1_00 net_5_00_1_00 vss__label3xt7 sky130_fd_pr__res_high_po_1p41 l=5.49
X15 net_5_00_1_00 net_6_00_1_00 vss__label3xt8 sky130_fd_pr__res_high_po_1p41 l=5.49
X16 net_6_00_1_00 net_7_00_1_00 vss__label3xt9 sky130_fd_pr__res_high_po_1p41 l=5.49
X17 net_7_00_1_00 ve0__a_100_200t0 vss__label3xt10 sky130_fd_pr__res_high_po_1p41 l=5.49
X18 vss__label3xt20 vss__label3xt21 vss__label3xt22 sky130_fd_pr__res_high_po_1p41 l=5.49
X19 vss__label3xt23 o1 viref vss__label3xt24 sky130_fd_pr__nfet_g5v0d10v5 ad=1.5 pd=7 as=1.5 ps=7 w=3 l=4
Rw0 va va__label7xt1 50.5
Rw1 ve0__a_100_200t0 ve0__a_100_200n1 20.0
Rw2 ve0__a_100_200n1 ve0 150.0
Rw3 ve0__a_100_200n1 ve0__a_100_200t1 150.0
Rw4 ve0__a_100_200n1 ve0__a_100_200t2 150.0
Rw5 ve0__a_100_200n1 ve0__a_100_200t3 150.0
Rw6 ve0__a_100_200n1 ve0__a_100_200t4 150.0
Rw7 ve0__a_100_200n1 ve0__a_100_200t5 150.0
Rw8 ve0__a_100_200n1 ve0__a_100_200t6 150.0
Rw9 ve0__a_100_200n1 ve0__a_100_200t7 150.0
Rw10 vb vb__label8xt1 30.0
X20 va__label7xt0 viref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 l=8 w=4
X21 tail va__label7xt2 o1 vdd sky130_fd_pr__pfet_g5v0d10v5 l=8 w=25
X22 tail va__label7xt3 o1 vdd sky130_fd_pr__pfet_g5v0d10v5 l=8 w=25
X23 vdd viref vb__label8xt0 vdd sky130_fd_pr__pfet_g5v0d10v5 l=8 w=4
X24 n1 vb__label8xt2 tail vdd sky130_fd_pr__pfet_g5v0d10v5 l=8 w=25
X25 n1 vb__label8xt3 tail vdd sky130_fd_pr__pfet_g5v0d10v5 l=8 w=25
Rw11 va__label7xt0 va 100.0
Rw12 va va__label7xt2 40.0
Rw13 va va__label7xt3 60.0
Rw14 vb__label8xt0 vb__label8xn1 80.0
Rw15 vb__label8xn1 vb 120.0
Rw16 vb__label8xn1 vb__label8xt2 10.0
Rw17 vb__label8xt0 vb__label8xt3 10.0
Cw0 va vss 1.2e-15
.ends ptat_ref
