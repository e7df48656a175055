# ptat_ref on the schematic

## 1. Circuit

`blocks.ptat_ref(i_out=5e-6, supply=3.3, viref_filter=True)` returns the schematic of the PTAT current reference. The core is the reference note's circuit with the two-stage error amplifier of the plan: the PMOS pair T1, T4 with the NMOS load T12, T13 and the tail T5, the second stage T17 into the diode T18 on viref, and CC from the first-stage output to vss. T9 and T10 force equal currents into R1 with Q0 and into Q1, and T0 copies the current from the filtered gate vbias. The layout is not drawn yet, so every figure below is a schematic figure.

The block's ports are listed in the table below.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 3.0 V to 3.6 V |
| vss | supply | ground and substrate |
| pwr_on | input | high (driven to VDD) enables the start-up pull-down T16; from a 1.8 V high level the block misses the startup row |
| iout | output | PTAT current sourced from vdd |
| vbias | output | filtered viref for external PMOS mirrors, up to 2 pF of gate load to vdd |

The device sizes are listed in the table below. R1 is sized by `hand.centred_strip_length`, which places the output currents at the high and low resistor corners evenly about i_out. T17, T16, RF and CF come from the trade studies of sections 3 and 6. The tail T5 at 3/4 of a mirror branch, the mirror at 6/12 and CC of 1.8 pF come from the supply-current and spread studies of the datasheet (ptat_ref, section 13), on commits 6d02cb3 and c7bb38a.

| Device | Primitive | Size |
|---|---|---|
| Q0, Q1 | `pnp_array(8, 'centroid3x3')` in a psub ring | 8 + 1 units of pnp_05v5 W0p68L0p68 |
| R1 | `res_array('res_high_po', 8, interdigitate=True)` | 8 strips of 1.41 um x 5.49 um, 12.36 kOhm at tt, 27 C |
| T18, T9, T10 / T0 | `mirror('pfet_g5v0d10v5', (1, 1, 1, 1), w=6, l=12)`, gate groups viref and vbias | 6/12 each |
| T5 | `mos('pfet_g5v0d10v5', 3, 8)` | 3/8, the tail at 3/4 of a mirror branch |
| T1, T4 | `pair('pfet_g5v0d10v5', 100, 8, units=4)` | 4 x 25/8 each |
| T12, T13 | `mirror('nfet_g5v0d10v5', (1, 1))` | 6/16 |
| T17 | `mos('nfet_g5v0d10v5', 3, 4)` | 3/4 |
| T16 | `mos('nfet_g5v0d10v5', 0.42, 20, series=4)` | 4 x 0.42/20 in series |
| CC | `mim_cap(1.8e-12)`, first-stage output to vss | 29.85 um square, 1.8 pF |
| RF | `res_array('res_xhigh_po', 8)` | 8 strips of 0.69 um x 19.81 um, 500 kOhm |
| CF | `mim_cap(1e-12)`, vbias to vdd | 22.21 um square, 1 pF |

`viref_filter=False` gives `ptat_ref_nofilter`, in which vbias is viref itself and RF and CF are left out. `sizes=blocks.ptat.Sizes(...)` replaces the device sizes for studies.

## 2. Results against the specification

The sizes changed after the runs of this section and of sections 3 to 7; section 8 gives the rows on the schematic of the present sizes. The rows were held by `signoff run signoff/ptat.toml` on the schematic of commit e4fea2b, at the nine corners of the specification and at the temperatures and supplies of each row. The results are listed in the table below. Every binding row is met on the schematic, and the two kick rows are the project's own.

