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
| XT16 | mos_n_w0p42_l20_s4 (T16) | 8.1 | 4.2 | 87.7 | 4.2 |
| XT17 | mos_n_w3_l4 (T17) | 85.6 | 15.6 | 10.2 | 6.8 |
| XT5 | mos_p_w3_l8 (T5) | 81.6 | 29.7 | 14.2 | 6.8 |
| XTN | mirror_n_w6_l16_r1_1_g1_t12_t13 (T12, T13) | 26.3 | 39.5 | 69.4 | 11.7 |
| XTA | pair_p_w100_l8_u4_t1_t4 (T1, T4) | 34.9 | 54.2 | 60.9 | 58.4 |
| XTP | mirror_p_w6_l12_r1_1_1_1_g2_t18_t9_t10_t0 (T18, T9, T10, T0) | 16.2 | 115.6 | 79.5 | 14.1 |
| XRF | res_xhigh_po_w0p69_l19p81_s8 (RF) | 0.0 | 103.4 | 13.2 | 26.4 |
| XCC | mim_cap_1p8pf (CC) | 107.7 | 0.0 | 31.1 | 30.1 |
| XR1 | res_high_po_w1p41_l5p49_s8_i (R1) | 107.7 | 36.5 | 20.4 | 12.1 |
| XQ | pnp_array_r8_c3x3_psub (Q0, Q1) | 107.7 | 51.6 | 15.2 | 14.2 |
| XCF | mim_cap_1pf (CF) | 107.7 | 68.7 | 23.5 | 22.5 |

The block is 138.84 um by 130.16 um, 18,071 um2, against the stretch row of 20,000 um2 (the placements and the size are read from build/gds/ptat_ref.gds of commit c7bb38a). Cells keep 3 um between each other, which clears every well and thick-oxide spacing, and the PNP array is the only thin-oxide part. The tail T5 is one device of 3/8 above T17, apart from the mirror row, because it carries 3/4 of a mirror branch (section 13). The column's edge keeps RF 3 um clear of every part beside it, and the build refuses two parts closer than that; the tail node runs from its drain column to the source column of the pair. CC and CF are placed in the passive column and not over the MOS devices, so no lane has to keep clear of their met3 plates in the MOS column. Drawing them over the amplifier would save area; the saving was figured at about 1,560 um2 for the sizes before commit 6d02cb3 and not again since.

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

`signoff run signoff/ptat.toml` extracts the block with Magic (`parasitics = "rc"`) and runs every bench on the extracted netlist, at the nine corners and at the temperatures and supplies of each row. The worst figure of each binding row of that run is listed in the table below with the point where it lies, and the range covers every point of the row. psrr_300k, psrr_3meg, step_overshoot, step_settle, mc_spread_cold and mc_spread_hot are rows of the project (section 6 describes the first two, section 12 the last two).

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

The step bench kicks the first-stage output 1 us after the start of its run, which leaves the kick measure its 1 us of baseline, and ends the run 6.58 us after the kick, five times the settle limit of 1.3 us. It kicked at 5 us and ran to 35 us before. Both windows were run with `signoff sim signoff/ptat.toml step` on the benches of commit ee6e6e7 at the three points of the slowest settling and the three of the largest overshoot in the sign-off run of commit 13005d1, with the figures listed in the table below. No figure moved by more than 0.01% of itself, and a run took about 9.5 s against 15 s on one core, extraction included.

| Point | Settling, 35 us run | Settling, 7.6 us run | Overshoot, 35 us run | Overshoot, 7.6 us run |
|---|---|---|---|---|
| ff_rhigh, -40 C, 3.6 V | 1.27005 us | 1.27003 us | 1.52238% | 1.52263% |
| sf, -40 C, 3.6 V | 1.10874 us | 1.10874 us | 1.60566% | 1.60570% |
| tt, 125 C, 3.0 V | 1.02029 us | 1.02029 us | 6.21825% | 6.21826% |
| fs, 125 C, 3.3 V | 0.951339 us | 0.951339 us | 8.47330% | 8.47330% |
| ff, 125 C, 3.3 V | 0.949500 us | 0.949531 us | 8.46882% | 8.46939% |
| ff, 125 C, 3.0 V | 0.949980 us | 0.950004 us | 8.43440% | 8.43484% |

