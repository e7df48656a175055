# ptat_ref

## 1. Design

ptat_ref is a 5 uA PTAT current reference for a charge-pump PLL on the 5 V devices of sky130A. Two vertical PNP devices in an 8:1 ratio set delta-VBE across R1, a two-stage error amplifier holds the top of R1 at the emitter of the 1x device through the PMOS mirror on viref, and a filtered output mirror sources the current into iout. The circuit, its sizes and its figures on the schematic are given in doc/ptat_ref_schematic.md. This datasheet covers the layout and the figures after extraction.

`blocks.ptat_ref(i_out=5e-6, supply=3.3, viref_filter=True)` returns the netlist and the layout of the cell `ptat_ref`. Its ports are listed in the table below. Each is a pin in the top cell.

| Port | Direction | Pin | Description |
|---|---|---|---|
| vdd | supply | met4, top of the vdd strap | 3.0 V to 3.6 V |
| vss | supply | met4, foot of the vss strap | ground and substrate |
| pwr_on | input | met2, foot of its trunk | high enables the start-up pull-down |
| iout | output | met2, top of its trunk | 5 uA PTAT current sourced from vdd |
| vbias | output | met2, top of its trunk | filtered viref, up to 2 pF of gate load to vdd |

The inner nets that the benches probe by name carry plain labels (met2.label) on their trunks in the top cell: viref, o1, va and vb.

## 2. Floorplan

The primitives are placed as instances, and the GDS keeps the hierarchy. The MOS devices fill a left column, right-aligned on a routing channel, and the passives and the core fill a right column, left-aligned on the other side of it. The PNP array in its psub guard ring and R1 lie together in the right column, away from the output mirror and from T16, which lie at the top and the bottom of the left column. The placement of the block as built is listed in the table below, in micrometres from the lower left corner of the block.

| Instance | Part | x | y | Width | Height |
|---|---|---|---|---|---|
| XT16 | mos_n_w0p42_l20_s4 (T16) | 0.0 | 4.2 | 87.7 | 4.2 |
| XT17 | mos_n_w3_l4 (T17) | 77.5 | 15.6 | 10.2 | 6.8 |
| XTN | mirror_n_w6_l16_r1_1_g1_t12_t13 (T12, T13) | 18.2 | 25.5 | 69.4 | 11.7 |
| XTA | pair_p_w100_l8_u4_t1_t4 (T1, T4) | 26.8 | 40.2 | 60.9 | 58.4 |
| XTP | mirror_p_w4_l8_r1_1_1_1_1_g2_t18_t9_t10_t5_t0 | 23.3 | 101.6 | 64.3 | 12.8 |
| XRF | res_xhigh_po_w0p69_l19p81_s8 (RF) | 0.0 | 88.1 | 13.2 | 26.4 |
| XCC | mim_cap_2pf (CC) | 99.7 | 0.0 | 32.8 | 31.8 |
| XR1 | res_high_po_w1p41_l5p49_s8_i (R1) | 99.7 | 38.1 | 20.5 | 12.1 |
| XQ | pnp_array_r8_c3x3_psub (Q0, Q1) | 99.7 | 53.2 | 15.2 | 14.2 |
| XCF | mim_cap_1pf (CF) | 99.7 | 70.4 | 23.5 | 22.5 |

The block is 132.4 um by 114.84 um, 15,205 um2, against the stretch row of 20,000 um2. Cells keep 3 um between each other, which clears every well and thick-oxide spacing, and the PNP array is the only thin-oxide part. T5 sits in the mirror row only, and the tail node runs from its drain bus to the source column of the pair. CC and CF are placed in the passive column and not over the MOS devices, so no lane has to keep clear of their met3 plates in the MOS column. Drawing them over the amplifier would save about 1,560 um2.

## 3. Routing

The wiring of the top cell uses the layers in the table below. Every net between two parts runs on its own trunk, so viref and vbias never share a line.

| Layer | Use |
|---|---|
| met1 | inside the primitives; tabs and the bridge from the PNP's n-well base across its collector ring to the guard ring |
| met2 | one vertical trunk per signal net in the channel, 0.4 um wide on a 1 um pitch; the route of ve0 from the PNP's e0 round R1 to its b port; drops from the resistor ports |
| met3 | horizontal lanes, 0.4 um wide, from each pin to its trunk or strap; short vertical drops under the single devices |
| met4 | the vss and vdd straps, 2.4 um wide, over the channel; the rail of each MIM top plate carried out to its lane |

The trunks are ordered pwr_on, iout, tail, n1, o1, viref, va, vb and vbias from the MOS side, with the vss strap over the first half and the vdd strap over the second. A mirror bus leaves through a via2 at its right end, a pair pin column through a via stack at a height clear of the pair's own met2, and the three short pin columns of T16 and T17 and their rings drop on met3 to lanes below the device, the leftmost lowest, so no lane crosses another's drop. A lane whose height the pins leave free takes the first height that keeps its spacing to every wire already drawn, and the build refuses a layout in which two nets of the top cell come closer than their metal's spacing. The floorplan and the routes are drawn from the block's netlist, so the variants of the planted faults build their own layouts. A netlist with a part the floorplan does not place, such as the Miller resistor of the start-up study, is returned without a layout.

