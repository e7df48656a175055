# Resistor arrays and MIM plates

## 1. Cells

`prim.res_array` draws straight res_high_po or res_xhigh_po strips side by side, joined in met1 across their heads, with a dummy strip at each end tied to a p-tap ring on sub. With `interdigitate=True` the strips of the first half (a to m) and of the second half (m to b) alternate. `prim.mim_cap` draws one square cap_mim_m3_1 plate on its met3 bottom plate, with via3 to met4 rails and a spine as the top plate, and names the cell by the capacitance asked for.

The cells signed off in signoff/prim.toml are listed in the table below.

| Cell | Use in ptat_ref | Ports | Area |
|---|---|---|---|
| res_high_po_w1p41_l5p49_s8_i | R1 | a, m, b, sub | 246.5 um2 |
| res_xhigh_po_w0p69_l19p81_s8 | RF | a, b, sub | 349.5 um2 |
| res_high_po_w0p69_l10_s4 | other size | a, b, sub | 142.0 um2 |
| res_xhigh_po_w0p69_l15p85_s2 | other size | a, b, sub | 139.7 um2 |
| mim_cap_2pf | CC until commit c7bb38a | top, bottom | 1039.8 um2 |
| mim_cap_1p8pf | CC | top, bottom | 938.0 um2 |
| mim_cap_1pf | CF | top, bottom | 528.3 um2 |
| mim_cap_0p2pf | other size | top, bottom | 112.8 um2 |

Magic extracts a 1.41 um or 0.69 um strip as the kit's fixed-width device of that width, and LVS matches it with the netlist's generic device of the same w and l. A width within 0.01 um of a fixed width, but not on it, is refused, because Magic would extract it at the fixed width.

## 2. Values after extraction

benches/prim/passive.sp drives 1 uA through each array and 1 V at 1 MHz onto each plate, and `slicebias.verify.passives` holds each value against the hand analysis at the run's corner: the kit's sheet and head resistance with the poly width shift and the temperature for the arrays, and for the plates the capacitance the cell asks for, moved to the corner by the kit's area and width terms. The rows and their results from `signoff run signoff/prim.toml` on commit d92f72d are listed in the table below. The run on commit 336764f, with the 1.8 pF plate of CC added to the bench, gave the same worst figures.

| Row | Limit | Worst | Where |
|---|---|---|---|
| res_value | 2% | 0.07% | ff, 125 C |
| mim_value | 3% | 2.29% | ff |
| r1_half_mismatch | sigma 1.05% | 0.81% over 40 samples | tt |

Magic counts met4 over met3 as wiring capacitance between the plates even where the capm plate lies between them. A full met4 top plate added 4.3% to 2 pF; the rails leave 0.6% on 2 pF and 1.5% on 0.2 pF, which is most of the MIM row's figure. The hand sigma of the difference of R1's halves is 0.70% (`hand.half_mismatch_sigma`), from the kit's body mismatch of 2.06% um and head mismatch of 6.3% um^0.5.

## 3. Faults

The fault res_segment_missing draws every array that is not interdigitated with one strip fewer than its netlist, and fails res_value (50% on the two-strip array). The fault mim_half_area sizes every plate for half of its capacitance in both views, and fails mim_value by 48% to 49%.