Every operating point of the benches starts from the nodesets of benches/ptat/nodeset.inc, which place each node of the loop near its tt value on the extracted block as a line in temperature and supply, and each deck sets the temperature of the nodesets and resets before its first analysis. The temperature bench solves each of its twelve points as an operating point of its own, because a DC sweep of the temperature fell back to gmin stepping at most points however fine its steps, and from the nodesets of 27 C the two coldest points did too. The whole sign-off run of commit ee6e6e7 holds no gmin or source stepping in its 471 run logs, against 173 logs in the run of commit e972c5a, and `make test` checks the sign-off runs of ptat and cp for it with `python -m slicebias.verify.convergence`.

## 6. Supply rejection

The figures of this section were taken on the sizes before commit 6d02cb3, with the mirror at 4/8 holding T5 and CC of 2 pF, and were not taken again; the rows' figures at the present sizes are those of section 5.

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
| vsg0, vsg_tc | 1.803 V, 1.19 mV/K | vbias = VDD - vsg0 - vsg_tc dT, through rbias; the least-squares line through the extracted block at tt, -40 C, 35 C and 125 C |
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

The LEF abstract is a CLASS BLOCK macro of 138.84 um by 130.16 um. Each port is a pin on the metal that carries its pin shape and text in the GDS, met4 for vdd and vss and met2 for pwr_on, iout and vbias, and every other piece of metal from li1 to met4 is grown by 0.2 um and covered by obstructions, with the pin shapes cut out. Gaps under 0.4 um between pieces of metal are closed, because no wire fits in them with its spacing.

## 10. Marks and unit order

The block declares the marks of its parts, each named by its instance (XQ/guard_psub, XTP/dummy_left and so on), with their boxes moved into the block. `make marks CONFIG=ptat` holds the fixed list in tests/cases/ptat_ref_required_marks.txt against the declared marks and the declared marks against the GDS (78 marks, 36 required). `make order CONFIG=ptat` holds the unit order of each matched group of the parts in the block's GDS (12 groups).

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

## 12. Crossings of the ranges

The nine corners of the specification pair each MOS corner with both passive extremes, and most rows run at -40 C, 27 C and 125 C and at 3.0 V and 3.6 V, so most crossings of the ranges are points of the sign-off run. The crossings that matter most for this block are listed in the tables below: ss and sf cold at the low supply and ff and fs hot at the low supply, each with both resistor extremes, then ff cold and ss hot at the high supply, each with both resistor extremes too.

The first table gives the figures that the rows of the sign-off run hold at each crossing, from `signoff run signoff/ptat.toml` on commit 6124da5, which ended in SIGNOFF PASS on the layout of section 5. The dc bench gained its nodeset after that run (section 14), which moved the dc figures of single points by less than 0.1% and the spread at the hot end by 1.1% of itself (a run of commit 18c1e21 against that of 6124da5). noise_100k, startup, psrr_300k, psrr_3meg and the stretch row supply_current run at the crossing itself. The kick rows step_overshoot and step_settle run there since commit c7bb38a, when they gained the supplies of 3.0 V and 3.6 V: the runs of the step bench at the crossings, below, had found the kick settling slowest at ff_rhigh, -40 C, 3.6 V, a point that the rows at 3.3 V alone did not reach. tc_ratio holds the ratio of I_out at 125 C to that at -40 C at the crossing's supply, and supply_sensitivity holds the whole supply range at the crossing's temperature. Every figure in the table meets its row.

