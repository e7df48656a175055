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

Of these, `prim.pnp_array` and `prim.guard_ring` are built now. The other primitives and the block are listed in `signoff/pending` until they are, and `slicebias build ptat` says so and exits with status 1.

The primitives that are built are listed in the table below.

| Call | Cell name | Ports |
|---|---|---|
| `prim.pnp_array(ratio, pattern, dummies)` | `pnp_array_r8_c3x3` | e0 (ratio side), e1 (1x unit), b (n-well base), vss (substrate collector) |
| `prim.guard_ring(around, kind)` | `pnp_array_r8_c3x3_psub` | the ports of `around`, with vss (psub) or vdd (nwell) added |

`pattern` is `centroid3x3` (ratio up to 8) or `centroid5x5` (ratio up to 24). The 1x unit sits at the centre, and `dummies=True` adds a ring of dummy units with the emitter tied to the base. Each unit has its own PNP marker region over the shared n-well, because Magic counts one device for each connected marked region.

## 2. Set-up

Two commands set up a fresh machine of the `chip` kind, from the root of a clone:

| Purpose | Command |
|---|---|
| run the main job (build, sign-off) | `make gds CONFIG=prim && signoff run signoff/prim.toml` |
| pass the tests | `make test` |

`make` creates the project's virtual environment `.venv` itself (klayout, numpy and pytest from PyPI). The package can also be installed with `pip install -e .`, which gives the `slicebias` command.

## 3. Tools

The project needs these tools on the machine: `signoff`, ngspice, Magic, Netgen, KLayout, and the sky130A kit under `$PDK_ROOT`.

`signoff` is the project's sign-off. It runs the kit's DRC (KLayout deck and Magic full rules), LVS with Magic and netgen, extraction, and the benches on the extracted netlists at every corner of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on `signoff/pending`, and such a run is not signed off.

## 4. Make targets

The targets are listed in the table below. They call the build and `signoff` and add nothing to what signoff judges.

| Target | Action |
|---|---|
| `gds` | `slicebias build $(CONFIG)`: GDS, schematic netlist and marks into `build/` |
| `drc`, `lvs`, `pex` | `signoff run signoff/$(CONFIG).toml --only` the matching check |
| `sim` | `signoff sim` for each bench of the configuration at each corner in `CORNERS` (default all) |
| `mc` | `signoff sim` on the bench of the Monte Carlo row with `--samples $(N)`, or on every bench where the configuration has no such row |
| `marks` | the layout marks check on every built cell |
| `test` | pytest, the marks check, then `signoff run signoff/prim.toml` whole |

`CONFIG` defaults to `prim`.

## 5. Continuous integration

`.ci/run` installs the missing system packages, builds every netlist and layout from source, runs `make test` and prints `signoff/pending`.

The time of `.ci/run` on a clean clone under `taskset -c 0,1`, against a budget of 45 minutes, is given in the table below.

| Change | Time |
|---|---|
| PNP array and guard ring | 27 s, virtual environment created from PyPI in the run |