## 4. Layout

The picture below is drawn by `slicebias build ptat` from the GDS (build/png/ptat_ref.png) and copied here by `make picture`.

![Layout of ptat_ref](ptat_ref_layout.png)

## 5. Results after extraction

`signoff run signoff/ptat.toml` extracts the block with Magic (`parasitics = "rc"`) and runs every bench on the extracted netlist, at the nine corners and at the temperatures and supplies of each row. The worst figures of that run on the layout of this landing are listed in the table below.

| Row | Limit | Worst | Where | Range over the points |
|---|---|---|---|---|
| iout_27c | 3.75 uA to 6.25 uA | 5.818 uA | ss_rlow, 3.6 V | 4.212 to 5.818 uA |
| tc_ratio | 1.4 to 2.1 | 1.671 | sf, 3.6 V | 1.671 to 1.714 |
| supply_sensitivity | 0.1 | 0.0379 | ff_rhigh, -40 C | 0.0063 to 0.0379 |
| noise_100k | 5 pA/rtHz | 3.93 pA/rtHz | ss_rlow, 125 C, 3.0 V | 2.43 to 3.93 pA/rtHz |
| startup | 20 us | 14.61 us | ss, 125 C, 3.0 V | 4.21 to 14.61 us |
| mc_spread | sigma/mean 0.0267 | 0.0218 | tt, 40 samples | |
| step_overshoot | 15% | 6.37% | fs, 125 C | 1.48% to 6.37% |
| step_settle | 1.3 us | 0.861 us | ff_rhigh, -40 C | 0.410 to 0.861 us |
| psrr_300k | 2,000 nA/V | 633.0 nA/V | ff_rhigh, -40 C, 3.6 V | 162.0 to 633.0 nA/V |
| psrr_3meg | 1,000 nA/V | 602.1 nA/V | fs, -40 C, 3.0 V | 323.1 to 602.1 nA/V |
| supply_current (stretch) | 30 uA | 30.79 uA, missed | ss_rlow, 125 C, 3.6 V | 13.08 to 30.79 uA |
| psrr_1meg (stretch) | measured | 611.5 nA/V at tt | | 494.7 to 775.5 nA/V |
| area (stretch) | 20,000 um2 | 15,205 um2 | | |

Every binding row holds after extraction. The figures of the table are from the whole `signoff run signoff/ptat.toml` on the layout of commit 9a3983b, and those of psrr_300k and psrr_3meg from the same command on the unchanged layout of the landing that added them. psrr_300k and psrr_3meg are rows of the project, described in section 6.

At tt, `signoff sim signoff/ptat.toml dc --corner tt` with and without `--schematic` gives the currents in the table below, at the six nominal points of the dc bench (on the layout of commit 9a3983b). The nominal currents move by less than 0.01%. The 40-sample mismatch spread moves from 0.0208 on the schematic to 0.0218 after extraction; the cause of that change was not studied.

| Point | i_out, schematic | i_out, extracted | i_vdd, schematic | i_vdd, extracted |
|---|---|---|---|---|
| 27 C, 3.0 V | 4.8682 uA | 4.8684 uA | 19.429 uA | 19.421 uA |
| 27 C, 3.6 V | 4.8766 uA | 4.8769 uA | 19.447 uA | 19.439 uA |
| -40 C, 3.0 V | 3.7824 uA | 3.7826 uA | 15.073 uA | 15.067 uA |
| 125 C, 3.6 V | 6.4123 uA | 6.4127 uA | 25.611 uA | 25.602 uA |

The rejection at 1 MHz is 195.5 to 391.9 nA/V over the corners on the schematic (`signoff sim signoff/ptat.toml ac --schematic`) and 494.7 to 775.5 nA/V after extraction. At tt, 3.3 V, runs of the extracted netlist with capacitances taken out (not kept in the project) put about a third of that growth on the wiring capacitance of vbias to vss and to viref, which lets part of the ripple past CF, and about a quarter more on the wiring capacitance of viref (section 6).

## 6. Supply rejection

The output device T0 turns the part of the supply ripple that reaches its gate and source into current, gm0 = 11.15 uS per volt at tt (gm/ID of 2.29 /V at 4.87 uA). The loop holds viref's share of the ripple small below its crossover fu of 563 kHz (`signoff sim signoff/ptat.toml loop --corner tt --schematic`), RF and CF divide that share by |1 + jf/fc| on its way to vbias, with fc = 1/(2 pi RF CF) = 318 kHz at nominal (246 kHz to 424 kHz over the passive corners), and CC keeps o1 on vss so that T17 does not carry the ripple onto viref. The rows psrr_300k and psrr_3meg hold the rejection of I_out where these returns and the filter decide it. benches/ptat/psrr.sp drives VDD with a unit AC signal, holds iout at 1.0 V and leaves vbias unloaded.

