# ptat_ref

{{run}}

## 1. Design

ptat_ref is a 5 uA PTAT current reference for a charge-pump PLL on the 5 V devices of sky130A. Two vertical PNP devices in an 8:1 ratio set delta-VBE across R1, a two-stage error amplifier holds the top of R1 at the emitter of the 1x device through the PMOS mirror on viref, and a filtered output mirror sources the current into iout. The circuit, its sizes and its figures on the schematic are given in doc/ptat_ref_schematic.md. This datasheet covers the layout and the figures after extraction.

`blocks.ptat_ref(i_out=5e-6, supply=3.3, viref_filter=True)` returns the netlist and the layout of the cell `ptat_ref`. Its ports are listed in the table below in the order of the subcircuit, with the metal of each pin in the LEF abstract. Each is a pin in the top cell.

{{ports}}

The inner nets that the benches probe by name carry plain labels (met2.label) on their trunks in the top cell: viref, o1, va and vb. The emitter of Q0, ve0, carries one on its met2 run round R1, where the proof of section 7 finds the foot of R1.

The devices of the schematic netlist are listed in the table below, by the part that holds them. Units are the devices drawn for each, in series or in parallel as the part connects them, and dummies are the part's own, tied off.

{{sizes}}

## 2. Floorplan

The primitives are placed as instances, and the GDS keeps the hierarchy. The MOS devices fill a left column, right-aligned on a routing channel, and the passives and the core fill a right column, left-aligned on the other side of it. The PNP array in its psub guard ring and R1 lie together in the right column, away from the output mirror and from T16, which lie at the top and the bottom of the left column. The placement of the block as built is listed in the table below, in micrometres from the lower left corner of the block.

| Instance | Part | x | y | Width | Height |
|---|---|---|---|---|---|
| XT16 | mos_n_w0p42_l20_s4 (T16) | 0.0 | 4.2 | 87.7 | 4.2 |
| XT17 | mos_n_w3_l4 (T17) | 77.5 | 15.6 | 10.2 | 6.8 |
| XT5 | mos_p_w3_l8 (T5) | 73.5 | 29.7 | 14.2 | 6.8 |
| XTN | mirror_n_w6_l16_r1_1_g1_t12_t13 (T12, T13) | 18.2 | 39.5 | 69.4 | 11.7 |
| XTA | pair_p_w100_l8_u4_t1_t4 (T1, T4) | 26.8 | 54.2 | 60.9 | 58.4 |
| XTP | mirror_p_w4_l8_r1_1_1_1_g2_t18_t9_t10_t0 | 32.2 | 115.6 | 55.5 | 12.1 |
| XRF | res_xhigh_po_w0p69_l19p81_s8 (RF) | 0.0 | 101.4 | 13.2 | 26.4 |
| XCC | mim_cap_1p5pf (CC) | 99.7 | 0.0 | 28.5 | 27.5 |
| XR1 | res_high_po_w1p41_l5p49_s8_i (R1) | 99.7 | 33.9 | 20.5 | 12.1 |
| XQ | pnp_array_r8_c3x3_psub (Q0, Q1) | 99.7 | 49.0 | 15.2 | 14.2 |
| XCF | mim_cap_1pf (CF) | 99.7 | 66.1 | 23.5 | 22.5 |

The block is 128.17 um by 128.16 um, 16,426 um2, against the stretch row of 20,000 um2 (the placements and the size are read from build/gds/ptat_ref.gds of commit 6d02cb3). Cells keep 3 um between each other, which clears every well and thick-oxide spacing, and the PNP array is the only thin-oxide part. The tail T5 is one device of 3/8 above T17, apart from the mirror row, because it carries 3/4 of a mirror branch (section 13); the tail node runs from its drain column to the source column of the pair. CC and CF are placed in the passive column and not over the MOS devices, so no lane has to keep clear of their met3 plates in the MOS column. Drawing them over the amplifier would save about 1,560 um2.

## 3. Routing

The wiring of the top cell uses the layers in the table below. Every net between two parts runs on its own trunk, so viref and vbias never share a line.

