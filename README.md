# abbmatchcells

abbmatchcells is a Python library that draws matched SKY130 layout primitives with klayout.db and writes a SPICE subcircuit beside each layout. The subcircuit is written from the primitive's parameters, never read back from the drawn shapes, so LVS compares two independent descriptions. Two blocks of a light-powered chemical sensor die will be built from the primitives: a three-stage thyristor ring VCO timed by subthreshold leakage, and a 1:1:4 nanoamp mirror bank. Only sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 are used, and every device is drawn by the library's own code.

Today the library holds the MOS unit and the guard rings, and six library cells drawn from them. The matched primitives, the two blocks and their benches are not built yet. `signoff/pending` lists every part that is still open.

## Setting up

You need the tools below on `PATH` and the sky130A PDK under `$PDK_ROOT` (`/opt/pdk` when it is not set).

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: KLayout and Magic DRC, netgen LVS, Magic extraction with wire resistance, ngspice benches |
| Magic, netgen, KLayout, ngspice | run by `signoff` |
| Python 3.11 with the klayout module | the generators |
| GNU make, patch | the build and the planted faults |

Two commands do the work:

```
make signoff    # draw every cell, then run signoff run signoff/abbmatchcells.toml
make test       # run the pytest tests
```

Only a last line of `SIGNOFF PASS` from `signoff` is signed off. A run that ends `SIGNOFF OPEN` has items left in `signoff/pending`, which `make signoff` prints after the run.

The Makefile creates `.venv` with the system site packages, because klayout comes from there, and installs pytest into it from `requirements-test.txt`. No other Python package is used yet. `.ci/run` installs make and patch from Debian when they are missing, then runs `make test` and `make signoff`, and fails when either fails.

## Primitives

All sizes are in um and must lie on the 5 nm grid. A size, count or name that the PDK or the drawing can't honour raises a `ValueError` that names the parameter and its allowed range.

### MOS unit

```python
from abbmatchcells import draw
from abbmatchcells.primitives.mos import mos_unit

layout = draw.new_layout()
unit = mos_unit(layout, "nfet_01v8", w=2, l=4, fingers=4, gate="top")
```

The unit is a row of fingers with shared source and drain strips, every strip contacted. The gate strap runs along the top (or the bottom with `gate="bottom"`), the sources join on a li1 bus and the drains on a met1 bus, and a body tap row lies along the bottom unless `tap=False`. A pfet unit sits in its own n-well.

| Parameter | Allowed |
|---|---|
| `device` | `nfet_01v8`, `pfet_01v8` |
| `w` | 0.42 to 13 um with the tap row, to 100 um without it |
| `l` | 0.15 to 100 um |
| `fingers` | 1 to 64 |
| `gate` | `top`, `bottom` |

The ports D, G, S and B are labelled on met1 with pin shapes. The subcircuit has one device line for each finger, with ad, as, pd and ps from the drawn strip widths. An end strip belongs to one finger, and an inner strip is split between the two fingers beside it, the same convention as Magic's extraction. The longest width with a tap row is 13 um, because a wider unit puts its far diffusion edge beyond the latch-up distance from the tap.

### Guard ring

```python
import klayout.db as kdb
from abbmatchcells.primitives.guard_ring import guard_ring

ring = guard_ring(layout, "nwell", kdb.Box(0, 0, 4000, 3000))    # inner box in dbu (1 nm)
```

A closed tap ring of 0.41 um is drawn just outside the given box, contacted along every side, with a met1 ring over it. The `substrate` ring is p+ tap (port VSUB). The `nwell` ring is n+ tap in an n-well that also fills the inside (port VWELL). The box must be on the grid and at least 0.84 um on each side.

## Library cells

`make views` draws the library cells into `build/gds/` and writes their schematics into `build/spice/`. `make cells` writes the schematics into `cells/`, where they are committed, and signoff's rebuilt check holds the two equal.

| Cell | Contents | Ports |
|---|---|---|
| `nfet_min` | nfet unit, w 0.42, l 0.15, 1 finger | D, G, S, B |
| `pfet_min` | pfet unit, w 0.42, l 0.15, 1 finger | D, G, S, B |
| `nfet_long` | nfet unit, w 2, l 4, 4 fingers | D, G, S, B |
| `pfet_long` | pfet unit, w 2, l 4, 4 fingers, gate strap at the bottom | D, G, S, B |
| `pfet_ring` | pfet unit, w 1, l 1, 2 fingers, in an n-well guard ring | D, G, S, VWELL |
| `nfet_group_ring` | two nfet units, w 1, l 1, 2 fingers, in a substrate guard ring | DA, GA, SA, DB, GB, SB, VSUB |

To draw one cell, or all of them, use the module directly:

```
.venv/bin/python -m abbmatchcells.views --gds build/gds --spice build/spice pfet_ring
```

## Make targets

| Target | What it does |
|---|---|
| `make views` | draws every library cell into `build/gds/` and writes its schematic into `build/spice/` |
| `make cells` | rewrites the committed schematics in `cells/` |
| `make test` | creates `.venv` and runs pytest |
| `make signoff` | `make views`, then `signoff run signoff/abbmatchcells.toml`, then prints `signoff/pending` |
| `make clean` | removes `build/` |

## Sign-off configuration

`signoff/abbmatchcells.toml` lists the library cells, includes the locked limits in `signoff/abbmatchcells.limits.toml`, and sets the ngspice options that every bench inherits (`gmin=1e-15 abstol=1e-17 chgtol=1e-20 reltol=1e-4 method=gear`). The timing currents are 0.1 to 0.4 pA, so the default gmin and tolerances would swamp them. The limits file is a copy of the locked specification and is never edited.

The planted faults live in `tests/faults/` as patches that signoff applies to a copy of the project. Each must turn a passing check into a failing one.

| Fault | What the patch does | Must fail |
|---|---|---|
| `well_spacing_cut` | cuts the pfet unit's n-well enclosure of p+ diffusion to 0.13 um, under the 0.18 um of rule difftap.8 | drc |

`signoff/pending` holds the rows of the locked open-items list that are still open, narrowed to this project. A row is removed as soon as nothing fails under it.
