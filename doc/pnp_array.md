# pnp_array datasheet

## 1. Design

`prim.pnp_array(ratio, pattern, dummies)` draws vertical PNP units of the kind `sky130_fd_pr__pnp_05v5_W0p68L0p68` from their layers. Each unit is a p+ emitter of 0.68 um x 0.68 um in an n-well base, and the substrate is the collector. The units share one n-well, and a mesh of n-tap lines between them contacts the base on every side of every emitter. Each unit has a PNP marker region of its own over the shared well, because Magic extracts one device for each connected marked region of n-well. A ring of p-tap outside the well collects the current, and `prim.guard_ring` adds a separate ring around the whole array.

The 1x unit sits at the centre and the `ratio` units surround it, nearest first and in symmetric groups, so that the two sides share a centroid. With `dummies=True` a ring of dummy units, each with its emitter tied to the base in li, surrounds the core.

## 2. Ports

The array has the ports in the table below. `prim.guard_ring` keeps them and adds its own net.

| Port | Layer | Description |
|---|---|---|
| e0 | met2 | emitters of the `ratio` units |
| e1 | met3 | emitter of the 1x unit |
| b | met1 | shared n-well base |
| vss | met1 | substrate, collector ring and psub guard ring |
| vdd | met1 | n-well guard ring only |

## 3. Geometry

The unit dimensions are listed in the table below. Every spacing is at or above the periphery rule named in the rule table of the package.

| Item | Value |
|---|---|
| emitter | 0.68 um x 0.68 um, 0.4624 um2 |
| emitter to base tap | 0.40 um |
| base tap line | 0.41 um |
| unit pitch | 1.89 um |
| gap between marker regions | 0.20 um |
| collector tap ring | 0.41 um, 0.30 um outside the well |

The signed-off cells are listed in the table below, with the area from `signoff run signoff/prim.toml`.

| Cell | Call | Devices | Area |
|---|---|---|---|
| pnp_array_r8_c3x3_psub | ratio 8, centroid3x3, dummies, psub ring | 25 | 214.7 um2 |
| pnp_array_r24_c5x5_psub | ratio 24, centroid5x5, dummies, psub ring | 49 | 339.8 um2 |
| pnp_array_r8_c3x3_nwell | ratio 8, centroid3x3, dummies, nwell ring | 25 | 302.2 um2 |

## 4. Delta-VBE

The delta-VBE of the 8:1 array at 5 uA in each side, base and collector grounded, is given in the table below. The corner figures come from `signoff sim signoff/prim.toml dvbe` on the extracted netlists, and the hand figure from `slicebias.hand.ptat.delta_vbe` at 27 C.

| Source | Corner | Delta-VBE |
|---|---|---|
| VT ln 8 | 27 C | 53.79 mV |
| hand analysis | 27 C | 60.17 mV |
| extracted | tt | 60.17 mV |
| extracted | ss | 60.25 mV |
| extracted | ff | 60.09 mV |
| extracted | ss_rlow | 60.24 mV |
| extracted | ff_rhigh | 60.11 mV |

Mismatch over 200 samples at tt (`make mc N=200`) spreads delta-VBE from 58.78 mV to 61.68 mV, with a sigma of 0.48 mV, against the limits of 57 mV and 63 mV. The run samples both the psub and the nwell cell.

The excess of 6.4 mV over VT ln 8 comes from the emission coefficient (1.5 mV), high injection against IKF in the 1x unit (3.6 mV), the reverse Early term (0.4 mV) and the emitter and base resistance (1.1 mV), less 0.2 mV of base current. Delta-VBE rises by 0.83 mV for each uA of current in both sides.