| Layer | Use |
|---|---|
| met1 | inside the primitives; tabs and the bridge from the PNP's n-well base across its collector ring to the guard ring |
| met2 | one vertical trunk per signal net in the channel, 0.4 um wide on a 1 um pitch; the route of ve0 from the PNP's e0 round R1 to its b port; drops from the resistor ports |
| met3 | horizontal lanes, 0.4 um wide, from each pin to its trunk or strap; short vertical drops under the single devices |
| met4 | the vss and vdd straps, 2.4 um wide, over the channel; the rail of each MIM top plate carried out to its lane |

The trunks are ordered pwr_on, iout, tail, n1, o1, viref, va, vb and vbias from the MOS side, with the vss strap over the first half and the vdd strap over the second. A mirror bus leaves through a via2 at its right end, a pair pin column through a via stack at a height clear of the pair's own met2, and the three short pin columns of T5, T16 and T17 and their rings drop on met3 to lanes below the device, the leftmost lowest, so no lane crosses another's drop. A lane whose height the pins leave free takes the first height that keeps its spacing to every wire already drawn, and the build refuses a layout in which two nets of the top cell come closer than their metal's spacing. The floorplan and the routes are drawn from the block's netlist, so the variants of the planted faults build their own layouts. A netlist with a part the floorplan does not place, such as the Miller resistor of the start-up study, is returned without a layout.

## 4. Layout

The picture below is drawn by `slicebias build ptat` from the GDS (build/png/ptat_ref.png) and copied here by `make picture`.

![Layout of ptat_ref](ptat_ref_layout.png)

## 5. Results after extraction

`signoff run signoff/ptat.toml` extracts the block with Magic (`parasitics = "rc"`) and runs every bench on the extracted netlist, at the nine corners and at the temperatures and supplies of each row. The worst figure of each binding row of that run is listed in the table below with the point where it lies, and the range covers every point of the row. psrr_300k, psrr_3meg, step_overshoot and step_settle are rows of the project (section 6 describes the first two).

{{measured}}

The stretch rows of the same run are listed in the table below. psrr_1meg has no limit and is given at tt.

{{stretch}}

Each row is defined in the table below.

{{definitions}}

{{plots}}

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

## 7. Proof after extraction

The output current is set by delta-VBE across R1, so the extracted block's I_out over temperature must follow VT ln 8 / R1(T) with R1 read from the same extracted netlist. The proof reads R1 from the netlist that signoff simulates: the eight res_high_po strips and the wire resistances from the top of R1 on va down to the eight emitters of Q0 on ve0. The strips must form one series chain, with no other device on its inner nodes. The network is driven alone from 50 mV, with the emitters grounded, in a deck of its own, over a temperature sweep from -40 C to 125 C in steps of 15 C (bench r1 of signoff/proof.toml, `python -m slicebias.verify.proof r1`). The block's I_out comes from the extracted block over the same sweep (bench iout, benches/ptat/proof.sp), with iout at 1.0 V and pwr_on high. Both run at tt and at the two resistor extremes on typical transistors, so that only R1 moves between the three corners.

The loop holds the mean of the pair's gates on va at the mean of those on vb. The wiring of va from T9's drain to its gates, Rva, adds to R1, and that of vb from T10's drain to its gates, Rvb, adds to Q1's emitter voltage. The same reader finds both in the extracted netlist and solves each net's wire resistors with 1 A into the mirror drain and the current leaving at R1's top or Q1's emitter: Rva is 28.5 Ohm and Rvb 162.1 Ohm on this layout. The hand current solves I (R1 + Rva - Rvb) = delta-VBE(T, I) of the kit PNP, which carries the emission coefficient, high injection against IKF, the base current's share and the series drops. These put the block 10% to 20% above VT ln 8 / R1. The band about the hand current is the sum of the two terms that it leaves out, listed in the table below.

| Term | Source | Size |
|---|---|---|
| T0 against T9 | gds/ID of the 4/8 PMOS near 5 uA (0.0095 /V at -40 C) times the drain difference between iout at 1.0 V and Q1's emitter | 0.1% to 0.35% |
| amplifier offset | (V(n1) - V(o1)) (gds13 + gds4) / gm4 is 0.21 mV at -40 C, tt; 0.5 mV is taken over delta-VBE | 0.7% to 1.2% |