| Crossing | noise_100k | startup | psrr_300k | psrr_3meg | supply_current | step_overshoot | step_settle | tc_ratio at this supply | supply_sensitivity at this temperature |
|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 3.0 V | 2.751 pA/rtHz | 12.31 us | 302 nA/V | 347 nA/V | 12.44 uA | 2.39% | 0.681 us | 1.681 | 0.0219 |
| ss_rlow, -40 C, 3.0 V | 3.467 pA/rtHz | 9.29 us | 223 nA/V | 524 nA/V | 16.72 uA | 6.06% | 0.829 us | 1.712 | 0.0162 |
| sf, -40 C, 3.0 V | 2.723 pA/rtHz | 10.21 us | 375 nA/V | 334 nA/V | 12.32 uA | 1.99% | 0.745 us | 1.674 | 0.0313 |
| sf_rlow, -40 C, 3.0 V | 3.434 pA/rtHz | 7.49 us | 258 nA/V | 505 nA/V | 16.53 uA | 5.21% | 0.795 us | 1.704 | 0.0212 |
| ff, 125 C, 3.0 V | 4.182 pA/rtHz | 9.17 us | 218 nA/V | 470 nA/V | 27.98 uA | 8.43% | 0.950 us | 1.707 | 0.0070 |
| ff_rhigh, 125 C, 3.0 V | 3.311 pA/rtHz | 11.95 us | 252 nA/V | 320 nA/V | 20.44 uA | 4.49% | 0.648 us | 1.676 | 0.0080 |
| fs, 125 C, 3.0 V | 4.217 pA/rtHz | 11.15 us | 221 nA/V | 478 nA/V | 28.30 uA | 8.40% | 0.953 us | 1.712 | 0.0069 |
| fs_rhigh, 125 C, 3.0 V | 3.338 pA/rtHz | 14.32 us | 244 nA/V | 326 nA/V | 20.63 uA | 4.54% | 0.648 us | 1.680 | 0.0069 |
| ff, -40 C, 3.6 V | 3.353 pA/rtHz | 4.59 us | 484 nA/V | 466 nA/V | 16.54 uA | 2.75% | 0.594 us | 1.703 | 0.0242 |
| ff_rhigh, -40 C, 3.6 V | 2.609 pA/rtHz | 7.21 us | 704 nA/V | 315 nA/V | 12.33 uA | 1.52% | 1.270 us | 1.670 | 0.0390 |
| ss, 125 C, 3.6 V | 3.363 pA/rtHz | 11.17 us | 253 nA/V | 316 nA/V | 20.76 uA | 4.02% | 0.676 us | 1.677 | 0.0064 |
| ss_rlow, 125 C, 3.6 V | 4.259 pA/rtHz | 8.48 us | 221 nA/V | 460 nA/V | 28.47 uA | 8.05% | 0.969 us | 1.710 | 0.0074 |

No row holds I_out itself at -40 C or 125 C (iout_27c holds 27 C, and tc_ratio only the ratio), nor the rejection at 1 MHz away from the nominal point. The shortest bench that gives each was run once on the extracted block, outside CI, on commit 6124da5. The commands were

    signoff sim signoff/ptat.toml dc --at temp=-40,125 --at vdd=3.0,3.6 --samples 0
    signoff sim signoff/ptat.toml ac --corner C1,C2 --at temp=T --at vdd=V --samples 0
    signoff sim signoff/ptat.toml step --corner C1,C2 --at temp=T --at vdd=V --samples 0

with the corners, temperature and supply of each group of crossings in the tables, and `--out` set to a folder of its own for each. The step runs give the same figures as the kick rows at the same points (1.27005 us at ff_rhigh, -40 C, 3.6 V in both). The dc and ac figures at the crossings are listed in the table below.