The hand figures of the block and of the faults that each row holds are listed in the table below (`python -m slicebias.analysis.rejection`). The block's worst is taken at the highest gm0 (12.82 uS) and the highest filter corner, with viref's share as the psrr bench reads it after extraction (1.2% to 6.2% at 300 kHz, 14.3% to 18.8% at 3 MHz). At 3 MHz the block's figure also carries the floor that vbias's capacitance to vss (12.7 fF) and to viref (14.9 fF) leaves over CF, and the current through iout's capacitance to vdd and tail (10.3 fF). The faults' least is taken at the lowest gm0 (9.75 uS). Each limit is the geometric mean of the two, rounded to one significant figure.

| Row | Frequency | Block, worst by hand | Fault, least by hand | Limit | Block after extraction | Fault after extraction |
|---|---|---|---|---|---|---|
| psrr_300k | 300 kHz | 653 nA/V | 5,629 nA/V (CC to vdd) | 2,000 nA/V | 162 to 633 nA/V | 5,757 nA/V at least |
| psrr_3meg | 3 MHz | 756 nA/V | 1,585 nA/V (T0 on viref) | 1,000 nA/V | 323 to 602 nA/V | 1,588 nA/V at least |

With CF returned to vss, vbias is held to ground above fc and T0 carries |1 - H(f)| of the ripple, gm0 (f/fc) / |1 + jf/fc| = 7,649 nA/V at 300 kHz at tt. tests/test_rejection.py builds a copy of the schematic with CF returned to vss and holds this figure against `signoff sim signoff/study.toml psrr` at tt within 25%; the bench reads 7,698 nA/V. With CC returned to vdd, o1 follows the ripple and T17 draws gm17 (1.97 gm18 at the operating point at tt) from viref per volt, which a loop of one pole returns by |1 + fu/jf|. That gives 7,519 nA/V at tt. The fault runs of `signoff run signoff/ptat.toml` fail psrr_300k at each of the 54 points for both returns, and psrr_3meg at each point for T0 on viref.

The block's hand figures use viref's share as the bench reads it, because no hand figure for the loop's residual at 300 kHz was found that agrees with the bench. At tt and 27 C after extraction, gm0 x |H(f)| gives 284 nA/V at 3.0 V and 177 nA/V at 3.6 V, where the bench reads 187 nA/V and 209 nA/V. At 3 MHz the hand figure with the floor and the drain gives 572 nA/V and 548 nA/V, where the bench reads 445 nA/V and 420 nA/V. At these four points the hand figure of the block lies within a factor of 1.6 of the bench, and the limits keep a factor of 3.2 at 300 kHz and 1.7 at 3 MHz over the block's worst after extraction.

## 7. Marks and unit order

The block declares the marks of its parts, each named by its instance (XQ/guard_psub, XTP/dummy_left and so on), with their boxes moved into the block. `make marks CONFIG=ptat` holds the fixed list in tests/cases/ptat_ref_required_marks.txt against the declared marks and the declared marks against the GDS (78 marks, 36 required). `make order CONFIG=ptat` holds the unit order of each matched group of the parts in the block's GDS (13 groups).

## 8. Planted faults

The faults of signoff/ptat.toml run on copies of the project, built and extracted like the block. They are listed in the table below.

| Fault | Patch | Gate |
|---|---|---|
| R1 halved | r1_halved.patch | spec:iout_27c |
| PNP ratio 1:1 | ptat_pnp_ratio_one.patch | spec:iout_27c |
| T16 deleted from both views | startup_deleted.patch | spec:startup |
| T16 deleted from the netlist only | startup_netlist_only.patch | lvs |
| viref bridged to vdd in met2 | viref_shorted.patch | lvs |
| guard ring drawing skipped | guard_ring_removed.patch | `make marks CONFIG=ptat` |
| guard ring call deleted | ptat_guard_ring_call_deleted.patch | `make marks CONFIG=ptat`, through the required list |
| one-stage amplifier | single_stage.patch | `make figures` |
| CC at a quarter | cc_quarter.patch | `make figures` |
| CF returned to vss | cf_return_vss.patch | spec:psrr_300k |
| CC returned to vdd | cc_return_vdd.patch | spec:psrr_300k |
| T0's gate on viref, the filter bypassed | filter_bypassed.patch | spec:psrr_3meg |

## 9. Known limits

- The supply current stretch row misses by 0.8 uA at ss_rlow, 125 C, 3.6 V.
- The unit-order check holds the parts' centroids, not the block's own placement; R1's halves alternate strip by strip, so each half's centroid lies half a strip pitch from the array's centre.
- The MIM plates are not drawn over the MOS devices.
- The hand figures of the block's supply rejection take viref's share of the ripple from the psrr bench, not from a hand analysis of the loop.
- The limits of psrr_300k and psrr_3meg were derived from the extracted capacitances and viref's shares of this layout. They are not derived again when the layout changes.