The slope of I_out against temperature is held against the slope of the hand currents. Its band takes the largest point band as a constant error, which scales the slope, and adds the largest least-squares slope of an error that may vary over the sweep by the mirror term's change and the whole offset term. That band is about 6%. A current doubled or halved, an inverted slope, R1 read at half its value or 3% high, and 400 Ohm more on va each fail the comparison, as do a point 0.01% past its band and a slope 0.01% past its band (tests/test_proof.py).

The run at tt is listed in the table below, from `python -m slicebias.verify.proof report` on the layout of commit 47ebcf5, which labels ve0 (the figures are the same on the layout of commit 75c6106). Ratio is the simulated current over delta-VBE / R1, and the band is that of the ratio.

| Temperature | R1 | delta-VBE / R1 | Hand | Simulated | Ratio | Band |
|---|---|---|---|---|---|---|
| -40 C | 12.176 kOhm | 3.431 uA | 3.772 uA | 3.788 uA | 1.1040 | 1.0850 to 1.1138 |
| -25 C | 12.233 kOhm | 3.635 uA | 4.020 uA | 4.033 uA | 1.1096 | 1.0921 to 1.1198 |
| -10 C | 12.296 kOhm | 3.835 uA | 4.266 uA | 4.277 uA | 1.1154 | 1.0990 to 1.1260 |
| 5 C | 12.365 kOhm | 4.031 uA | 4.511 uA | 4.520 uA | 1.1214 | 1.1059 to 1.1322 |
| 20 C | 12.440 kOhm | 4.223 uA | 4.753 uA | 4.761 uA | 1.1274 | 1.1128 to 1.1385 |
| 35 C | 12.521 kOhm | 4.410 uA | 4.994 uA | 5.000 uA | 1.1337 | 1.1197 to 1.1450 |
| 50 C | 12.607 kOhm | 4.593 uA | 5.232 uA | 5.237 uA | 1.1401 | 1.1266 to 1.1516 |
| 65 C | 12.700 kOhm | 4.771 uA | 5.469 uA | 5.472 uA | 1.1469 | 1.1338 to 1.1585 |
| 80 C | 12.798 kOhm | 4.945 uA | 5.704 uA | 5.706 uA | 1.1540 | 1.1413 to 1.1659 |
| 95 C | 12.902 kOhm | 5.113 uA | 5.939 uA | 5.939 uA | 1.1616 | 1.1492 to 1.1737 |
| 110 C | 13.011 kOhm | 5.277 uA | 6.174 uA | 6.173 uA | 1.1699 | 1.1578 to 1.1823 |
| 125 C | 13.127 kOhm | 5.435 uA | 6.411 uA | 6.409 uA | 1.1792 | 1.1673 to 1.1918 |

The worst point and the slope of each corner of the same run are listed in the table below. At every point the block lies above the hand current, by 0.34% to 0.49% at -40 C and by less elsewhere, which is about the amplifier's systematic offset less the mirror term.

| Corner | R1 at 20 C | Worst point | Error against the hand current | Band | Slope against the hand slope |
|---|---|---|---|---|---|
| tt | 12.440 kOhm | -40 C | +0.42% | 1.31% | -0.65% against 6.11% |
| tt_rhigh | 14.120 kOhm | -40 C | +0.49% | 1.31% | -0.72% against 6.18% |
| tt_rlow | 10.663 kOhm | -40 C | +0.34% | 1.30% | -0.60% against 6.03% |

The R1 deck on a case netlist of eight strips and their wires (tests/cases/proof/r1_network.spice) gives the hand strips plus the case's 38.75 Ohm of wire within 0.1% at -40 C, 20 C and 125 C, and the wiring solve gives the case's va and vb wiring as worked by hand (50.5 Ohm and 160 Ohm).

## 8. Verilog-A model

va/ptat_ref.va is a behavioural model of the block with its ports, for system simulation. It gives

I(iout) = a(T) VT ln 8 / (R1(T) - rho(T))

