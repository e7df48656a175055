# slicebias

slicebias is a Python library of SKY130 layout primitives and the low-noise bias blocks that are built from them. Every primitive and block is one Python call that returns a cell holding its schematic netlist, its layout (drawn with klayout.db on the sky130A layer map), its port list and the guard rings and dummies that the call asked for. The first block is `ptat_ref`, a 5 uA PTAT current reference for a charge-pump PLL.

## 1. Use

A designer writes:

```python
from slicebias import prim, blocks
q = prim.pnp_array(ratio=8, pattern='centroid3x3', dummies=True)
r = prim.res_array(dev='res_high_po', segments=8, interdigitate=True)
m = prim.mirror(dev='pfet_g5v0d10v5', ratios=(1, 1, 1, 1), dummies=True)
g = prim.guard_ring(around=q, kind='psub')
ref = blocks.ptat_ref(i_out=5e-6, supply=3.3, viref_filter=True)
```

and on the shell:

```sh
slicebias build ptat
make gds drc lvs pex
make sim CORNERS='tt ss ff'
make mc N=200
```

Every primitive returns a netlist and a layout, signed off in signoff/prim.toml (datasheets in doc/pnp_array.md, doc/passives.md and doc/mos_cells.md). `blocks.ptat_ref` returns its schematic netlist and its layout, with the primitives placed as instances and routed in the top cell, signed off in signoff/ptat.toml on the RC-extracted netlist (doc/ptat_ref.md). `slicebias build ptat` writes build/gds/ptat_ref.gds, build/spice/ptat_ref.spice, build/marks/ptat_ref.json, a picture of the layout, build/png/ptat_ref.png, and build/osdi/ptat_ref.osdi, the block's Verilog-A model (va/ptat_ref.va) compiled by OpenVAF for ngspice. A study that asks for a part the floorplan does not place, such as the Miller resistor, gets the netlist only. The netlists that `slicebias build` writes come from Hdl21 generators (slicebias/hdl21), run through sky130-hdl21 in `.venv-hdl21`; `--netlister spice` selects the plain writer instead, and tests/test_equivalence.py holds the two to the same devices, connections and sizes for every cell. A missing Hdl21 environment is an error that names `make venv-hdl21`.

The block's current over temperature is proved against its extracted R1 by `python -m slicebias.verify.proof report`, and the Verilog-A model is compared with the extracted block by `python -m slicebias.verify.proof model` (the datasheet of ptat_ref, doc/ptat_ref.md, sections 7 and 8). Both run in the tests, on signoff/proof.toml and signoff/model.toml, which add typical transistors at both resistor extremes to the specification's corners.

The calls are listed in the table below.

| Call | Cell name | Ports |
|---|---|---|
| `prim.pnp_array(ratio, pattern, dummies)` | `pnp_array_r8_c3x3` | e0 (ratio side), e1 (1x unit), b (n-well base), vss (substrate collector) |
| `prim.guard_ring(around, kind)` | `pnp_array_r8_c3x3_psub` | the ports of `around`, with vss (psub) or vdd (nwell) added |
| `prim.mirror(dev, ratios, dummies, gates, w, l, names)` | `mirror_p_w4_l8_r1_1_g1` | d0 .. dN-1, one port for each gate net in `gates`, s, b |
| `prim.pair(dev, w, l, units, dummies, names)` | `pair_p_w100_l8_u4` | da, db, ga, gb, s, b |
| `prim.mos(dev, w, l, series)` | `mos_n_w0p42_l20_s4` | d, g, s, b |
| `prim.res_array(dev, segments, interdigitate, dummies, width, length)` | `res_high_po_w1p41_l5p49_s8_i` | a, m (joint of the two halves, when interdigitated), b, sub |
| `prim.mim_cap(c)` | `mim_cap_2pf` | top (met4 plate), bottom (met3 plate) |
| `blocks.ptat_ref(i_out, supply, viref_filter, sizes)` | `ptat_ref` | vdd, vss, pwr_on, iout, vbias |

`dev` is `pfet_g5v0d10v5` or `nfet_g5v0d10v5` for the MOS primitives and `res_high_po` or `res_xhigh_po` for `res_array`; sizes are in micrometres. Each primitive names the argument that it refuses. `sizes` takes a `blocks.ptat.Sizes` record that replaces the block's device sizes, for studies. The sizes and schematic figures of ptat_ref are given in doc/ptat_ref_schematic.md.

`pattern` is `centroid3x3` (ratio up to 8) or `centroid5x5` (ratio up to 24). The 1x unit sits at the centre, and `dummies=True` adds a ring of dummy units with the emitter tied to the base. Each unit has its own PNP marker region over the shared n-well, because Magic counts one device for each connected marked region.

## 2. Set-up

