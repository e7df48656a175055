# cp_core on the schematic

{{run}}

## 1. Circuit

cp_core is the charge-pump core of the PLL, on the 5 V devices of sky130A. The UP source MU and the DN sink MS, four units each, are always on and are steered either to out or to a dummy node (dmy). The PMOS switches SU1 and SU2 (8/0.5) steer the source, and the NMOS switches SD1 and SD2 (4/0.5) steer the sink. MU, MC and MB share the gate vbias of ptat_ref, so each of their units copies T0's current. MC feeds the NMOS diode MD, which sets the gate of MS, and MB biases the buffer.

The buffer holds the dummy node at out, so the drains of the source and the sink stay where they are when the switches change state. It is a single-stage complementary-input amplifier connected for unity gain. The NMOS pair NA, NB with the PMOS mirror load PLA, PLB and the PMOS pair PA, PB with the NMOS mirror load NLA, NLB have their outputs tied at the dummy node, and each tail (NT, PT) holds six bias units. A 6 pF MIM reservoir of three 2 pF plates (CD1 to CD3) on the dummy node carries the first nanoseconds of a phase lead, before the buffer takes over.

The unit of MU and MC is T0's 6/12 unit of ptat_ref. MD and MS use 6/8 units in place of the planned 6/16, because the design review found the 6/16 sink near its triode edge at 0.7 V when hot, where it made net_charge and phase_charge fail. ptat_ref's schematic is the reference of every bench and drives vbias. The layout is not drawn yet, so every figure below is a schematic figure.

`blocks.cp_core(i_cp=20e-6, supply=3.3)` returns the netlist of the cell `cp_core`. Its ports are listed in the table below in the order of the subcircuit.

{{ports}}

The devices of the schematic netlist are listed in the table below, by the part that holds them. Units are the devices drawn for each, and dummies are the part's own, tied off.

{{sizes}}

## 2. Hand figures

The hand figures of the core are listed in the table below (`python -m slicebias.hand.cp`). They take ptat_ref's current from its own hand model, and the 5 V MOS figures from the kit's hand values.

{{hand}}

## 3. Results on the schematic

`signoff run signoff/cp.toml` runs every bench on the schematic at the nine corners and at the temperatures and supplies of each row. The worst figure of each binding row is listed in the table below with the point where it lies, and the range covers every point of the row. buffer_hold, buffer_offset and buffer_gm are rows of the project.

The noise, buffer and charge benches solve their first operating point with both switches off from nodesets fitted at tt (benches/cp/nodeset.inc), and reach every later one from the one before it (benches/cp/follow.inc), so none of their runs falls back to gmin stepping. The dc bench still sweeps out from 0.7 V to VDD - 1.0 V, and its sweeps fall back to gmin stepping at a few points each, where Newton, started from the point before, does not settle onto the buffer's solution: 203 times in 59 of its 94 runs in the sign-off run of commit 572fcc2, against 3,844 times in 162 of the core's 220 run logs before these starts were given (commit e972c5a). A gmin step can overflow in the res_xhigh_po model of ptat_ref's RF, which is in every bench of the core: with the buffer's inner nodes left out of the nodesets, one did at ff, -40 C, 3.0 V and voided that run. signoff/pending holds the stepping open as slicebias:cp:core:convergence.

{{measured}}

The stretch rows of the same run are listed in the table below. area is not measured until the layout is drawn.

{{stretch}}

Each row is defined in the table below.

{{definitions}}

{{plots}}
