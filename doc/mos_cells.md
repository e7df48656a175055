# Mirrors, pairs and single devices

## 1. Cells

Every MOS primitive is drawn in 5 V devices under one thick-oxide region, inside a tap ring on b: an n-tap in the n-well for PMOS, a p-tap for NMOS. `prim.mirror` places one finger per unit in a row about its centre, with a dummy finger at each end tied to the ring, source and drains on met2 buses below the row and one met2 bus above it for each gate net. `prim.pair` places four units of each device as a cross-coupled quad, ABBA over BAAB, with a dummy at each row end and a tap strip between the rows, which keeps every diffusion within 15 um of a tap contact. `prim.mos` draws one device, or a series stack in one diffusion.

The cells signed off in signoff/prim.toml are listed in the table below.

| Cell | Use in ptat_ref | Ports | Area |
|---|---|---|---|
| mirror_p_w6_l12_r1_1_1_1_g2_t18_t9_t10_t0 | T18, T9, T10 on viref, T0 on vbias | d0 to d3, viref, vbias, s, b | 1122.8 um2 |
| mirror_n_w6_l16_r1_1_g1_t12_t13 | T12, T13 | d0, d1, g, s, b | 814.9 um2 |
| mirror_p_w2_l4_r1_2_4_g1 | other size | d0 to d2, g, s, b | 402.5 um2 |
| mirror_n_w4_l8_r1_1_g1 | other size | d0, d1, g, s, b | 364.4 um2 |
| pair_p_w100_l8_u4_t1_t4 | T1, T4 | da, db, ga, gb, s, b | 3443 um2 |
| pair_n_w8_l2_u4 | other size | da, db, ga, gb, s, b | 285 um2 |
| mos_n_w3_l4 | T17 | d, g, s, b | 61 um2 |
| mos_n_w0p42_l20_s4 | T16 | d, g, s, b | 367 um2 |
| mos_p_w2_l1 | other size | d, g, s, b | 41.6 um2 |
| mos_p_w3_l8 | T5 | d, g, s, b | 96.5 um2 |

Magic extracts one device per unit at the netlist's w and l, and the dummies with every terminal on b, which LVS drops. tests/test_mirror.py extracts the block's PMOS mirror and holds T0 on vbias apart from the three units on viref; it extracts the block's mirror before commit c7bb38a too, with T5 as a fourth unit on viref. The areas of the table are those of the run of `signoff run signoff/prim.toml` in section 2.

## 2. Matching

benches/prim/mos.sp runs the mirrors and the pair of the block at the block's currents (4.87 uA into the PMOS diode, half of it into the NMOS diode, a 4.87 uA tail under the pair), with every mirror output held at its diode's voltage. The other mirror and pair sizes run beside them, and their ratio errors and systematic offsets join the same rows. T17, the T16 stack, T5 and the single PMOS run beside the kit's own devices of their netlist's sizes at the same bias, and the row single_error holds their currents within 1% of those (0.58% at worst). The hand sigma of a current ratio is gm/ID sqrt(2) A / sqrt(W L) with the kit's A of 12 mV um for the 5 V PMOS and 8.2 mV um for the 5 V NMOS, and gm/ID of the kit device at tt (2.33 /V for the 6/12 PMOS at 4.87 uA, from an operating-point run of the kit device outside the project, and 5.16 /V for the 6/16 NMOS at 2.44 uA). The results of `signoff run signoff/prim.toml` on the extracted cells of commit 336764f, which ended in SIGNOFF PASS, are listed in the table below, 40 fixed-seed samples at tt for the sigmas. Until commit c7bb38a the block's mirror was 4/8 with T5 in it, at a gm/ID of 2.29 /V and a hand sigma of 0.69%, and the two PMOS rows allowed 1.03%; they gave 0.75% and 0.85% then.

| Row | Hand | After extraction | Limit |
|---|---|---|---|
| mirror_error, systematic | 0 | 0.03% at worst | 0.5% |
| t9_t10_mismatch, sigma | 0.47% | 0.58% | 0.70% |
| t0_mismatch, sigma | 0.47% | 0.55% | 0.70% |
| t13_mismatch, sigma | 0.61% | 0.63% | 0.92% |
| pair_offset, sigma | 0.60 mV | 0.65 mV | 0.90 mV |
| pair_systematic | 0 | under 0.001 mV | 0.1 mV |

tests/test_mos_mismatch.py holds the pair's sigma against the hand figure within 35%.

The plan's budget asks for an amplifier offset below about 1 mV sigma and an output mirror error below 0.5%. The pair gives 0.65 mV, and the loads add about 0.4 mV referred to the input (0.63% of 2.44 uA over the pair's transconductance of about 40 uS, an estimate), so the amplifier lands near 0.8 mV. The output mirror does not meet its budget: T0 against T18 spreads by 0.55% and T9 against T10 by 0.58%. Those figures are from this run of 40 samples; with the mirror at 4/8 they were 0.85% and 0.75%. The pair's and the loads' figures moved from 0.56 mV and 0.66% to 0.65 mV and 0.63% between the two runs. The pair and the loads did not change; the deck's other devices did, and the cause of the moves was not studied.

## 3. Faults

The fault mirror_dummy_on_output wires the inner side of the right dummy of every mirror to the first output's drain bus in the layout only, and fails LVS. The fault pair_half_width halves the second device of every pair in both views, by half-width units in the netlist and a notch under each of its gates in the layout. It leaves the sigma rows as they are, so the row pair_systematic holds the offset without mismatch, which the symmetric quad keeps under 0.001 mV, to 0.1 mV; the fault reads 54 mV there.
