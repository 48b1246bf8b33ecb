# Visal

Visal is a Python library of SKY130 layout primitives built on klayout.db. It asks Magic's sky130 device generators for each transistor, capacitor, resistor and bipolar device, reads the result into klayout.db, and places and wires the devices as primitives. Each cell is written three ways: a GDS layout, a SPICE subcircuit written from the cell's description, and a pin list in JSON.

The library is proved on a dual-input sensor-to-pulse modulator at 1.8 V. Two class-AB buffers force the sensor voltages across res_xhigh_po resistors, and the copied currents charge and discharge a MiM timing capacitor between two threshold pins, so that one voltage sets the pulse's LOW time and the other its HIGH time. The class-AB buffer, the copy amplifier and the V-to-I converter built from them have their schematics and are judged on them in sign-off. Their layouts and the other blocks are not drawn yet, and `signoff/pending` lists what is still open.

## Set-up

On a fresh machine with the tools below, two commands do everything:

| Command | What it does |
|---|---|
| `make` | Installs the Python packages into `.venv`, draws every layout and netlist from source, signs off each configuration, runs the geometry checker over every primitive and prints the pending list |
| `make test` | Does the same, writes the gm/ID tables (`make lut`), then runs the tests (pytest). CI runs this through `.ci/run` |

`make review-cases` runs the single-device decks of the design review's cases (below) and prints their figures. It is a study outside sign-off and CI.

| Command | What it does |
|---|---|
| `make lut` | Writes the gm/ID tables of the four MOS devices under `build/lut/` |
| `make sizes` | Sizes the buffer, the copy amplifier and the V-to-I converter from `design/BLOCK/targets.toml` into `design/BLOCK/sizes.toml`, prints their headroom, and prints the buffer's quiescent current with and without the class-AB fault |
| `make netlist` | Netlists the three schematics into `build/spice/BLOCK.spice` with the sizes of their `sizes.toml` files |

Nothing under `build/` is committed. `make clean` removes it.

## Tools

| Tool | Used for |
|---|---|
| Magic | The kit's device generators, and extraction inside sign-off |
| Netgen | LVS inside sign-off |
| KLayout and its Python module `klayout` | Reading, placing and wiring layouts; the kit's DRC deck |
| ngspice | Benches |
| xschem | Block schematics, netlisted in batch mode |
| OpenVAF | The modulator's Verilog-A model (not written yet) |
| sky130A kit under `PDK_ROOT` | Device generators, models and rules |
| `signoff` | The project's sign-off |

`signoff` is the sign-off tool that the project needs. Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and it is not a sign-off.

The Python packages (klayout, numpy, pygmid with its own dependencies, and pytest for the tests) come from PyPI into the venv. Every package the project needs is served there, so no substitute is used.

## Device cells