| Row | Limit | Worst on the schematic | Where | Range |
|---|---|---|---|---|
| iout_27c | 3.75 uA to 6.25 uA | 5.818 uA | ss_rlow, 3.6 V | 4.211 uA to 5.818 uA |
| tc_ratio | 1.4 to 2.1 | 1.671 | sf, 3.6 V | 1.671 to 1.714 |
| supply_sensitivity | 0.1 at most | 0.038 | ff_rhigh, -40 C | 0.006 to 0.038 |
| noise_100k | 5 pA/rtHz at most | 3.91 pA/rtHz | ss_rlow, 125 C, 3.0 V | 2.43 to 3.91 pA/rtHz |
| startup | 20 us at most | 14.6 us | ss, 125 C, 3.0 V | 4.2 us to 14.6 us |
| mc_spread | sigma/mean 0.0267 at most | 0.0208 | tt, 40 samples | |
| step_overshoot (own) | 15% at most | 3.1% | fs, 125 C | 1.3% to 3.1% |
| step_settle (own) | 1.3 us at most | 0.87 us | ff_rhigh, -40 C | 0.39 us to 0.87 us |
| supply_current (stretch) | 30 uA at most | 30.8 uA, missed | ss_rlow, 125 C, 3.6 V | 13.1 uA to 30.8 uA |
| psrr_1meg (stretch) | measured | 392 nA/V | | 196 to 392 nA/V |

The supply current missed its stretch row at 125 C with low resistors, where the core current is highest. It counted T18, T9, T10 and T5, each at about the core current, and T16, so it was about four times the core current. The tail T5 now carries 3/4 of the core current, which meets the row (section 8).

## 3. Loop stability

The loop gain is measured with Middlebrook's double injection at viref (`slicebias.analysis.loop_gain`). The drain of T17 is moved onto its own net, and a voltage probe and a current probe between that net and viref give the voltage and current ratios, so the load of viref stays in place. The deck is benches/ptat/loop.sp, with 2 pF from vbias to vdd. `make figures` holds the phase margin to 60 degrees at every corner and at -40 C, 27 C and 125 C. The measure is valid for a loop that this one break cuts, as it is with CC to vss. A compensation that bridges the break, such as CC from the first-stage output to viref, forms further loops that it does not see (design review, section 6).

The least margin at each temperature is listed in the table below, from `make figures` on commit e4fea2b.

| Temperature | Least phase margin | Corner | Crossover | DC loop gain |
|---|---|---|---|---|
| -40 C | 68.0 degrees | ss_rlow | 637 kHz | 35.7 dB to 37.2 dB |
| 27 C | 66.1 degrees | fs | 675 kHz | 36.9 dB to 38.0 dB |
| 125 C | 65.1 degrees | fs | 656 kHz | 36.2 dB to 37.6 dB |

T17 was sized from this trade. At 2/4 the least margin was 70.2 degrees and at 4/4 it was 61.3 degrees, while the gain against VDD with T16 on rose from 67.7 dB to 70.5 dB at ff_rhigh, -40 C. At 3/4 the amplifier's systematic offset with T16 off is also smallest (-0.02 mV at tt, -40 C, against -0.24 mV at 2/4 and 0.12 mV at 4/4), because T17 then runs at the current density of T12.

After extraction the loop cannot be broken, so the kick rows hold stability there. benches/ptat/step.sp pushes 20 fC (1 uA for 19 ns with 1 ns edges) into the first-stage output, which is the loop's dominant node, and the post script prints the opposite swing as a share of the first and the time until the node stays within 5% of its first swing. The limits of 15% and 1.3 us pass a two-pole loop of 60 degrees crossing over at 600 kHz, kicked at its dominant node (8.9%, 0.97 us), and fail one of 45 degrees (23.4%, 1.63 us). At tt, 27 C the kick settled in 0.50 us, against 0.55 us predicted from the step response of 1 / (1 + T) of the loop-gain run (tests/test_step_vs_loop.py).

## 4. Supply and the amplifier offset

The supply bench ramps VDD from 2.95 V to 3.6 V at 0.5 V/ms with pwr_on tied to VDD and reads the current every 10 mV from 3.0 V on. It prints the largest |(dI/I) / (dV/V)|, the amplifier's input offset (top of R1 less the Q1 emitter) at both ends, and the gain against VDD, which is the 0.6 V of the ramp over the change of that offset. The ramp stands in for a DC sweep, because the sweep fell back to gmin stepping at most points, where the res_xhigh_po model can overflow and void the run. At ff_rhigh, -40 C the two agree within 0.2% (0.03787 and 0.03795, tests/test_supply_ramp.py). Readings start 50 mV into the ramp, so that the lag of vbias behind it has settled.