with R1(T) from the kit's res_high_po sheet and head resistance and the body's temperature coefficients at the drawn strip size (eight strips of 1.41 um by 5.49 um). a(T) and rho(T) carry the kit PNP's excess of delta-VBE over VT ln 8, fitted as a(T) VT ln 8 + rho(T) I to the hand analysis from 2.5 uA to 9 uA at each temperature from -40 C to 125 C, and then as quadratics in temperature (`python -m slicebias.views.verilog_a` prints the fit, and tests/test_verilog_a.py holds the source's defaults to it and to the kit's and the block's constants). With a = 1 and rho = 0 the model is the plain VT ln 8 / R1(T), which lies about 8% to 17% under the block (the ratio column of section 7). The build compiles the model with OpenVAF into build/osdi/ptat_ref.osdi, and ngspice loads it through OSDI. Its parameters are listed in the table below.

| Parameter | Default | Meaning |
|---|---|---|
| rcorner | 0 | resistor corner: -1 low, 0 nominal, 1 high |
| ratio, strips, width, length | 8, 8, 1.41, 5.49 | PNP ratio and R1's strips, um |
| a0, a1, a2 | 1.042578, 6.581751e-05, -6.34512e-07 | a(T) = a0 + a1 dT + a2 dT^2, dT = T - 27 C |
| rho0, rho1, rho2 | 807.3238, 4.274853, 0.01398657 | rho(T) in ohm, likewise |
| vsg0, vsg_tc | 1.806 V, 1.28 mV/K | vbias = VDD - vsg0 - vsg_tc dT, through rbias |
| rbias | 500 kOhm | output resistance of vbias, RF |
| vdd_min, vdd_edge | 2.95 V, 5 mV | the current falls from its full value at 3.0 V to under 0.01% at 2.9 V |
| on_edge | 50 mV | pwr_on switches the current at half of VDD |
| vknee | 0.1 V | iout follows tanh(V(vdd, iout) / vknee) near VDD |

The model does not model start-up time (its current follows VDD and pwr_on at once), noise, mismatch, supply sensitivity, the supply current or the loop's dynamics. It holds no current while pwr_on is low, which is the block's state from zero initial conditions. vbias is driven as the block drives it at tt. At the resistor extremes the block's vbias moves with its current, which the model does not follow.

The bench benches/ptat/model.sp runs the compiled model beside the extracted block from one VDD, from -40 C to 125 C at tt and at both resistor extremes, and the model reads the corner from the kit's res_high_po sheet parameter. tests/test_verilog_a.py holds the model within 2% of the block at every point. The model leaves out what the proof's band holds (T0 against T9 up to 0.35%, and the amplifier's offset, 0.5% at -40 C at tt and up to 1.2% at the proof's bound of 0.5 mV), the fit of a and rho (0.24% at most against the hand current over the three corners, held by a test within 0.3%), the hand analysis' own distance from the kit (0.35% at most on the schematic at -40 C, 27 C and 125 C at tt, from an operating-point run outside the project), and the wiring of R1, va and vb, which nets to about 5 Ohm (0.04%) on this layout. The 2% band holds the sum of these with the offset at its figure at tt (1.5%), though not with the offset at the proof's bound (2.2%). A model with ln 4 in place of ln 8 misses by 33.5%, and one with R1 held at its 27 C value by 5.8% at 125 C; both fail, as does a run whose .osdi file is missing. vbias at tt is held within 10 mV of the block's at -40 C, 35 C and 125 C. A run of the compiled model alone holds its current at 3.0 V within 0.1% of that at 3.3 V, under 0.01% of it at 2.9 V and with pwr_on low, and vbias at VDD with pwr_on low.

The comparison at each corner is summarised in the table below, from `python -m slicebias.verify.proof model` on the layout of commit 47ebcf5.

| Corner | Block at -40 C | Model at -40 C | Block at 125 C | Model at 125 C | Worst error | vbias, model against block |
|---|---|---|---|---|---|---|
| tt | 3.7882 uA | 3.7767 uA | 6.4091 uA | 6.3995 uA | -0.30% at -40 C | +0.2 to +3.8 mV |
| tt_rhigh | 3.3151 uA | 3.3029 uA | 5.5626 uA | 5.5521 uA | -0.37% at -40 C | -38 to -80 mV |
| tt_rlow | 4.4627 uA | 4.4521 uA | 7.6325 uA | 7.6323 uA | -0.25% at -25 C | +59 to +116 mV |