| Crossing | I_out | i_vdd | psrr_1meg |
|---|---|---|---|
| ss, -40 C, 3.0 V | 3.3250 uA | 12.441 uA | 538 nA/V |
| ss_rlow, -40 C, 3.0 V | 4.4775 uA | 16.716 uA | 847 nA/V |
| sf, -40 C, 3.0 V | 3.2881 uA | 12.324 uA | 522 nA/V |
| sf_rlow, -40 C, 3.0 V | 4.4199 uA | 16.528 uA | 824 nA/V |
| ff, 125 C, 3.0 V | 7.5179 uA | 27.983 uA | 849 nA/V |
| ff_rhigh, 125 C, 3.0 V | 5.4859 uA | 20.437 uA | 532 nA/V |
| fs, 125 C, 3.0 V | 7.6171 uA | 28.299 uA | 855 nA/V |
| fs_rhigh, 125 C, 3.0 V | 5.5499 uA | 20.634 uA | 537 nA/V |
| ff, -40 C, 3.6 V | 4.4193 uA | 16.537 uA | 749 nA/V |
| ff_rhigh, -40 C, 3.6 V | 3.2901 uA | 12.331 uA | 463 nA/V |
| ss, 125 C, 3.6 V | 5.5937 uA | 20.759 uA | 508 nA/V |
| ss_rlow, 125 C, 3.6 V | 7.6749 uA | 28.473 uA | 820 nA/V |

I_out at every corner at both ends of the temperature range, from the same dc run, is listed in the table below. It lies from 3.274 uA (ff_rhigh, -40 C, 3.0 V) to 7.675 uA (ss_rlow, 125 C, 3.6 V), and moves by less than 0.5% between 3.0 V and 3.6 V at every corner and temperature.

| Corner | -40 C, 3.0 V | -40 C, 3.6 V | 125 C, 3.0 V | 125 C, 3.6 V |
|---|---|---|---|---|
| tt | 3.7700 uA | 3.7825 uA | 6.3775 uA | 6.3848 uA |
| ss | 3.3250 uA | 3.3353 uA | 5.5877 uA | 5.5937 uA |
| ff | 4.4042 uA | 4.4193 uA | 7.5179 uA | 7.5271 uA |
| sf | 3.2881 uA | 3.3017 uA | 5.5041 uA | 5.5110 uA |
| fs | 4.4497 uA | 4.4618 uA | 7.6171 uA | 7.6259 uA |
| ss_rlow | 4.4775 uA | 4.4884 uA | 7.6664 uA | 7.6749 uA |
| ff_rhigh | 3.2742 uA | 3.2901 uA | 5.4859 uA | 5.4931 uA |
| sf_rlow | 4.4199 uA | 4.4336 uA | 7.5322 uA | 7.5415 uA |
| fs_rhigh | 3.3037 uA | 3.3155 uA | 5.5499 uA | 5.5563 uA |
least (3.2742, ('ff_rhigh', -40.0, 3.0)) most (7.6749, ('ss_rlow', 125.0, 3.6))

The 40-sample spread of I_out at the two ends of the current range is held by the own rows mc_spread_cold (ff_rhigh, -40 C, 3.0 V) and mc_spread_hot (ss_rlow, 125 C, 3.6 V). The specification's mc_spread holds tt at 27 C and 3.3 V only, and the spread grows as the current falls: the mirror's T0 against T9 enters I_out by its gm/ID, and the offsets of the amplifier and its loads by dVos / (VT ln 8), both largest when cold. On the layout before commit c7bb38a, `signoff sim signoff/ptat.toml dc --corner ff_rhigh --at temp=-40 --at vdd=3.0 --samples 40` gave 0.02752 against 0.02667, a miss, and 200 samples of the same gave 0.02611; `--corner ss_rlow --at temp=125 --at vdd=3.6 --samples 40` gave 0.01798. The 40-sample runs were made on the layout of commit e1a0d63 and the 200-sample run on commit 3f92982, whose layout is the same. The mirror was then enlarged (section 13). The figures of the present layout are in section 5 and in section 14. The spread at the other ten crossings is held by no row and was not run; the two that are held are the least and the most current of the ranges, and the spread at a crossing between them was not shown to lie between theirs.

## 13. Supply current and the spread at the cold end