For the first case of the design review, the bench benches/ptat/supply_ic.sp holds pwr_on at 0 V, so T16 draws only leakage, starts the core from an initial condition on viref and vbias, and ramps VDD in the same way. The runs in the table below were made with the command lines given, on commit e4fea2b, beside the normal supply bench at the same points.

| Command | Sensitivity without T16 | Offset | Gain against VDD | Sensitivity with T16 | Gain against VDD with T16 |
|---|---|---|---|---|---|
| `signoff sim signoff/ptat.toml supply_ic --corner tt --schematic` | 0.0015 | -0.025 mV to -0.016 mV | 96.7 dB | 0.011 | 76.0 dB |
| `signoff sim signoff/ptat.toml supply_ic --corner ss --at temp=-40 --schematic` | 0.0012 | -0.036 mV to -0.030 mV | 99.3 dB | 0.021 | 73.4 dB |
| `signoff sim signoff/ptat.toml supply_ic --corner ff --at temp=125 --schematic` | 0.0034 | -0.016 mV to 0.002 mV | 90.4 dB | 0.0072 | 77.2 dB |

The amplifier holds its input within 0.04 mV over the supply range, against the 3 mV to 5 mV per volt of the single-stage amplifier in the design review. `make figures` holds the gain against VDD without T16 above 70 dB at every corner and temperature; its least value was 86.8 dB (sf_rlow, 125 C). With T16 on, the current of T16 grows with VDD and shifts the offset through T17's gain, so the gain against VDD with T16 falls to 69.3 dB at ff_rhigh, -40 C, where the supply sensitivity is still 0.038.

## 5. Hand analysis against the benches

tests/test_ptat_hand.py builds the block, runs `signoff sim signoff/ptat.toml dc --corner tt --schematic` and the same for temp, and compares both with the hand analysis for the drawn R1. At tt the hand analysis gives 4.868 uA and a ratio of 1.699, against 4.868 uA to 4.877 uA and 1.690 to 1.693 from the benches. The test allows 3%, which catches a factor of 2 or an inverted slope.

## 6. Start-up

benches/ptat/startup.sp ramps VDD from 0 V in 10 us with pwr_on tied to it, from zero initial conditions and with 2 pF from vbias to vdd, and `slicebias.analysis.settle` reads t_settle from I_out. A block whose final current is below half of the nominal PTAT current at the bench's temperature reads the window length of 100 us. The start-up study (doc/startup_study.md) swept the T16 stack, the compensation, RF and CF, and chose CF of 1 pF, which settles in 14.6 us at worst against 18.2 us with 2 pF, for noise of 3.91 pA/rtHz instead of 3.64 pA/rtHz.

## 7. Planted faults

The faults of the block are listed in the table below, each with the gate that caught it in `signoff run signoff/ptat.toml` on commit e4fea2b. The two faults of `make figures` guard its two checks.

| Fault | Patch | Gate | Seen under the fault |
|---|---|---|---|
| R1 halved | tests/faults/r1_halved.patch, R1 from four strips | spec:iout_27c | I_out 8.94 uA to 12.60 uA |
| PNP ratio 1 | tests/faults/ptat_pnp_ratio_one.patch | spec:iout_27c | I_out 0.81 uA to 1.75 uA |
| T16 deleted from both views | tests/faults/startup_deleted.patch | spec:startup | 100 us, the window length, at all 54 points |
| one-stage amplifier | tests/faults/single_stage.patch, the first stage drives viref | `make figures`, gain against VDD | 50.1 dB and 3.1 mV/V of offset drift at tt, 27 C, supply sensitivity 0.23 without T16 and 0.84 with it |
| CC at a quarter | tests/faults/cc_quarter.patch, 0.5 pF | `make figures`, phase margin | 12.7 degrees at fs, 125 C, and the core falls to its zero state in the supply run without T16 at tt, -40 C |

The figures of the last two rows came from runs of `make figures` and `signoff sim` on a working tree of commit 831cae0 with each patch applied, outside the fault runs, with CF of 2 pF and the supply bench of that commit.