Two commands set up a fresh machine of the `chip` kind, from the root of a clone:

| Purpose | Command |
|---|---|
| run the main job (build, sign-off) | `make gds CONFIG=prim && make gds CONFIG=ptat && signoff run signoff/prim.toml && signoff run signoff/ptat.toml` |
| pass the tests | `make test` |

`make` creates the project's virtual environment `.venv` itself (klayout, numpy and pytest from PyPI), and `.venv-hdl21` with hdl21 and sky130-hdl21 7.0.0 from PyPI, pinned in slicebias/hdl21/requirements.txt (`make venv-hdl21`). The package can also be installed with `pip install -e .`, which gives the `slicebias` command.

## 3. Tools

The project needs these tools on the machine: `signoff`, ngspice, Magic, Netgen, KLayout, OpenVAF (`openvaf`), and the sky130A kit under `$PDK_ROOT`.

`signoff` is the project's sign-off. It runs the kit's DRC (KLayout deck and Magic full rules), LVS with Magic and netgen, extraction, and the benches on the extracted netlists at every corner of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on `signoff/pending`, and such a run is not signed off.

## 4. Make targets

The targets are listed in the table below. They call the build and `signoff` and add nothing to what signoff judges.

| Target | Action |
|---|---|
| `gds` | `slicebias build $(CONFIG)`: GDS, schematic netlist and marks into `build/` |
| `venv-hdl21` | the Hdl21 environment that writes the netlists |
| `drc`, `lvs`, `pex` | `signoff run signoff/$(CONFIG).toml --only` the matching check |
| `sim` | `signoff sim` for each bench of the configuration at each corner in `CORNERS` (default all) |
| `mc` | `signoff sim` on the bench of the Monte Carlo row with `--samples $(N)`, or on every bench where the configuration has no such row |
| `marks` | the layout marks check on every cell of the configuration; for ptat, also against the fixed list of rings and dummies in tests/cases/ptat_ref_required_marks.txt |
| `order` | the unit-order check on every cell of the configuration, which holds the centroid of each matched group, read from the GDS, within 0.01 um of the place that the cell's call promises |
| `study` | the start-up study of ptat_ref over its variants, which writes doc/startup_study.md and its plot (outside CI, about 40 minutes on eight cores) |
| `figures` | the loop-gain phase margin (at least 60 degrees) and the amplifier's gain against VDD with T16 off (at least 70 dB) of ptat_ref, on the schematic at every corner and at -40 C, 27 C and 125 C |
| `picture` | copies the picture of ptat_ref's layout that the build draws to doc/ptat_ref_layout.png |
| `test` | pytest, the marks and order checks on prim, `signoff run signoff/prim.toml` whole, `make figures`, the marks and order checks on ptat, then `signoff run signoff/ptat.toml` whole |

`CONFIG` defaults to `prim`.

## 5. Continuous integration

`.ci/run` installs the missing system packages, builds every netlist and layout from source, runs `make test` and prints `signoff/pending`.

The time of `.ci/run` on a clean clone under `taskset -c 0,1`, against a budget of 45 minutes, is given in the table below.

| Change | Time |
|---|---|
| PNP array and guard ring | 27 s, virtual environment created from PyPI in the run |
| ptat_ref schematic with the two-stage error amplifier | 134 s, with `signoff run signoff/ptat.toml` on the schematic at nine corners, its four faults and `make figures` |
| start-up of ptat_ref, the kick rows and the start-up fault | 207 s, with the startup and kick rows at every point, five ptat faults and the tests that run the benches at tt |
| resistor arrays and MIM plates | 214 s, with ten cells in `signoff run signoff/prim.toml`, its five faults and the 40-sample mismatch row |
| mirrors, pairs and single devices | 255 s, with nineteen cells in `signoff run signoff/prim.toml`, its seven faults and five 40-sample mismatch rows |
| Hdl21 netlists by default | 340 s, with `.venv-hdl21` created from PyPI in the run and every fault copy built through Hdl21 |
| ring contacts mended, single devices held against the kit | 472 s, with 538 tests and the single_error row |
| ptat_ref laid out whole | 822 s (run of commit 75c6106), with 632 tests, `signoff run signoff/prim.toml` and `signoff run signoff/ptat.toml` on the extracted layout (spec 349 s, nine faults 231 s) |
| supply rejection of ptat_ref held at 300 kHz and 3 MHz | 909 s (run of commit 423a18d), with 661 tests and `signoff run signoff/ptat.toml` on the extracted layout (spec 376 s with the two rejection rows, twelve faults 273 s) |
| proof of ptat_ref after extraction and its Verilog-A model | 1,069 s (run of commit 2f12016), with 749 tests, the proof and the model runs among them, and `signoff run signoff/ptat.toml` on the extracted layout (spec 428 s, twelve faults 298 s) |