The stretch row supply_current counts the current drawn from VDD without the output branch. Before this change it missed at 30.79 uA against 30 uA at ss_rlow, 125 C, 3.6 V (8 of its 54 points, `signoff run signoff/ptat.toml` on commit c893358), because four mirror branches, T18, T9, T10 and the tail T5, each carry about the core current. T9 and T10 set the PTAT core and T18's branch holds T17 and T16, so the study took current out of T5's or T18's branch. Each attempt but C was given its hand figure before its run (for C none was kept), and each was run on the schematic with `signoff sim signoff/study.toml BENCH -D variant=LABEL --schematic` (`--at temp=-40,27,125` for loop, step and supply_ic), on a netlist written by `blocks.ptat_ref(sizes=Sizes(...)).write("build/study/LABEL")`. The scratch script that wrote the netlists is not kept. Attempts A to E were run on the sizes of commit e1a0d63, where T5 is the fourth branch of the mirror, so their `mirror_units` name T18, T9, T10, T5 and T0. The base figures of the schematic at that commit are 30.81 uA, a phase margin of at least 65.1 degrees, 0.869 us of settling after the kick, 3.915 pA/rtHz of noise and 14.59 us of start-up, each the worst over its row's points.

| Attempt | Sizes | Hand figure before the run | Result on the schematic | Verdict |
|---|---|---|---|---|
| A, tail at half | mirror_w=2, mirror_units=(2,2,2,1,2) | settling about 1.39 us, a miss | supply 26.76 uA; phase margin 70.99 degrees; crossover 401 kHz; settling 1.607 us, missed; start-up 20.51 us at ss, 125 C, 3.0 V, missed; noise 4.793 pA/rtHz; spread 0.0195 | fails |
| B, T18's branch at half | mirror_units=(1,2,2,2,2), stage_w=1.5 | phase margin about 57 degrees, a miss | T16 takes all of T18's current at sf and ff_rhigh, -40 C, and T17 carries none; the loop is broken (the loop gain peaks at 0.43); supply sensitivity 2.67 | fails |
| C, tail at half, CC 1.5 pF | A with cc=1.5e-12 | no hand figure was kept | at the rows' points: supply 26.76 uA; phase margin 66.4 degrees; settling 1.161 us; overshoot 3.04%; noise 4.807 pA/rtHz; start-up 17.28 us; spread 0.0195. At -40 C and 3.6 V (`--at temp=-40 --at vdd=3.6`): settling 1.534 us at ff_rhigh and 1.348 us at sf, missed | fails at a crossing |
| D, C with the loads at half width | C with load_w=3 | noise about 4.5 pA/rtHz | stopped before its results: its loop is C's, which misses the kick rows at -40 C and 3.6 V | not finished |
| E, tail at 3/4, CC 1.5 pF | mirror_w=1, mirror_units=(4,4,4,3,4), cc=1.5e-12 | supply 28.9 uA; gm1 and CC both at 3/4, so the crossover, the phase margin and the settling stay as the base's; noise at most 4.38 pA/rtHz; start-up about 14.6 us | supply 28.78 uA; phase margin 62.13 degrees (fs, 125 C), crossover up to 715.8 kHz; settling 0.794 us, and 1.081 us at ff_rhigh, -40 C, 3.6 V; overshoot 5.54%; noise 4.234 pA/rtHz; start-up 14.11 us; supply sensitivity 0.0397; gain 85.25 dB; spread 0.0149. The mirror row of 21 units of 1/8 makes the block 245.43 um by 111.84 um, 27,450 um2, over the area stretch row of 20,000 um2 | meets on the schematic, not adopted for its area |
| F, E with T5 drawn apart | tail_w=3 (T5 one pfet_g5v0d10v5 of 3/8 beside T17), mirror_units=(1,1,1,1) of 4/8 for T18, T9, T10, T0, cc=1.5e-12 | E's figures; T5's own mismatch moves only gm1; the block 16,427 um2 | after extraction (`signoff run signoff/ptat.toml` on commit 6d02cb3): every binding and own row met, though the run failed on the start-up fault, whose copy put RF over the pair (the floorplan was mended on commit 530ef69); supply 28.62 uA, area 16,426 um2; `make figures`: phase margin at least 62.34 degrees (fs, 125 C), gain at least 86.56 dB. The 40-sample spread at ff_rhigh, -40 C, 3.0 V was 0.02628 after extraction and 0.02789 on the schematic, and 200 samples after extraction gave 0.02643, against 0.02667 | met, with the spread at the cold end at its limit |
| G, F with the mirror at 6/12 and CC 1.8 pF | F with mirror_w=6, mirror_l=12, cc=1.8e-12 | the crossover falls to 0.83 of F's, so the phase margin rises by about 5 degrees to about 63; the kick settles 1.2 times slower, 0.95 us at 3.3 V and about 1.3 us at ff_rhigh, -40 C, 3.6 V; start-up about 17 us | adopted on commit c7bb38a; on the schematic, phase margin at least 62.93 degrees (ff, 125 C), settling 1.2495 us at ff_rhigh, -40 C, 3.6 V, start-up 15.74 us, noise 4.264 pA/rtHz. After extraction, every binding and own row met (SIGNOFF PASS on commit 6124da5): supply 28.47 uA, settling 1.270 us at ff_rhigh, -40 C, 3.6 V, noise 4.270 pA/rtHz, start-up 15.79 us, spread 0.0166 at tt, 0.0230 at the cold end, area 18,071 um2 | adopted |