## 8. Rows on the schematic at the present sizes

The sizes of section 1 follow the supply-current and spread studies of the datasheet (ptat_ref, section 13): the tail T5 drawn apart at 3/4 of a mirror branch, the mirror at 6/12 and CC of 1.8 pF (commits 6d02cb3 and c7bb38a). `signoff sim signoff/ptat.toml dc temp supply noise startup step psrr ac --schematic -j 1` on commit c7bb38a gave the figures in the table below, and `make figures` on commit 6124da5 gave a phase margin of at least 62.93 degrees (ff, 125 C) and a gain against VDD of at least 86.75 dB (fs, 125 C). The kick rows ran at 3.0 V, 3.3 V and 3.6 V on that commit. Every row is met on the schematic.

| Row | Limit | Worst on the schematic | Where | Range |
|---|---|---|---|---|
| iout_27c | 3.75 uA to 6.25 uA | 4.199 uA | ff_rhigh, 3.0 V | 4.199 uA to 5.797 uA |
| tc_ratio | 1.4 to 2.1 | 1.669 | sf, 3.6 V | 1.669 to 1.712 |
| supply_sensitivity | 0.1 at most | 0.039 | ff_rhigh, -40 C | 0.006 to 0.039 |
| noise_100k | 5 pA/rtHz at most | 4.26 pA/rtHz | ss_rlow, 125 C, 3.0 V | 2.62 to 4.26 pA/rtHz |
| startup | 20 us at most | 15.7 us | ss, 125 C, 3.0 V | 4.5 us to 15.7 us |
| mc_spread | sigma/mean 0.0267 at most | 0.0194 | tt, 40 samples | |
| mc_spread_cold (own) | sigma/mean 0.0267 at most | 0.0259 | ff_rhigh, -40 C, 3.0 V, 40 samples | |
| mc_spread_hot (own) | sigma/mean 0.0267 at most | 0.0151 | ss_rlow, 125 C, 3.6 V, 40 samples | |
| step_overshoot (own) | 15% at most | 5.0% | ff, 125 C, 3.3 V | 1.4% to 5.0% |
| step_settle (own) | 1.3 us at most | 1.25 us | ff_rhigh, -40 C, 3.6 V | 0.42 us to 1.25 us |
| psrr_300k (own) | 2,000 nA/V at most | 527 nA/V | ff_rhigh, -40 C, 3.6 V | 62 to 527 nA/V |
| psrr_3meg (own) | 1,000 nA/V at most | 212 nA/V | ss_rlow, -40 C, 3.0 V | 86 to 212 nA/V |
| supply_current (stretch) | 30 uA at most | 28.5 uA | ss_rlow, 125 C, 3.6 V | 12.3 uA to 28.5 uA |
| psrr_1meg (stretch) | measured | 362 nA/V | | 199 to 362 nA/V |

The kick now settles slowest at the low end of the current range with the high supply. The margin of step_settle there is 4%, the smallest of any binding or own row, and it is the price of CC at 1.8 pF, which keeps the phase margin above 60 degrees with the mirror's larger gates on viref.

## 9. Known limits

- Noise is read with T16 fully on. The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so the inner devices of the T16 stack may read the noise slightly low. This was not quantified.
- The loop-gain run uses Middlebrook's combination at one break. Backward paths through the gate-drain capacitance of T17 and through RF were not examined.
- The res_xhigh_po filter resistor does not move with temperature in the simulation, because the kit's strips set r= on their instances and ngspice then applies no temperature coefficient.
- Where ngspice falls back to gmin stepping, the voltage term of the res_xhigh_po model can overflow and void the run. The benches of the block ran clean at every point, but two variants of the start-up study lost their supply runs this way.
- The start-up row holds a 10 us supply ramp with pwr_on rising with it. The sketch made for the review of the Miller compensation, with CC to vss and CF of 2 pF, took up to 23.3 us after a 1 us ramp and up to 24.3 us after a late pwr_on (design review, section 6), which no bench of the block covers yet.