A temperature sweep of 166 points takes 23.5 s for the extracted block with the kit's models (3.7 s of it to load them) and less than 0.1 s for the model alone (ngspice on this machine, one thread).

## 9. Hand-over views

`slicebias build ptat` writes the views that a designer places the block with, and the committed copies in lef/ and xschem/ must equal the ones just built (the rebuilt check of `signoff run signoff/ptat.toml`). The views are listed in the table below.

| View | Committed | Written from | Held by |
|---|---|---|---|
| xschem symbol | xschem/ptat_ref.sym | the subcircuit's port order and the port directions | tests/test_xschem.py and the rebuilt check |
| xschem testbench | xschem/ptat_ref_tb.sch | the same ports, with VDD and pwr_on at 3.0 V and iout held at 1.0 V | tests/test_xschem.py and the rebuilt check |
| LEF abstract | lef/ptat_ref.lef | the GDS: pin shapes under port texts, and the metal of every layer | the lef and rebuilt checks of signoff |
| Verilog-A model | va/ptat_ref.va | section 8 | tests/test_verilog_a.py |
| datasheet | doc/ptat_ref.md | doc/src/ptat_ref.md and the sign-off run | tests/test_datasheet.py |

The symbol is a subcircuit symbol whose pins follow the subcircuit's order, with vdd on top, vss below, pwr_on on the left and iout and vbias on the right. xschem netlists the testbench in the tests, with HOME pointed at a folder of the test's own. The instance line must list vdd, 0, pwr_on, iout and vbias in the order of the block's ports, and the netlist, run in ngspice at tt and 27 C with the kit and the block's schematic netlist added, must give the dc bench's current at 3.0 V within 0.5% (4.86817 uA against 4.8682 uA). A copy of the writer patched to swap iout and vbias (tests/faults/xschem_pins_swapped.patch) fails both, with 0.387 uA.

The LEF abstract is a CLASS BLOCK macro of 132.4 um by 114.84 um. Each port is a pin on the metal that carries its pin shape and text in the GDS, met4 for vdd and vss and met2 for pwr_on, iout and vbias, and every other piece of metal from li1 to met4 is grown by 0.2 um and covered by obstructions, with the pin shapes cut out. Gaps under 0.4 um between pieces of metal are closed, because no wire fits in them with its spacing.

## 10. Marks and unit order

The block declares the marks of its parts, each named by its instance (XQ/guard_psub, XTP/dummy_left and so on), with their boxes moved into the block. `make marks CONFIG=ptat` holds the fixed list in tests/cases/ptat_ref_required_marks.txt against the declared marks and the declared marks against the GDS (78 marks, 36 required). `make order CONFIG=ptat` holds the unit order of each matched group of the parts in the block's GDS (13 groups).

## 11. Planted faults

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

## 12. Known limits

- The supply current stretch row misses by 0.8 uA at ss_rlow, 125 C, 3.6 V.
- The unit-order check holds the parts' centroids, not the block's own placement; R1's halves alternate strip by strip, so each half's centroid lies half a strip pitch from the array's centre.
- The MIM plates are not drawn over the MOS devices.
- The hand figures of the block's supply rejection take viref's share of the ripple from the psrr bench, not from a hand analysis of the loop.
- The limits of psrr_300k and psrr_3meg were derived from the extracted capacitances and viref's shares of this layout. They are not derived again when the layout changes.
- The proof's slope band is derived from the same terms as its point bands, so a set of points stepped to the edges of their bands shifts the slope by 6.04% against a band of 6.12% and passes; the case is kept in tests/test_proof.py as an expected failure.
- The proof and the model comparison run on typical transistors only, and the hand analysis keeps the PNP at tt.
- The model's vbias follows the block's at tt only; at the resistor extremes it is 38 mV to 116 mV off.
- The LEF obstructions on li1 and met1 are about 6,100 um2 over about 840 um2 of metal, mostly inside the guard rings, because gaps under 0.4 um are closed; routing over the block on those layers is in effect closed.
- The symbol's drawing was not rendered to a picture; only its pins, their order and their sides are tested.
- The datasheet is written from a run outside CI; CI runs the generator on a copy of one run (tests/fixtures/datasheet), not on its own run.