The hand figures of E and F take the pair in weak inversion, so that gm1 follows the tail current. The phase margin fell from 65.1 to 62.1 degrees where the hand figure kept it, and the crossover rose: the pair is closer to moderate inversion at 125 C, where gm1 falls by less than the current. The noise figure is an upper bound, because it scales the thermal noise of the pair and the loads (together about 75% of the noise power at ss_rlow, 125 C, 3.0 V, 100 kHz) by the current and leaves their flicker noise unchanged; for A the same hand figure gave 5.18 pA/rtHz where the bench read 4.793.

The spread of I_out at the cold end of the range was studied on F, once the own row mc_spread_cold had been written (section 12). The figures in the table below are sigma/mean of I_out at ff_rhigh, -40 C, 3.0 V, from `signoff sim signoff/study.toml dc -D variant=LABEL --schematic --corner ff_rhigh --at temp=-40 --at vdd=3.0 --samples N` on the schematic, and from `signoff sim signoff/ptat.toml dc --corner ff_rhigh --at temp=-40 --at vdd=3.0 --samples N` on the extracted block. The 40-sample figures take seeds 1 to 40 and the others seeds 1 to 100 or 1 to 200, and the schematic and the extracted block did not give equal figures for the same seeds (the cause was not studied). The standard error of a sigma from 40 samples is about 11%, and from 200 about 5%.

| Variant | Sizes beside F's | 40 samples | 100 or 200 samples | Phase margin, least (`loop` on the schematic) | Verdict |
|---|---|---|---|---|---|
| F | mirror 4/8, CC 1.5 pF | 0.02789 on the schematic, 0.02628 after extraction | 0.02675 (100, schematic), 0.02643 (200, extracted) | 62.34 degrees | at the limit |
| mirror 8/16 | mirror_w=8, mirror_l=16 | 0.02513 | 0.02327 (100) | not run | the block grows to 21,176 um2, over the area stretch row |
| mirror 6/12 | mirror_w=6, mirror_l=12 | 0.02593 | 0.02429 (100) | 58.51 degrees (ff, 125 C) | misses the 60 degrees of `make figures` |
| mirror 6/12, loads 7.5/20 | also load_w=7.5, load_l=20 | 0.02418 | 0.02323 (100) | 50.1 degrees (ff, 125 C) | misses the 60 degrees |
| G, mirror 6/12, CC 1.8 pF | also cc=1.8e-12 | 0.02593 on the schematic, 0.02300 after extraction | 0.02516 (200, extracted) | 62.93 degrees (ff, 125 C) | adopted |