`visal.magic.device()` runs `visal/tcl/device.tcl` in Magic for one kit device and one parameter set. The script merges the request into the generator's defaults and lets the generator's own check judge it. If the check would change a parameter, for example a width below the kit minimum, the run stops with an error that names the parameter, and nothing is drawn or cached. Parameters that Python can judge before Magic starts (an unknown device, zero fingers, a kit other than sky130, a size below one of the library's own limits) stop there in the same way. A device that is drawn is cached under `build/devices/CELL/` with Magic's extracted netlist beside its GDS.

`visal.primitives.device.device_cell()` wraps one generated device as a standalone cell and labels its terminals on metal.

| Device | Parameters | Ports | Notes |
|---|---|---|---|
| nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt | `w`, `l` (um, per finger), `nf` | D G S B | The generator's tap ring is B. With `nf` above 1 the gate pads are joined in met1, and the sources and drains by two met2 straps |
| cap_mim_m3_1 | `w`, `l` (um) | TOP BOT B | TOP on met4, BOT on met3. A p-tap ring drawn by the library ties the substrate below the plates to B |
| res_xhigh_po_0p69 | `l` (um) | R1 R2 B | The generator's tap ring is B |
| pnp_05v5 | `size` (W0p68L0p68 or W3p40L3p40) | C B E | The kit's fixed cell, placed by the generator |

## Size limits

Each device and primitive is drawn down to the smallest sizes below. Every one of these smallest cells is in the grid of `signoff/primitives.toml`, so each landing proves them clean in DRC, LVS and extraction. The exception is the guard ring around an empty box, which holds no device and is proved in DRC and extraction only, in `signoff/rings.toml`. A request one step past a limit stops with an error that names the parameter, and nothing is cached for it.

| Cell | Smallest accepted (um) | Set by |
|---|---|---|
| nfet_01v8, nfet_01v8_lvt, pfet_01v8, one finger | `w` 0.42, `l` 0.15 | the generator's check, from diff/tap.2 (transistor width) and poly.1a (poly width) |
| pfet_01v8_lvt, one finger | `w` 0.42, `l` 0.35 | the generator's check, from diff/tap.2 and poly.1b (LVT PMOS gate length) |
| MOS with `nf` of 2 or more | `w` 0.72, `l` 0.26 (0.35 for pfet_01v8_lvt) | the library: two met2 straps with their via1 pads must fit over the diffusion, and the fingers are joined along one side, which needs a gate contact on that side of every finger. The generator draws them so from `l` = 0.26 |
| cap_mim_m3_1 | `w` and `l` 2, at most 30 | the generator's check |
| res_xhigh_po_0p69 | `l` 0.51 | the library: Magic's DRC deck takes the 0.08 um contact surround (licon.8a) off each end of the body, and what is left must be at least 0.35 um (P+ poly.1a) |
| pnp_05v5 | W0p68L0p68 or W3p40L3p40 | the kit's two fixed cells |
| Interdigitated pair | `w` 1.12, `l` 0.26 (0.35 for pfet_01v8_lvt), 2 fingers | the library: three met2 straps must fit over the diffusion, and both gate straps need a contact on each side of every finger |
| Common-centroid pair | `w` 1.12, `l` 0.26 (0.35 for pfet_01v8_lvt), 2 units, 1 or 2 rows | as the interdigitated pair. `units` must be even, so that the centroids coincide |
| Ratioed mirror | `w` 1.12 for two outputs and 0.40 more for each further output, `l` 0.26 (0.35 for pfet_01v8_lvt), two outputs of at least 1 unit, 0 dummies | the library: one met2 strap for the source and one for each output must fit over the diffusion, and the fingers need gate contacts on both sides |
| MiM array | units of `w` and `l` 2 to 30, one group of 1 unit | the generator's check. Every count must be a whole number of at least 1 |
| Poly resistor string | `l` 0.51, 1 segment, 0 dummies | as res_xhigh_po_0p69. A tap must name a junction between two segments |
| 1:8 PNP array | W0p68L0p68 or W3p40L3p40, `dummies` 0 or 1 | the kit's two fixed cells |
| Guard ring around an empty box | 0.63 by 0.95, 0.95 by 0.63 or 0.765 by 0.765 | the library: nsd.2 and psd.2 across the implant hole inside the ring, and the kit's smallest implant hole of 0.265 um2 |
| Device row | `spacing` 0.27, each device at its own limits above | difftap.3 |

The generator itself accepts res_xhigh_po_0p69 from `l` = 0.50, but that cell fails Magic's DRC (P+ poly.1a) while passing the KLayout deck, so the library refuses it before Magic starts.

## Interdigitated pair

`visal.primitives.pair.interdigitated_pair(device, w, l, fingers)` draws two matched devices of one MOS type in one row. Each device has `fingers` fingers (an even number), drawn as units of two fingers around a shared drain, so the row reads dummy, A A, B B, A A, and so on, with the sources shared between units and a dummy finger at each row end. The row sits inside a p-tap ring (NMOS) or an n-tap ring in an n-well (PMOS).

| Port | Layer | Function |
|---|---|---|
| DA | met2 | drain of device A |
| DB | met2 | drain of device B |
| GA | met1 | gate of device A, strapped above the row |
| GB | met1 | gate of device B, strapped below the row |
| S | met2 | common source |
| B | met1 | body, on the tap ring |

Each dummy has its drain and source on S and its gate on B, so it is off and shorted. The three met2 straps need a width of at least 1.12 um, and the gate straps need a contact on both sides of every finger.

## Common-centroid pair

`visal.primitives.centroid.centroid_pair(device, w, l, units, rows)` draws two matched devices of one MOS type whose centroids coincide. Each device has `units` units of two fingers around a shared drain, and `units` must be even. On one row the units read A B B A, A B B A, and so on. On two rows the lower row reads A B B A (cut to `units` units) and the upper row is the same with A and B swapped, so `units` = 2 gives the cross-coupled quad (A B over B A). Each row has a dummy finger at each end, and one tap ring encloses both rows. The ports are those of the interdigitated pair (DA, DB, GA, GB, S, B), with the pins on the lower row. On two rows each net is carried from row to row on a met3 line beside the rows (S and DB on the left, DA, GA and GB on the right). The upper row's dummy gates run to the ring above it and the lower row's to the ring below.

## Ratioed mirror

`visal.primitives.mirror.ratioed_mirror(device, w, l, ratios, dummies)` draws unit devices of one MOS type in one row with a shared gate and source. Each unit is two fingers around its own drain, and output k has `ratios[k-1]` units. The units are spread about the row's centre: an odd unit takes the centre or one side of an inner pair, and the whole pairs go out in turn to the output that has placed the smallest share of its units, so that 1:8 reads 2 2 2 2 1 2 2 2 2 and 1:2:4 reads 3 2 3 1 3 2 3. `dummies` dummy fingers sit at each row end.

| Port | Layer | Function |
|---|---|---|
| D1 ... Dn | met2 | drain of each output, in the order of `ratios` |
| G | met1 | shared gate, strapped above the row |
| S | met2 | shared source |
| B | met1 | body, on the tap ring |

The mirror draws no diode connection, so the block joins the input's drain to G. Each output needs a met2 strap over the diffusion, so `w` must hold one more track than there are outputs (1.12 um for two outputs, 1.52 um for three).

## MiM capacitor array

`visal.primitives.mim.mim_array(w, l, groups, ring)` draws units of cap_mim_m3_1, each `w` by `l` um (`w` along x, as Magic's generator draws it), in a grid as near square as the counts allow. `groups` lists the unit count of each group, for example [1, 2, 4] for a binary-weighted array or [5] for one large capacitor. Each group's units are placed in pairs mirrored through the array's centre, so that a group's centroid falls on the centre wherever the counts allow. The pin list's notes give each unit's group and each group's centroid offset. With `ring` on, a ring of dummy units surrounds the grid, and each dummy has both plates on BOT. A ring is only worth its area where a ratio matters, so the timing capacitor is drawn as `mim_w30_l30_g5_d0`.

All bottom plates form one met3 plate, and a p-tap ring encloses the array. No met5 is used, and each group's pin sits on the top edge in met4. A lone group, such as the timing capacitor, is wired in met4 to a channel on the left of each column and up to a met4 track above the grid.

An array of two groups or more is routed for its ratio:

- Each unit's top plate leaves on a met4 stub at its left edge to a lane of its own in the channel, and every lane runs up to the top edge. Each row of the grid has its own lane position in every channel, the top row nearest the plates, so a unit's stub and lane are set by its row alone. Two units mirrored through the centre therefore have stubs and lanes that add up to the same length, and a group made of such pairs, with at most one unit in the centre row without its partner, has wiring in proportion to its unit count.
- Every stub, lane, top plate and contact strip is surrounded by met4 fill on BOT at 0.45 um (0.42 um beside the top plates, so that the fill between two rows of plates is wide enough for a via3), from a shield's width below the bottom row to the top edge. The fill is tied by via3 to the bottom plate. Every unit of a group therefore sees the same wiring to BOT, and no wire or plate of one group runs beside another group's without BOT metal between them. A dummy has no stub or lane of its own: its top plate is tied across to its own contact strip, and it sits in the same fill as the other units.
- Above the grid, each lane drops once, at its group's level, through a hole in a met3 plane on B onto an island and down to the group's met2 track under the plane. A met2 shield on B lies between neighbouring levels. A group of one unit has a level and an island but no track, so that its lane looks like every other.
- The plane and the met2 shields are on B rather than on BOT. A track spans the array for a group of two units as it does for eight, so BOT metal along the tracks would add a capacitance to BOT that does not scale with the unit count.
- The fill and the plane's holes keep 0.45 um from other metal, not 0.4 um, because Magic's wide-metal checks (m3.3c, m4.5a) flag a space of exactly 0.4 um beside a hole or a notch in wide metal. No fill goes between a top plate and its own contact strip, where a finger of fill joined to the wide fill trips m4.5a.

The grid is chosen so that every unit outside the centre row has its mirror partner of the same group. Where two groups of odd count must share a mirrored pair of slots, the pair lies in the centre row, so that both units get the same lane. For 1, 1, 2, 4 and 8 units this gives a 6 by 3 grid where a 5 by 4 grid would put the two single units in different rows. The grids up to twice as long as they are wide are searched first. If none of them pairs every unit, the squarest longer grid that does and that leaves no row or column empty is taken. A single row always qualifies, because every unit then lies in the centre row, so no group list is refused for its pairing. Four groups of one unit are therefore drawn in a single row of four (6 by 3 slots with the ring, `mim_w5_l5_g1x1x1x1_d1`), where a 3 by 3 grid would leave one unit alone in the top row with a lane one row pitch longer. Every other ratioed array of `signoff/primitives.toml` is paired on a grid up to twice as long as it is wide.

| Port | Layer | Function |
|---|---|---|
| T1 ... Tn | met4 | joined top plates of each group, pinned on the top edge |
| BOT | met3 | common bottom plate |
| B | met1 | substrate, on the tap ring |

### Ratio and coupling

`benches/mim_ratio.sp` drives one top plate at a time with 1 V at 1 MHz on the extracted netlist, with every other terminal at AC ground, and `python -m visal.mimbench` reads its tables. A group's capacitance C_k is the charge that reaches BOT per volt on T_k. The ratio error is the worst |C_k / (n_k C_u) - 1| over the groups, where n_k is the group's unit count and C_u the sum of the C_k over the sum of the n_k. The coupling is the largest charge into one top plate per volt on another, as a share of C_u. The rows `mim_ratio_error` and `mim_coupling` of `signoff/primitives.toml` hold both to at most 0.5% at tt for every ratioed array with units of 5 by 5 um or larger. `benches/mim_ratio_small.sp` prints the same figures for the arrays with smaller units, and no row reads it.

| Array | C_u (fF) | Ratio error (%) | Coupling (% of C_u) | Area (um2) |
|---|---|---|---|---|
| `mim_w5_l5_g1x2x4_d1` | 62.94 | 0.043 | 0.004 | 2,205 |
| `mim_w5_l5_g1x1x2x4x8_d1` | 63.43 | 0.039 | 0.007 | 3,815 |
| `mim_w10_l10_g2x2_d1` | 225.7 | 0.011 | 0.001 | 3,105 |
| `mim_w5_l5_g1x1x1x1_d1` | 61.12 | 0 | 0 | 1,470 |
| `mim_w2_l2_g1x1_d0` | 11.90 | 0.108 | 0 | 150 |
| `mim_w4_l3_g2x3_d1` | 32.77 | 0.091 | 0.011 | 1,412 |
| `mim_w2_l30_g2x2_d1` | 158.8 | 0.008 | 0.002 | 3,828 |
| `mim_w30_l2_g1x1_d1` | 143.7 | 0 | 0 | 2,155 |
| `mim_w2p5_l3_g1x1x1_d1` | 21.33 | 0 | 0 | 652 |
| `mim_w3_l3_g1x1x2x4x8_d1` | 26.74 | 0.086 | 0.018 | 2,385 |

The first four rows come from `signoff run signoff/primitives.toml` on 2026-12-22 (SIGNOFF PASS), and the others from `signoff sim signoff/primitives.toml mim_ratio_small --corner tt` on the same layouts. The areas are the sign-off run's area figures. A coupling of 0 means that Magic extracts no capacitance at all between two groups. The extracted netlist of `mim_w5_l5_g1x1x1x1_d1` gives each of its four groups 8.0733 fF of wiring to BOT, the same to the last digit, so its ratio error is 0. C_u holds the wiring: the extracted netlist of `mim_w5_l5_g1x2x4_d1` in that run holds 9.91, 19.73 and 39.61 fF from T1, T2 and T3 to BOT, 9.9 fF a unit, so C_u is 62.9 fF, of which 53.0 fF is the unit itself (C1 less the 9.91 fF). Magic also adds about 86 fF from each 30 by 30 um top plate to BOT (extraction in `signoff run signoff/primitives.toml` on 2026-12-21).

## Poly resistor string

`visal.primitives.resistor.resistor_string(l, count, dummies, taps)` draws `count` res_xhigh_po_0p69 segments of length `l` side by side at a 0.90 um pitch (the poly width and poly.2), joined in met1 alternately at their top and bottom heads. `dummies` segments sit at each end with both heads on B, and a p-tap ring encloses the string. Each junction listed in `taps` (junction k follows segment k) is brought out as a pin. Two segments of `l` = 170 um make about 1 MOhm with a midpoint tap (`rstring_l170_n2_d1_t1`).

| Port | Layer | Function |
|---|---|---|
| P0 | met1 | start of the string |
| Pk | met1 | tap at junction k, one port for each listed tap |
| Pn | met1 | end of the string (n = `count`) |
| B | met1 | substrate tap ring, with the dummy heads |

## 1:8 PNP array

`visal.primitives.pnp.pnp_array(size, dummies)` places nine kit pnp_05v5 cells of one size in a 3 by 3 array, the unit of E1 in the centre and the eight of E8 around it. The units' collector rings abut, which leaves their n-wells exactly 1.27 um apart (nwell.2a). The bases are strapped in met1 along each row and joined in met2, the eight outer emitters are joined in met3, and the centre emitter leaves in met2. With `dummies` = 1 a ring of 16 dummy units is added, each with its emitter and base on B. C is a met1 ring on the units' own outer collector strips, because a tap ring drawn beside the large cell would put its contacts closer than licon.2 allows.

| Port | Layer | Function |
|---|---|---|
| E1 | met2 | emitter of the centre unit |
| E8 | met3 | emitters of the eight outer units |
| B | met2 | all bases |
| C | met1 | all collectors (substrate) |

LVS cannot tell which unit is wired to E1, because the nine units are alike, so `tests/test_pnp_array.py` reads it from the layout.

## Guard rings

A guard ring is a closed ring of tap with li and met1. `visal.primitives.ring.tap_ring(cell, box, well)` draws one around a box in any cell: with `well` = `p` a p-tap ring in the substrate, with `n` an n-tap ring in an n-well, which either covers the box (a well for PMOS devices, as the pairs and rows use it) or, with `cover=False`, only a band under the ring, 0.84 um wide (nwell.1).

`visal.primitives.guard.guarded(well, cell)` draws a built cell inside a guard ring of its own, on port GR after the cell's own ports. The catalog resolves a name such as `guard_n_dev_nfet_01v8_w1_l0p15_nf1` by building the enclosed cell first and handing it to the guard, so no primitive imports the catalog. With `n` the ring is an n-tap on an n-well band, for cells in the substrate (NMOS, resistors, capacitors), kept 1.27 um from any n-well of the cell. With `p` it is a p-tap ring, for cells whose devices sit in an n-well with its own tap ring. A p-tap ring around a cell that taps the substrate itself is refused, because it would join the cell's body to GR. The ring's implant or n-well band is kept 0.5 um from the cell's outline.

`visal.primitives.ring.guard_ring(well, w, h)` draws a ring around an empty box of `w` by `h` um, with the n-well covering the box for `n`. The box must be at least 0.63 um each way, and the implant hole inside the ring at least 0.265 um2 (the kit's smallest implant hole), so the smallest boxes are 0.63 by 0.95 and 0.765 by 0.765 um. These cells hold no device, and signoff's LVS refuses a cell with no device, so `signoff/rings.toml` gives them DRC and extraction only (see `signoff/pending`).

## Device row

`visal.primitives.row.device_row(devices, spacing)` places unmatched MOS devices of one polarity, such as switches and logic, left to right with their diffusions on one centre line. `devices` lists `(device, w, l, nf)`, and `spacing` is the gap between neighbouring diffusions (at least 0.27 um, difftap.3, which is also the default). Each device is joined as the standalone cell joins it: its gate pads in met1, and with `nf` above 1 its sources and drains on two met2 straps. The row sits inside one p-tap ring (NMOS) or one n-tap ring in an n-well (PMOS). Mixed polarities are refused.

| Port | Layer | Function |
|---|---|---|
| Dk | met1 (met2 if `nf` > 1) | drain of device k |
| Gk | met1 | gate of device k |
| Sk | met1 (met2 if `nf` > 1) | source of device k |
| B | met1 | body, on the tap ring |

## Geometry checker

The geometry checker reads a layout and its schematic netlist and reports three things: the centroid offset of each matched group, each missing dummy, and each matched group or n-well that is not enclosed by a closed loop of tap diffusion. It reads nothing that a generator wrote about its own cell. So far it has been run on the primitives and on the cases of its tests, because no block is drawn yet.

    python -m visal.check.geometry CELL.gds CELL.spice
    python -m visal.check.geometry --config signoff/primitives.toml --jobs 8

`make check-geometry` runs it over every cell of `signoff/primitives.toml` and `signoff/rings.toml`, and `make` and `make test` run that target.

| Exit status | Meaning |
|---|---|
| 0 | No finding |
| 1 | A missing dummy, an open ring, or a layout that does not hold the schematic's devices (`mismatch`) |
| 2 | An input that cannot be read: a missing, truncated or garbled file, a label on no conductor, two labels on one net, tap under neither psdm nor nsdm or under both, or a netlist line the checker does not read |

The checker finds the devices of the layout from its layers: a MOS finger at each poly crossing of diffusion, a MiM unit at each capm shape, a res_xhigh_po segment at each poly body under poly.res and urpm, and a pnp_05v5 at each pnp marker. Nets are traced from diffusion and tap through li and met1 to met4, with diffusion split at each channel, poly at each resistor body and via3 at the capacitor plates. A net takes its name from the top cell's labels, and an unlabelled net takes the name of the one internal net of the schematic that it can be. Each drawn device is then matched to an element of the schematic by its model, size and terminal nets. A MiM unit is matched by its two sides in either order, because a layout cannot tell which side the schematic calls w. The report prints a MiM unit's w and l in the order of the schematic, and a unit found only in the layout with its side along x first, which is the side that Magic's generator draws as w.

What the checker expects comes from the schematic:

- A matched group is a set of elements of one model and size that share their common terminals (source and bulk of a MOS, the bottom plate of a MiM unit, collector and base of a PNP; every segment of one size for resistors), with two or more members (the other terminals) or with dummies. A dummy belongs to a group when it has the group's model and size and all its nets are among the group's common nets (the body net, for a resistor string). An element tied off (a MOS with drain on source and gate on source or bulk, a capacitor or resistor with both ends on one net, a PNP with its emitter on base or collector) is a dummy.
- The centroid offset of a group is the largest distance between the centroids of two of its members, in um. The test case `pair` (fingers A A B B at a 1.0 um gate pitch) has its centroids at 2.25 and 4.25 um, so its offset is 2.00 um, and the checker reports 2.000 um.
- Where the schematic holds dummies for a group, each end of every diffusion row that holds one of its MOS fingers must be a dummy, and every slot on the edge of a MiM, resistor or PNP array (the ends, for an array of one row or column) must hold a dummy. The layout must also hold as many dummies as the schematic.
- Every matched group must lie inside one closed loop of tap diffusion. Every n-well must lie inside such a loop or hold one around all its devices. Metal never closes a loop, so a ring with its diffusion cut is open even where its li and met1 still run across the gap.
- A loop is traced through tap of one implant. Tap under psdm is p-tap and tap under nsdm is n-tap, and the two are traced apart because they are different nets across a junction. A p-tap ring whose gap is filled with n-tap is therefore open, and so is an n-tap ring closed with p-tap.

The checker reads one drawn unit an element, so an element with nf, m or mult other than 1 is refused. Devices outside a matched group and outside an n-well (an NMOS device row, a single resistor) need no ring.

### Known misses

These cases are judged wrong, and each stays in the tests as a listed miss:

| Case | What happens |
|---|---|
| `miss_split_group` (tests/cases/geometry) | Two pairs of one model and size on one source and bulk form one group, so when each pair has its own closed ring, no single ring encloses the group and an open ring is reported |
| `mim_l` (tests/cases/geometry) | The edge of a MiM, resistor or PNP array is taken as the edge of its bounding rectangle. An L-shaped array with a dummy in every slot around each active unit is reported with three missing dummies in the empty corner of that rectangle |
| `mim_l_inner_dummy_removed` (tests/cases/geometry) | For the same reason, a dummy removed from the inner edge of the L is found only by the dummy count, and the empty slot beside the active unit is not named |

## Cell names

A cell's name gives its parameters, so `python -m visal CONFIG` can draw every cell that a sign-off configuration lists. Decimal points are written as `p`.

| Form | Example |
|---|---|
| `dev_DEVICE_wW_lL_nfN` | `dev_nfet_01v8_lvt_w2_l1_nf2` |
| `dev_cap_mim_m3_1_wW_lL` | `dev_cap_mim_m3_1_w10_l10` |
| `dev_res_xhigh_po_0p69_lL` | `dev_res_xhigh_po_0p69_l10` |
| `dev_pnp_05v5_SIZE` | `dev_pnp_05v5_W3p40L3p40` |
| `pair_DEVICE_wW_lL_fN` | `pair_pfet_01v8_lvt_w5_l1_f4` |
| `ccpair_DEVICE_wW_lL_uU_rR` | `ccpair_nfet_01v8_lvt_w2_l1_u2_r2` |
| `mirror_DEVICE_wW_lL_rRATIOS_dD` | `mirror_nfet_01v8_w2_l1_r1x8_d1` |
| `mim_wW_lL_gCOUNTS_dD` | `mim_w5_l5_g1x2x4_d1` |
| `rstring_lL_nN_dD` with `_tTAPS` when there are taps | `rstring_l10_n4_d1_t2` |
| `pnparray_SIZE_dD` | `pnparray_W0p68L0p68_d0` |
| `ring_WELL_wW_hH` | `ring_n_w20_h8` |
| `row_sS` then `_DEVICE_wW_lL_nfN` for each device | `row_s0p5_nfet_01v8_w1_l0p15_nf1_nfet_01v8_lvt_w2_l1_nf2` |
| `guard_WELL_CELL` | `guard_n_dev_nfet_01v8_w1_l0p15_nf1` |

## Class-AB buffer

The buffer (`design/buffer/`) is the rail-to-rail unity-gain amplifier of the V-to-I converter. Complementary lvt input pairs (nfet_01v8_lvt MN1/MN2 and pfet_01v8_lvt MP1/MP2, 150 nA tails) fold into a cascoded summing stage. Its top sources (MP3A to MP4C) are fixed pfet_01v8 units on VBP, and its bottom sources (MN3A to MN4C) form an NMOS mirror whose diode is taken at D1, the drain of the cascodes MN5 and MP5. The output branch carries the floating class-AB pair (MPAB1/2 and MNAB1/2) between GP and GN, below cascode MP6 and above cascode MN6. Two translinear reference stacks (MPR1/MPR2 and MNR1/MNR2, 50 nA each) set the class-AB gate biases VBPAB and VBNAB, so the output devices MPO and MNO idle at 107 to 162 nA over the five corners without a load (124 nA at tt). The loop is compensated by indirect Miller compensation: C1 and C2 (cap_mim_m3_1, 0.8 pF each) run from OUT to A2 and B2, the sources of the output branch's cascodes, where the node impedance is low and no right-half-plane zero forms near the crossover. The path from OUT through C1 and C2, the cascodes and the output devices forms a local loop that oscillates at 3 to 6 MHz when OUT carries only the resistor string. Two damped direct Miller branches keep that loop stable. C3 runs from GP and C4 from GN, 65 fF each (cap_mim_m3_1, 5.52 um square), and each reaches OUT through a resistor of about 660 kOhm, R3 and R4, six res_xhigh_po_0p69 segments of L = 35 um in series (R3A to R3F, R4A to R4F, bodies on VSS). The resistor lies on the OUT side, so its own capacitance loads OUT rather than GP or GN, and each capacitor's bottom plate faces its resistor (NC3, NC4). The resistor adds the damping that capacitance alone cannot. With plain 50 fF capacitors the local loop kept only 4.2 dB of gain margin at ss_cold and rang for nine cycles after a 5 mV step, and larger plain capacitors load GP and GN until the margin is lost at ff_hot instead.

The layout is to draw R3 and R4 as one string of twelve segments with OUT at its middle tap, `rstring_l35_n12_d0_t6`, which the library draws in 12.14 by 40.71 um (494 um2, the area figure of `signoff run signoff/primitives.toml` on 2026-12-22 at 16:07, SIGNOFF PASS). The string has no dummies, because neither resistor is matched to anything. The plan's area budget gives 1,000 um2 to the four damping resistors of the two buffers, so the two strings take 988 um2 of it. A string of the 25 um segments that the study began with (20 segments, 500 um in all) would take 594 um2 a buffer, 188 um2 more than the budget for two. C3 and C4 grow from 4.82 to 5.52 um square, 15 um2 more plate for each buffer.

Every bias comes from the 50 nA reference at IBIAS. Ratioed devices are repeated unit instances, never wider devices, because the kit's models are binned by width: a pfet_01v8 of W = 9 um carries 1.87 times the current of one of W = 3 um at equal bias, not 3. The schematic carries no `m=` on any device.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| INP | input | non-inverting input |
| INN | input | inverting input, tied to OUT in unity gain |
| OUT | output | drives the 2 MOhm V-to-I string |
| IBIAS | input | 50 nA reference current into the pin, from the bias generator |
| PD | input | power-down when high: every bias gate is pulled to its rail and OUT floats |

### Sizing

Device sizes live once, in `design/buffer/sizes.toml`. The schematic (`buffer.sch`) reads each W, L, nf and capacitor size from it at netlist time through `tcleval()`, so `make netlist` writes a netlist of plain numbers that serves both simulation and LVS. You change a size by editing `design/buffer/targets.toml` and running `make sizes`, never by editing `sizes.toml`, which says so in its first line.

The targets file gives each device group its current, its length, the drain-source and source-bulk voltages it sits at, and one of a gm/ID (with an optional least gate area for matching), a ratio to another group, a gate voltage to reach, or a fixed width. `python -m visal.sizing` sizes each group at tt from the gm/ID tables, then finds every group's operating point at the headroom corners and sums the stacks of the targets file. A stack is a signed sum of VDD, gate-source and saturation voltages, and it must stay at zero or above. The headroom corners are ss at -40 C and 1.62 V, ff at 125 C at 1.62 and 1.98 V, and fs at 125 C and 1.98 V. The script prints every operating point and every stack, and exits 1 where a stack lacks headroom. `make sizes` then netlists the schematic and prints the buffer's quiescent current at each corner of the specification, as built and with the class-AB bias mirror (MNRS and MPRS) repeated to four units.

The saturation voltage is read from the tables as the drain voltage where the current reaches 95% of the saturated line through the operating point. This keeps drain-induced barrier lowering out of it. A narrow diode sits in another model bin than the 5 um tables, so the cascode-bias diode MPC0 is set by simulation (W = 1.5 um, L = 16 um), not by a gate target. The bin of a pfet_01v8 of W = 1 um and L from 8 to 16 um has a negative Pclm at ss, -40 C. Sign-off runs ngspice with its model check off, so only `make sizes` (and its test) finds such a bin.

One stack lacks headroom in the present sizing. The output PMOS gate is 2 mV short of the saturation voltages of MP4 and MP6 at ff, 125 C, and 61 mV short at fs, 125 C, 1.98 V. MPO must source 0.8 uA with 50 mV across it at the top of the input range, so it cannot be made narrow enough to keep two saturation voltages above GP at 125 C. MP6 then runs in its knee at idle, and the static error stays within 1.42 mV. The row `visal:unmet:buffer_headroom_output_pmos` of `signoff/pending` holds this.

### gm/ID tables

`make lut` runs `python -m visal.gmid.sweep`: one ngspice run for each of nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt at tt (27 C), ss (-40 C), ff (125 C) and fs (125 C), each with one thread, spread over the cores. Each run sweeps VGS and VDS from 0 to 1.8 V in 25 mV steps at VSB of 0, 0.2, 0.4, 0.6, 0.9, 1.2 and 1.5 V, for L of 0.5, 1, 1.5, 2, 3, 4, 6, 8 and 16 um at W = 5 um. It writes ID, gm, gds, gmb, Cgg and VT (magnitudes) to `build/lut/DEVICE_CORNER.pkl` in pygmid's pickle format, so pygmid's `Lookup` reads them. pygmid interpolates in drain and source-bulk voltage. Along the gate voltage, `visal.gmid.table` interpolates currents and conductances in their logarithm, because a straight line between 25 mV points is several percent off in weak inversion. A length must be one of the swept lengths.

### Sign-off figures

The buffer has no layout yet, so sign-off judges its rows on the schematic netlist (items ROW/schematic). The figures below are from `signoff run signoff/modulator.toml` on 2026-12-22 at 15:49, with R3 and R4 in place, which ended in SIGNOFF OPEN.

| Row | Limit | Worst on the schematic | Where |
|---|---|---|---|
| static_error | -3 to 3 mV | 1.42 mV | fs_hot_high at 1.62 V (input 0.05 V) |
| offset_3sigma | -12 to 12 mV | -8.82 to 9.01 mV | tt, 30 samples |
| buffer_phase_margin | at least 55 deg | 61.4 deg | fs_hot_high at 1.8 V, input 1.75 V |
| buffer_gain_margin | at least 10 dB | 12.73 dB | ff_hot at 1.62 V, input 0.3 V |
| buffer_settling | at most 1 mV | 0.001 mV | sf_cold_high at 1.8 V |
| peak_ratio (stretch) | at least 10 | 13.1 | ff_hot |

The tables below give the buffer loop's lowest margins at each corner before and after R3 and R4 were added, beside the step bench at 1.62 V, where every corner's lowest gain margin lies. The margins are the worst over the three supplies on the buffer's own loop bench. Before the change they come from `signoff sim signoff/modulator.toml bufloop --schematic` on 2026-12-22 at 15:09 on the netlist with plain 50 fF capacitors, and after it from the sign-off run of 15:49. The step figures are from `signoff sim signoff/modulator.toml step --schematic --at vdd=1.62` on the same two netlists (15:14 and 16:01). The step columns give the bench's figures at the input of the lowest gain margin, and the overshoot is printed as 0 below 1% of the step.

| Corner | Gain margin before | Gain margin after | Phase margin before | Phase margin after |
|---|---|---|---|---|
| tt | 6.28 dB (1.62 V, 0.7 V) | 14.56 dB (1.62 V, 0.65 V) | 65.4 deg (1.8 V, 1.75 V) | 66.0 deg (1.8 V, 1.75 V) |
| ss_cold | 4.17 dB (1.62 V, 0.7 V) | 13.20 dB (1.62 V, 0.65 V) | 61.9 deg (1.8 V, 1.75 V) | 62.4 deg (1.8 V, 1.75 V) |
| ff_hot | 8.52 dB (1.62 V, 0.7 V) | 12.73 dB (1.62 V, 0.3 V) | 64.9 deg (1.8 V, 1.75 V) | 65.7 deg (1.8 V, 1.75 V) |
| fs_hot_high | 7.30 dB (1.62 V, 0.7 V) | 13.35 dB (1.62 V, 0.6 V) | 60.4 deg (1.8 V, 1.75 V) | 61.4 deg (1.8 V, 1.75 V) |
| sf_cold_high | 6.48 dB (1.62 V, 0.65 V) | 14.63 dB (1.62 V, 0.05 V) | 64.6 deg (1.8 V, 1.75 V) | 65.1 deg (1.8 V, 1.75 V) |

| Corner | Step before, at 0.7 V (0.65 V at sf_cold_high) | Step after, at the new worst input | Largest overshoot before | Largest overshoot after |
|---|---|---|---|---|
| tt | 2.09%, 4 cycles | 0, 0 cycles | 2.25% at 1.5 V | 2.32% at 1.5 V |
| ss_cold | 8.31%, 9 cycles | 3.23%, 0 cycles | 8.31% at 0.7 V | 5.03% at 1.5 V |
| ff_hot | 0, 0 cycles | 0, 0 cycles | 1.56% at 1.5 V | 2.02% at 1.5 V |
| fs_hot_high | 3.66%, 1 cycle | 3.07%, 0 cycles | 5.46% at 1.5 V | 6.08% at 1.5 V |
| sf_cold_high | 0, 3 cycles | 0, 0 cycles | 2.25% at 1.5 V | 2.33% at 1.5 V |

The step bench agrees with the margins. Where the gain margin was 4.2 to 6.5 dB the step rang for three to nine cycles, and after the change no input at any corner rings for a cycle above 10% of the first. The largest overshoot now lies at 1.5 V, where the outer loop's phase margin is lowest, and it rose from 5.46 to 6.08% at fs_hot_high. At each corner's own supply (runs of 15:12 and 16:00) ss_cold fell from 8.31% and nine cycles to 5.03% and none, and no corner rings for a cycle. Over 30 mismatch samples at 1.62 V (`signoff sim signoff/modulator.toml bufloop --schematic --samples 30 --corner C --at vdd=1.62`, 2026-12-22) the buffer loop keeps at least 13.87 dB and 64.8 deg at tt, 12.64 dB and 62.1 deg at ss_cold, and 11.38 dB and 65.3 deg at ff_hot, where the worst sample lies 1.35 dB below the nominal figure.

The damping holds only while the layout adds little capacitance to these nodes. Capacitance added to VSS at ff_hot, 1.62 V, takes the gain margin from 12.73 dB to 11.65, 10.74 and 9.96 dB with 10, 20 and 30 fF at GP and GN, and at ss_cold from 13.20 dB to 12.50, 11.70 and 10.90 dB with the same at NC3 and NC4 (runs of the bufloop deck with the capacitors added to a copy of the netlist, 2026-12-22). At the cold corners R3 and R4 are also 17 to 19% above their simulated value in silicon, because ngspice drops the resistor's temperature coefficients (`visal:tool:res_xhigh_po_tc`). The buffer's layout must therefore add no more than 10 fF to ground at each of GP, GN, NC3 and NC4, and the two gain-margin rows judge its extracted netlist. With 10 fF at all four, R3 and R4 scaled by the kit's temperature coefficients and the worst of 30 mismatch samples, the buffer loop keeps 10.06 dB at ff_hot, 1.62 V, inside the converter (second reading in `doc/design_review.rst`), so the budget has almost nothing to spare.

The quiescent current below is from `make sizes` on the same netlist. It is the buffer's VDD current in unity gain without a load, the worst of inputs at 0.2, 0.9 and 1.6 V (1.6 V only where it is under VDD - 50 mV). The 50 nA reference at IBIAS is not counted.

| Corner | As built (uA) | Class-AB mirror at four times its ratio (uA) |
|---|---|---|
| tt | 0.805 | 1.649 |
| ss_cold | 0.746 | 1.507 |
| ff_hot | 0.832 | 1.688 |
| fs_hot_high | 0.876 | 1.750 |
| sf_cold_high | 0.794 | 1.665 |

The fault adds about 0.8 uA to each buffer, so two buffers add about 1.7 uA to the modulator's 4.0 uA budget, which leaves the total under the 8 uA limit at every corner. The fault is therefore not expected to be caught, and it stands as a listed miss (`visal:fault:classab_mirror_4x`).

### Benches

Each bench puts the buffer in unity gain with its load, the 2 MOhm string of four res_xhigh_po_0p69 segments of L = 170 um, and feeds 50 nA into IBIAS from an ideal source.

| Bench | Figure | What it measures |
|---|---|---|
| `benches/static.sp` | `error_mv` | worst signed VOUT - VIN over inputs from 0.05 V to VDD - 50 mV (at most 1.75 V) in 10 mV steps |
| `benches/offset.sp` | `offset_mv` | VOUT - VIN of one mismatch sample at 0.2 V (PMOS pair alone), 0.9 V (both pairs) and 1.5 V (NMOS pair alone), the one of largest magnitude |
| `benches/classab.sp` | `peak_ratio` | with 10 pF added, an input step from 0.4 to 1.4 V and back: the peak current of each output device over its current at rest, the smaller of the two |
| `benches/bufloop.sp` | `pm_deg`, `gm_db`, and for each input its phase margin, unity-gain frequency, gain margin and loop gain at 1 Hz | Tian's loop-gain probe between OUT and INN at inputs 0.05, 0.3 to 0.7 V by 50 mV and 1.75 V. The deck writes the loop gain T of each input as a table, and `python -m visal.loopbench bufloop` reads it |
| `benches/settle.sp` | `ring_mv` | peak-to-peak of OUT over the last 10 us of a 40 us run from the operating point and of a 200 us run after PD is released, at 0.3, 0.9 and 1.5 V, with no capacitor on OUT |
| `benches/step.sp` | `overshoot_pct`, `cycles`, and both for each input | a 5 mV step on INP at 2 us, at inputs 0.05, 0.3 to 0.7 V by 50 mV, 1.5 and 1.75 V. `python -m visal.stepbench` takes the final value as the mean of the last fifth of the 30 us run, and prints the overshoot past it (0 below 1% of the step) and the number of cycles whose swing exceeds 10% of the first. No row reads it |

The loop reader finds every fall of |T| through unity and every crossing of the phase through -180 deg, interpolated between the 50 points a decade of the AC run. The phase margin of an input is the least over its falls through unity, and its gain margin the least of -20 log|T| over the -180 deg crossings where |T| is below unity. An input whose |T| rises back through unity after a fall, or whose phase passes -180 deg where |T| is at or above unity, gets no margin, and the bench then prints no `pm_deg` or `gm_db`, so the row fails. An input where |T| stays below unity at every frequency is stable, has no phase margin and is counted in `uncrossed`. The local loop through C1 and C2 shows in T as a peak of |T| near the -180 deg crossing above the unity-gain frequency, so the gain-margin row `buffer_gain_margin` (at least 10 dB) judges it. The project's row `buffer_settling` (at most 1 mV) still judges a sustained oscillation, which a loop bench reads only in small signal.

The output devices' currents cannot be read from an extracted netlist, so the class-AB bench senses them with replicas: kit devices of MPO's and MNO's sizes whose gates follow GP and GN and whose drains are held at OUT. Sign-off runs ngspice in HSPICE compatibility, where every operating point is solved afresh. The kit writes the res_xhigh_po body with a voltage coefficient that turns negative near 1 kV, and Newton can settle there, so every bench clamps the load's nodes with diodes that are off between -0.3 V and VDD + 0.3 V. The nodes of R3 and R4 inside the buffer (NC3, NC4 and the joins N3_1 to N3_5 and N4_1 to N4_5) carry no current at DC, so they are clamped by name in the same way (`xdut.nc3`), and the buffer's layout must label them. Without these clamps the buffer's loop bench stopped at ss_cold and 1.98 V on an overflow of the resistor's expression, and with the longer resistors of the study's 250 um candidate the static bench stopped in the same way at fs_hot_high and 1.98 V.

## V-to-I converter

The V-to-I converter (`design/vtoi/`) turns a sensor voltage into a current of VIN/R with R = 2 MOhm. The buffer, in unity gain, forces VIN across the string RA + RB to STRB, so the string carries VIN/(RA + RB) and its midpoint VM sits at VIN/2. The copy amplifier (`copyamp`) forces VM onto RCT, the top of a third unit RC, through the cascoded pfet_01v8 M1 (W = 6 um, L = 8 um) and its cascode M1C. M2 and M2C, at the same gate G and cascode bias, deliver the copy at IOUT, so IOUT is VIN RB/((RA + RB) RC). The copy never comes from the buffer's output stage.

Each unit (RA, RB, RC) is two res_xhigh_po_0p69 segments of L = 170 um in series, the segment of the library's string cell, which makes a unit of 1.07 MOhm at tt rather than 1 MOhm. RB and RC sit at the same voltages, so their voltage coefficients cancel in the copy. The cascode bias comes from four pfet_01v8 of W = 0.6 um, L = 16 um in series with their gates at ICASC, from which the bias generator draws 50 nA. ICASC is fixed, so M2C's room above saturation is least at VIN = 0.2 V, where its gate-source voltage is least, and M2's is least at VIN = 1.6 V. Both are given below with IOUT at 1.0 V (`signoff sim signoff/modulator.toml cascode --schematic --at vdd=1.62,1.8,1.98`, 2026-12-22 at 21:37). M2C keeps 36 mV at worst (ff_hot, 1.62 V) and M2 keeps 135 mV (ss_cold, 1.62 V), so the copy moves by 0.034% at most as IOUT moves from 0.6 to 1.0 V (ss_cold, 1.98 V, VIN 1.6 V, copy bench of the sign-off run below). With the earlier W = 0.42 um stack, M2C left saturation by 14 to 19 mV at ff_hot and fs_hot_high on 1.62 V.

| Corner | M2C room at VIN 0.2 V | M2 room at VIN 1.6 V | ICASC | G at VIN 1.6 V |
|---|---|---|---|---|
| tt | 133 mV | 189 mV | 0.275 V | 0.422 V |
| ss_cold | 223 mV | 135 mV | 0.193 V | 0.311 V |
| ff_hot | 36 mV | 251 mV | 0.400 V | 0.580 V |
| fs_hot_high | 41 mV | 219 mV | 0.423 V | 0.573 V |
| sf_cold_high | 216 mV | 161 mV | 0.165 V | 0.309 V |

The table gives each corner at 1.62 V, the supply where both rooms are least (every figure grows or holds at 1.8 and 1.98 V).

The copy loop is compensated at G by the gate capacitor MC (pfet_01v8, W = 56 um, L = 20 um, 1,120 um2 of gate, returned to VDD) through RZ, a res_xhigh_po_0p69 of L = 52 um (about 165 kOhm). The modulator joins RCT and CFB outside the converter's layout, so no extraction of the converter will hold that net. The loop bench therefore puts 100 fF from RCT to ground at every corner and supply, for both margin rows, and the modulator's layout will replace it with the join's extracted capacitance. The large gate capacitor brings the crossover below the pole at RCT, which the copy amplifier's larger pairs load, and below the pole-zero pair of the long bottom mirror at D1. There the mirror only halves the gain. The short RZ keeps the gain left above those poles within the gain margin. Because MC returns to VDD, G follows VDD during a supply ramp, and M1 and M2 stay off until the copy amplifier's bias is up. PD pulls G and ICASC to VDD, and the buffer and the copy amplifier pull their own bias gates to the rails.

Both loops leave the cell through a pin pair: BOUT and BINN close the buffer's loop, and RCT and CFB close the copy loop. The benches join them, and the modulator will, so that a loop-gain probe can sit between them in an extracted netlist. The string and RC return through STRB and RCB, which the modulator ties to VSS and the benches measure.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| VIN | input | sensor voltage, 0.2 to 1.6 V |
| IOUT | output | copied current VIN/R, into a node between 0.6 and 1.0 V |
| PD | input | power-down when high |
| IBUF | input | 50 nA into the pin, the buffer's reference |
| IAMP | input | 50 nA into the pin, the copy amplifier's reference |
| ICASC | input | 50 nA drawn out of the pin, the M1 and M2 cascode bias |
| BOUT | output | buffer output, joined to BINN outside the cell |
| BINN | input | buffer inverting input |
| RCT | inout | top of RC and drain of M1C, joined to CFB outside the cell |
| CFB | input | copy amplifier's non-inverting input |
| STRB | inout | bottom of the string RA + RB, tied to VSS outside the cell |
| RCB | inout | bottom of RC, tied to VSS outside the cell |

### Copy amplifier

The copy amplifier (`design/copyamp/`, ports VDD, VSS, INP, INN, OUT, IBIAS and PD) sees a common mode from 0.1 to 0.8 V. A pfet_01v8 pair (MP1/MP2, W = 20 um, L = 2 um, on a 100 nA tail of four units MP0A to MP0D) covers the low end and an nfet_01v8_lvt pair (MN1/MN2, W = 14 um, L = 2 um, 25 nA tail) the high end. They fold into one fixed pfet_01v8 source of 25 nA a side (MP3A, MP4A), cascodes MP5/MP6 and MN5/MN6, and a bottom nfet_01v8 mirror of two units a side (MN3A/B, MN4A/B, W = 6 um, L = 20 um) whose diode is taken at D1. OUT is the drain of MP6 and MN6, and it rises with INP. IBIAS feeds two units of 25 nA, from which every other bias branch is a single unit.

The amplifier's offset counts twice at VIN, because VM is VIN/2, and it sits in the same path as the buffer. The own row `copy_offset_3sigma` therefore holds it, referred to VIN, to the buffer's 12 mV. Every unit of the bottom mirror carries a folding source's current and half the PMOS pair's, so the mirror dominated the offset as first built (8.5 of 8.7 mV sigma at the amplifier at VIN = 0.2 V, with 10 um2 pairs, two 50 nA folding sources a side and 4 um2 mirror units). The fix came first from the bias and then from area. The PMOS pair now carries twice a folding source's current, which halves the mirror's current against the pair's at the same total. The long mirror units run at a low gm/ID. Their gate capacitance at D1 puts the mirror's pole-zero pair well below the copy loop's crossover, where it only halves the gain, and the converter's larger MC answers the pairs' larger gates on RCT. The pairs' areas follow the kit's matching constants (5.86 mV um for pfet_01v8, 5.46 mV um for nfet_01v8_lvt, a single device). At ss_cold and 1.62 V the PMOS pair is cut off at VM = 0.8 V, so the NMOS pair and the folding sources alone set the offset at VIN = 1.6 V there. `tests/test_copy_offset.py` works the offset's sigma at VIN = 0.2 V, tt, from each device's matching constant, area and gm in the operating point, and compares it with 30 seeds of the same bench run by ngspice. At the netlist of this change the worked sigma is 3.13 mV referred to VIN (the pairs 2.61 mV, the folding sources 1.32 mV and the mirror 1.12 mV) against 3.37 mV simulated. The hand calculation leaves out the kit's mismatch of oxide thickness and the cascodes, which move their sources rather than their currents.

`make sizes` sizes it from `design/copyamp/targets.toml` and prints the headroom of every stack at VM = 0.1 and 0.8 V (the `at` key of a stack) at ss_cold, ff_hot (1.62 and 1.98 V) and fs_hot_high. The least headroom is 47 mV (the top sources under their cascodes at ss_cold). The V-to-I converter's own targets (`design/vtoi/targets.toml`) check M1 and M2 with their cascodes against RCT at 0.8 V and IOUT at 1.0 V, and M1's gate against the copy amplifier's output swing (0.3 V to VDD - 0.45 V) at 90 and 800 nA. The tables hold single devices only, so the series cascode-bias stack is judged by the cascode bench instead.

### Sign-off figures

The figures below are from `signoff run signoff/modulator.toml` on 2026-12-22 at 21:10, which ended in SIGNOFF FAIL on one sample alone: the copy bench of mismatch sample 9 at ff_hot settled on a false solution at one input and gave no value. The copy bench's clamps were then made stronger (see Benches below), and `copy_nonlinearity_mismatch` comes from the rerun of that bench (`signoff sim signoff/modulator.toml copy --schematic --samples 30` at tt, ss_cold and ff_hot, 2026-12-22 at 21:38). Every other row is of the 21:10 run.

| Row | Limit | Worst on the schematic | Where |
|---|---|---|---|
| phase_margin, buffer loop | at least 55 deg | 59.2 deg | fs_hot_high at 1.62 V, VIN 1.55 V |
| phase_margin, copy loop | at least 55 deg | 58.2 deg without the resistor's temperature coefficients, below 55 deg with the kit's coefficients | sf_cold_high at 1.8 V, VIN 1.45 V (with the coefficients, sf_cold_high at 1.8 and 1.98 V, VIN near the top of the range) |
| gain_margin, buffer loop | at least 10 dB | 12.59 dB | ff_hot at 1.62 V, VIN 0.3 V |
| gain_margin, copy loop | at least 10 dB | 12.14 dB | sf_cold_high at 1.98 V, VIN 1.6 V |
| copy_error (own, tt) | at most 0.5% | 0.058% | tt at 1.98 V, VIN 0.2 V |
| copy_nonlinearity (own) | at most 0.5% | 0.273% | fs_hot_high at 1.62 V |
| copy_nonlinearity_mismatch (own) | at most 0.5% | 0.495% | ss_cold, sample 3 (tt 0.306%, ff_hot 0.177%) |
| copy_offset_3sigma (own) | within 12 mV | -11.18 mV | ss_cold, VIN 1.6 V |

Both margins of the copy loop are taken with 100 fF at RCT. Before the copy amplifier was resized, and without that load, the copy loop had 78.2 deg and 11.87 dB (run of 15:49). The copy loop's margins are not sampled with mismatch. In the second reading of the change (`doc/design_review.rst`), 30 samples at sf_cold_high took the phase margin of an earlier version (MC 48 um wide, NMOS pair 10 um) to 51.3 deg at 1.8 V, and the item stays open (`visal:unmet:copy_loop_margin_mismatch`).

The copy amplifier's offset referred to VIN is given below, from the 30 samples of the same run (mean and sigma of `offset_vin_mv`, and mean plus and minus three sigma). Before the change, the same bench gave a sigma of 17.1 mV at VIN = 0.2 V and 9.05 mV at 1.6 V at tt (-53.2 to 49.6 mV at 3 sigma), and 12.7 mV at 1.6 V at ss_cold (candidate `as_built` of `scripts/copy_study.py`).

| Corner | VIN | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|---|
| tt | 0.2 V | -0.41 mV | 3.37 mV | -10.53 mV | 9.71 mV |
| tt | 1.6 V | -0.47 mV | 2.38 mV | -7.62 mV | 6.69 mV |
| ss_cold | 0.2 V | -0.58 mV | 3.38 mV | -10.70 mV | 9.55 mV |
| ss_cold | 1.6 V | -1.45 mV | 3.24 mV | -11.18 mV | 8.29 mV |
| ff_hot | 0.2 V | -0.39 mV | 2.99 mV | -9.36 mV | 8.57 mV |
| ff_hot | 1.6 V | -0.46 mV | 2.51 mV | -7.97 mV | 7.06 mV |

The row holds at ss_cold and VIN = 1.6 V with 0.8 mV to spare. There the PMOS pair is cut off, and the folding sources MP3A and MP4A carry most of the offset, so that figure moves with the seeds: on the version with a 10/2 um NMOS pair, the second reading's other set of 30 gave -10.94 to 11.48 mV. The built version was run on the row's seeds only.

The copy error at both ends of the range, with IOUT held at 0.6 V, is given below at each corner's worst supply (the copy bench of the 21:10 run). Only tt is judged. At ss_cold and 1.98 V the error at 0.2 V reaches -0.462%, close to the limit that tt is held to. At fs_hot_high and 1.62 V the buffer's output is short of headroom at VIN = 1.6 V (`visal:unmet:buffer_headroom_output_pmos`), which gives the -0.316% there and the nonlinearity of 0.273%. With mismatch, the copy error at VIN = 0.2 V spreads by a sigma of 3.20% about a mean of -0.49% (-10.1 to 9.1% at 3 sigma), against 10.1% about -1.21% before the change (the copy bench's rerun named above, and the same bench on the netlists before it). Sample 3 at ss_cold holds `copy_nonlinearity_mismatch` with 0.005% to spare: the buffer's offset moves by 4.0 mV between VIN 0.2 and 0.45 V as its input pairs hand over, and falls by 5.4 mV from 1.55 to 1.6 V, where its output is short of headroom on 1.62 V (the sample's tables in the clean-clone CI run). Before the change the worst of the same 90 samples was 0.620% at tt.

| Corner | Error at VIN = 0.2 V | Error at VIN = 1.6 V | IOUT at 0.2 V | IOUT at 1.6 V | Nonlinearity |
|---|---|---|---|---|---|
| tt | 0.058% (1.98 V) | -0.027% (1.62 V) | 93.3 nA | 746 nA | 0.022% (1.62 V) |
| ss_cold | -0.462% (1.98 V) | -0.134% (1.62 V) | 109.5 nA | 878 nA | 0.118% (1.62 V) |
| ff_hot | 0.100% (1.98 V) | -0.008% (1.62 V) | 81.1 nA | 649 nA | 0.010% (1.98 V) |
| fs_hot_high | 0.185% (1.98 V) | -0.316% (1.62 V) | 109.9 nA | 878 nA | 0.273% (1.62 V) |
| sf_cold_high | -0.066% (1.62 V) | 0.008% (1.98 V) | 81.1 nA | 649 nA | 0.008% (1.98 V) |

The converter's supply current without the currents proportional to VIN/R (the string, RC and IOUT) is 1.040 uA at tt and 1.8 V, against a budget of 1.35 uA (buffer 1.0, copy amplifier 0.3 and cascode bias 0.05 uA). It lies between 0.978 and 1.098 uA over the five corners and three supplies. The resizing moved current from the folding sources to the PMOS tail, so the copy amplifier draws what it drew before. It is printed by the copy bench as `iq_ua`. The references at IBUF and IAMP come from the bench's own rail and are not counted.

### Area against the budget

The resizing adds gate area, which the plan's budget (*Visal architecture*, section Budgets) counts in two rows: the copy amplifiers' growth for their offset (about 1,100 um2 more gate each) and the copy-loop compensation (two pfet gate capacitors of 28 by 20 um). The figures below are gate areas from the sizes files, a converter each.

| Part | Before | Now | Plan's allowance |
|---|---|---|---|
| Copy amplifier | 425 um2 | 985 um2 | 425 + 1,100 um2 |
| M1, M2, M1C, M2C, the cascode-bias stack and switches | 61 um2 | 145 um2 | 61 um2 |
| MC | 400 um2 | 1,120 um2 | 560 um2 |
| Sum | 886 um2 | 2,250 um2 | 2,146 um2 |

The amplifier and the copy pair grow by 644 um2, well inside their allowance, but MC is twice the plan's, so the sum is about 104 um2 of gate over a converter, or about 250 um2 of drawn area for both at the plan's ratio of 1.22 for a gate capacitor. That is within the area row's 11% margin, but the plan's two rows are to be revised when the converter is laid out. RZ grows from 16 to 52 um of res_xhigh_po_0p69.

### Start-up study

`benches/ramp.sp` ramps VDD from zero in 10 us with PD low, the bias currents rising with it, and IOUT held at 0.8 V. It prints the peak of IOUT over its settled value and the time to settle within 1%. No row reads it. The run below is `signoff sim signoff/modulator.toml ramp --schematic` on 2026-12-22 at 21:46, on the resized copy amplifier. The run of the same day before the resizing is given beside it.

| Corner | Peak over settled, VIN 0.2 V | Settling, VIN 0.2 V | Peak over settled, VIN 1.6 V | Settling, VIN 1.6 V | Before: peak and settling at 0.2 V |
|---|---|---|---|---|---|
| tt | 1.00 | 111 us | 1.00 | 86 us | 5.09, 67 us |
| ss_cold | 1.00 | 120 us | 1.01 | 106 us | 3.44, 70 us |
| ff_hot | 1.00 | 86 us | 1.00 | 72 us | 5.21, 64 us |
| fs_hot_high | 1.00 | 92 us | 1.01 | 74 us | 6.37, 56 us |
| sf_cold_high | 1.00 | 120 us | 1.00 | 95 us | 4.94, 76 us |

G stays at VDD until the copy amplifier's bias is up, as intended. The buffer's output sits near 1.0 V for about 40 us after the ramp at tt, so VM is near 0.5 V when the copy loop starts. Before the resizing IOUT followed it, with a peak of 5.1 times its settled value at 44 us. The resized copy loop slews G more slowly, into a larger MC with a folding source of 25 nA, so it no longer follows the buffer's excursion and IOUT does not overshoot, but it settles 20 to 45 us later. The modulator's startup row will judge whether the third LOW and HIGH times still come out right (`visal:study:copy_loop_recovery`).

### Benches

Each bench feeds 50 nA into IBUF and IAMP from a rail of its own and draws 50 nA from ICASC.

| Bench | Figures | What it measures |
|---|---|---|
| `benches/loop.sp` | `pm_deg` and `gm_db`, the lower of both loops, and for each loop `pm_buf_deg`/`pm_copy_deg`, `gm_buf_db`/`gm_copy_db`, where each fell, its unity-gain frequency, the number of inputs where it stayed below unity (`uncrossed_buf`/`uncrossed_copy`), and for each input its margins and loop gain at 1 Hz | Tian's probe between BOUT and BINN, then between RCT and CFB, at VIN from 0.2 to 1.6 V by 50 mV, IOUT at 0.8 V, with 100 fF from RCT to ground for the modulator's join of RCT and CFB. `python -m visal.loopbench loop` reads the tables by the rules of the buffer's loop bench. No `pm_deg` is printed when a loop crosses unity at no input, and neither figure is printed when any input has no margin |
| `benches/copy.sp` | `error_pct`, `nonlinearity_pct`, `iq_ua`, and IOUT and the error at 0.2 and 1.6 V | VIN from 0.2 to 1.6 V by 50 mV with IOUT held at 0.6 and at 1.0 V; it writes two tables, and `python -m visal.copybench` computes the figures, with RA, RB and RC each read as V/I of its unit |
| `benches/copyoffset.sp` | `amp_offset_mv`, V(RCT) - V(VM), and `offset_vin_mv`, the same times V(BOUT)/V(VM), which is (RA + RB)/RB because the string returns to ground | one operating point at the input `vin` that the row gives (0.2 and 1.6 V), IOUT at 0.8 V, CFB joined to RCT |
| `benches/cascode.sp` | `m2c_room_mv` at VIN 0.2 V and `m2_room_mv` at VIN 1.6 V, each device's VDS less its saturation voltage, with `icasc_v` and `gate_v` | two operating points with IOUT at 1.0 V; it reads the devices by their names in the cell, so it runs with `--schematic` only |
| `benches/ramp.sp` | `peak_ratio`, `settle_us` | the start-up study above |

The inputs are stepped over the whole range because both pairs of the copy amplifier conduct near VIN = 1 V, where neither end of the range shows the copy loop's worst margin. As in the buffer's benches, diode clamps keep the resistor nodes between -0.3 V and VDD + 0.3 V. The inner nodes RAM, VM, RBM, RCM and GC, and the buffer's damping nodes (`xdut.xbuf.nc3`), are reached by their names in the cell (`xdut.vm`), so the layouts must label them. GC, between RZ and MC, carries no current at DC. Before it was clamped, the copy bench at ff_hot settled on a false solution with GC near -1e15 V at one input (VIN = 1.2 V, IOUT at 0.6 V), and printed a nonlinearity of 71%. The benches also start each operating point with gmin stepping (`.options noopiter`), because a plain Newton start can drive the resistor nodes far enough to overflow the kit's resistor expression, which ngspice reports as an error.

## Sign-off

| Configuration | Judges | Verdict in CI |
|---|---|---|
| `signoff/primitives.toml` | The device cells and every primitive, each at its smallest accepted size and over a grid of larger ones: DRC, LVS, extraction, a bench on two pairs at the modulator's five corners, the MiM ratio bench at tt, and two faults that the geometry checker must catch | `SIGNOFF PASS` |
| `signoff/rings.toml` | Guard rings around empty boxes: DRC and extraction only (`--only drc,pex`), because they hold no device | `SIGNOFF PARTIAL` |
| `signoff/modulator.toml` | The modulator's specification (`signoff/modulator.limits.toml`, a copy of the locked file), with the buffer's and the V-to-I converter's rows judged on their schematics and the project's own rows `buffer_phase_margin`, `buffer_gain_margin`, `gain_margin`, `buffer_settling`, `copy_error`, `copy_nonlinearity`, `copy_nonlinearity_mismatch`, `copy_offset_3sigma` and `startup` | `SIGNOFF OPEN` |

Sign-off simulates with the kit's combined ngspice library (`libs.tech/combined/sky130.lib.spice` under the sky130A kit), and so do the project's tests and `make lut`. The kit's other ngspice library (`libs.tech/ngspice/sky130.lib.spice`) does not give the same resistor. A res_xhigh_po_0p69 unit of two 170 um segments in series is 1.073 MOhm at tt in the combined library and 0.986 MOhm in the other, 8.7% apart (an operating point of each at 0.5 V, ngspice 45). Take every resistor figure in this guide as the combined library's. The formula row will read R from the netlist that sign-off simulates, never from a nominal sheet resistance.

The pair benches (`benches/pair_nfet.sp`, `benches/pair_pfet.sp`) bias both halves alike and report the difference of their drain currents on the extracted netlist with wire resistance. This systematic mismatch is held to the limit that `signoff/primitives.toml` sets. It comes from the straps alone, because the bench runs without device mismatch.

`signoff/primitives.toml` also plants two faults, each a patch under `tests/faults/` applied to a copy of the project. `pair_dummy_deleted` cuts the left dummy's gate out of every interdigitated pair's layout, and `guard_ring_segment_deleted` leaves the tap and li off the right side of every ring that `tap_ring` draws. After `make cells` in the copy, `make check-geometry` must fail and print `missing dummy` or `open ring`. In the sign-off run of 2026-12-21 (`signoff run signoff/primitives.toml`, SIGNOFF PASS) both were caught, in 14 s together.

`signoff/modulator.toml` holds nine rows of the project's own. `buffer_phase_margin` (at least 55 deg) and `buffer_gain_margin` (at least 10 dB) judge the buffer's own loop with its plain resistor load, and `buffer_settling` (at most 1 mV) judges a sustained oscillation. `gain_margin` (at least 10 dB) takes the lower of the V-to-I converter's two loops, beside the specification's phase_margin row. Both gain-margin rows run at the five corners and three supplies. `copy_error` (at most 0.5%, at tt) and `copy_nonlinearity` (at most 0.5%, at every corner) judge the V-to-I converter's current copy at the three supplies, and `copy_nonlinearity_mismatch` holds every one of 30 mismatch samples at tt, ss_cold and ff_hot to the same 0.5%. `copy_offset_3sigma` (within 12 mV at 3 sigma, 30 samples at tt, ss_cold and ff_hot) judges the copy amplifier's offset referred to VIN. `startup` (1%) ramps VDD from zero, then asserts and releases PD, because a beta multiplier can rest at zero current. Its bench is not written yet, so that row is open.

`signoff/pending` holds every row, cell, primitive, view, study and fault of the plan that is not met or not built yet, each with its reason. Rows keyed `modulator:...` are read by sign-off, and rows keyed `visal:...` are the project's own. `doc/design_review.rst` answers each finding of the design review and names what covers it. Two findings of its second part were shown on single devices by `make review-cases` (decks in `benches/review`, figures read by `scripts/review_cases.py`).

## Repository layout

| Folder | Contents |
|---|---|
| `visal/` | The library: kit layers and rules (`tech.py`), Magic device generation (`magic.py`), cells and pins (`cell.py`), straps and vias (`route.py`), cells by name (`catalog.py`), sign-off configurations read for their cells (`config.py`), gm/ID sizing (`sizing.py`), schematic netlisting (`schematic.py`), the buffer's quiescent table (`quiescent.py`), the copy bench's reader (`copybench.py`) and the MiM ratio bench's reader (`mimbench.py`) |
| `visal/gmid/` | The gm/ID sweeps (`sweep.py`) and their lookups (`table.py`) |
| `design/buffer/`, `design/copyamp/`, `design/vtoi/` | Each block's xschem schematic and symbol, its sizing targets and its generated `sizes.toml` |
| `visal/tcl/` | The Magic script that drives the kit's device generators |
| `visal/check/` | The geometry checker (`geometry.py`) and its netlist reader (`netlist.py`) |
| `visal/primitives/` | Device cells and the primitives: pairs (`pair.py`, `centroid.py`, on the rows of `matched.py`), mirror, MiM array, resistor string, PNP array, guard rings (`ring.py`, `guard.py`) and device row |
| `benches/` | ngspice decks for sign-off (the pairs, the MiM arrays, the buffer and the V-to-I converter), and `benches/review` for the review cases |
| `scripts/` | The runner of the review-case decks, and the copy amplifier study (`copy_study.py`, its candidates in `copy_candidates.toml` and its copy-loop deck `copy_loop_study.sp`) |
| `signoff/` | Sign-off configurations, the locked limits copy and `pending` |
| `tests/` | pytest suites, with `tests/cases/` for inputs written here and `tests/faults/` for the fault patches |
| `doc/` | The design review table |