At tt, -40 C, 3.0 V, 100 samples on the schematic gave 0.02588 for F, 0.02491 with the loads at 7.5/20, 0.02487 with the pair at 25/16 a unit and 0.02280 with the mirror at 8/16, so the mirror is the largest lever. T0 copies T9's current, so their mismatch enters I_out as (gm/ID) sigma(VT), largest at the least current, while the amplifier's and the loads' offsets enter as dVos / (VT ln 8). Splitting F's 0.02675 by the mirror at 8/16 (whose sigma of VT halves) gives 1.52% for the mirror and 2.2% for the rest. The hand figure written before the run of the mirror at 6/12 with the loads at 7.5/20 was 0.0235 at 100 samples, and the run gave 0.02323. The larger gates load viref, and its pole, gm18 over the capacitance of viref, falls: the hand figure, written before the run, took that pole as the one that sets the margin and gave about 47 degrees, where the run gave 58.51 degrees, so other poles share the margin. G raises CC by 1.2 to bring the crossover down; the hand figure before its run gave about 63 degrees, a kick 1.2 times slower (about 1.3 us at ff_rhigh, -40 C, 3.6 V) and start-up of about 17 us, and the runs gave 62.93 degrees, 1.2495 us and 15.74 us on the schematic.

G keeps F's supply current (28.47 uA after extraction, against F's 28.62 uA). What G costs is area (18,071 um2 against F's 16,426 um2), start-up time (15.79 us after extraction against F's 14.23 us) and the margin of the kick at the cold end with the high supply (1.270 us against 1.3 us, where F had 1.084 us). In return its spread at the cold end keeps 6% of margin over 200 samples, where F kept 1%.

## 14. Monte Carlo of 200 samples

`make mc CONFIG=ptat N=200` runs the dc bench on the extracted block with 200 mismatch samples at each point of the rows that have samples (seeds 1 to 200), and writes the spread of I_out at tt, 27 C, 3.3 V with its histogram (build/mc/ptat_ref_dc.md and .png). The run on commit 259e748 gave the figures in the table below; the histogram that it drew is the picture below the table.

| Figure | At tt, 27 C, 3.3 V | At ff_rhigh, -40 C, 3.0 V | At ss_rlow, 125 C, 3.6 V |
|---|---|---|---|
| Mean | 4.84144 uA | | |
| Sigma | 0.0916867 uA | | |
| Sigma / mean | 0.0189379 | 0.02515997 | 0.01464631 |
| 3-sigma spread, against 8% | 5.681% | 7.548% | 4.394% |
| Least sample | 4.62672 uA (seed 49) | | |
| Greatest and worst sample | 5.06717 uA (seed 162), +2.46 sigma from the mean | | |

The figures of the two crossings are signoff's own sigma over mean of the same run (its rows mc_spread_cold and mc_spread_hot with 200 samples); the report and the histogram are written for tt only. The 40-sample rows of the sign-off run draw seeds 1 to 40 and gave the figures of section 5.

![Histogram of I_out at tt over 200 samples](ptat_ref_mc.png)

Before the dc bench gained its nodeset, sample 47 at tt failed a dynamic gmin step in the res_xhigh_po model of RF, and signoff voided that run; the spread report then counted the value that the later true gmin stepping had printed, which the report now refuses (commit 9b1fde4). On the layout before commit 6d02cb3, `make mc CONFIG=ptat N=200` gave a sigma over mean of 0.0201106 at tt, a 3-sigma spread of 6.033%, and its worst sample at 5.17557 uA (seed 127, +3.08 sigma) (commit e1a0d63).

## 15. Release runs

`signoff run signoff/ptat.toml --release` was run three times in a row, and `signoff run signoff/prim.toml --release` once after them, in the project's checkout beside the locked specification, on commit 8890a41, each with `--out` set to a folder of its own under build/release. Their verdicts are listed in the table below.

| Run | Commit | Verdict | Time on four cores |
|---|---|---|---|
| `signoff run signoff/ptat.toml --release`, first | 8890a41 | SIGNOFF PASS | 392 s (spec 171 s, twelve faults 220 s) |
| `signoff run signoff/ptat.toml --release`, second | 8890a41 | SIGNOFF PASS | 376 s (spec 179 s, twelve faults 196 s) |
| `signoff run signoff/ptat.toml --release`, third | 8890a41 | SIGNOFF PASS | 361 s (spec 156 s, twelve faults 205 s) |
| `signoff run signoff/prim.toml --release` | 8890a41 | SIGNOFF PASS | 60 s (spec 20 s, nine faults 40 s) |

Each ptat run passed lock, lef, rebuilt, lvs, drc, pex, the thirteen rows of spec and the twelve faults, and none of its 471 run logs holds a gmin or source stepping (`python -m slicebias.verify.convergence build/release/ptat_N`). The prim run passed lock, lvs, pex, drc, spec and the nine faults, and lef and rebuilt had nothing to judge. The release run of commit 18c1e21 had failed on tc_ratio, whose temperature sweep stopped in a gmin step of the res_xhigh_po model of RF ("out of range for ^"); the sweep is now twelve operating points of their own, each started from nodesets at its temperature (section 5).

No release is cut while signoff/pending holds a row. The rows of the charge-pump core (its cp rows, slicebias:cp:core and slicebias:cp:core:convergence) and of the PLL parts (slicebias:pll:pfd, slicebias:pll:loop_filter, slicebias:pll:vco) keep it back until they are built, and the row slicebias:extraction:nwell_base stays open as a fault of the extraction tool, with the marks check of the base contacts standing in.

## 16. Known limits

- The kick settles in 1.270 us at ff_rhigh, -40 C, 3.6 V against 1.3 us, the least margin of any binding or own row, which CC of 1.8 pF costs (section 13).
- The spread at the cold end of the range keeps about 6% of margin over 200 samples after extraction (0.02516 against 0.02667), and a 40-sample draw on the schematic gave 0.02593; a change to the layout draws the samples again.
- The res_xhigh_po model of RF overflowed its voltage term during a gmin stepping twice, once in a sample of `make mc N=200` (section 14) and once in the temperature sweep of a release run (section 15), and voided the run each time. The block's benches no longer enter gmin stepping (section 5), but the nodesets are fitted at tt, and a change to the sizes or the layout can move a corner's operating point far enough from them to need it again; `make test` then fails.
- The unit-order check holds the parts' centroids, not the block's own placement; R1's halves alternate strip by strip, so each half's centroid lies half a strip pitch from the array's centre.
- The MIM plates are not drawn over the MOS devices.
- The hand figures of the block's supply rejection take viref's share of the ripple from the psrr bench, not from a hand analysis of the loop.
- The limits of psrr_300k and psrr_3meg were derived from the extracted capacitances and viref's shares of the layout before commit 6d02cb3. They were not derived again for the present sizes.
- The proof's slope band is derived from the same terms as its point bands, so a set of points stepped to the edges of their bands shifts the slope by 6.04% against a band of 6.12% and passes; the case is kept in tests/test_proof.py as an expected failure.
- The proof and the model comparison run on typical transistors only, and the hand analysis keeps the PNP at tt.
- The model's vbias follows the block's at tt only; at the resistor extremes it is 38 mV to 116 mV off.
- The LEF obstructions on li1 and met1 were about 6,100 um2 over about 840 um2 of metal on the layout before commit 6d02cb3 (not measured again), mostly inside the guard rings, because gaps under 0.4 um are closed; routing over the block on those layers is in effect closed.
- The symbol's drawing was not rendered to a picture; only its pins, their order and their sides are tested.
- The datasheet is written from a run outside CI; CI runs the generator on a copy of one run (tests/fixtures/datasheet), not on its own run.
