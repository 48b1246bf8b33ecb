# Visal

Visal is a Python library of SKY130 layout primitives built on klayout.db. It asks Magic's sky130 device generators for each transistor, capacitor, resistor and bipolar device, reads the result into klayout.db, and places and wires the devices as primitives. Each cell is written three ways: a GDS layout, a SPICE subcircuit written from the cell's description, and a pin list in JSON.

The library is proved on a dual-input sensor-to-pulse modulator at 1.8 V. Two class-AB buffers force the sensor voltages across res_xhigh_po resistors, and the copied currents charge and discharge a MiM timing capacitor between two threshold pins, so that one voltage sets the pulse's LOW time and the other its HIGH time. The modulator's blocks are not drawn yet, and `signoff/pending` lists what is still open.

## Set-up

On a fresh machine with the tools below, two commands do everything:

| Command | What it does |
|---|---|
| `make` | Installs the Python packages into `.venv`, draws every layout and netlist from source, signs off each configuration and prints the pending list |
| `make test` | Does the same, then runs the tests (pytest). CI runs this through `.ci/run` |

`make review-cases` runs the single-device decks of the design review's cases (below) and prints their figures. It is a study outside sign-off and CI.

Nothing under `build/` is committed. `make clean` removes it.

## Tools

| Tool | Used for |
|---|---|
| Magic | The kit's device generators, and extraction inside sign-off |
| Netgen | LVS inside sign-off |
| KLayout and its Python module `klayout` | Reading, placing and wiring layouts; the kit's DRC deck |
| ngspice | Benches |
| xschem | Block schematics (none drawn yet) |
| OpenVAF | The modulator's Verilog-A model (not written yet) |
| sky130A kit under `PDK_ROOT` | Device generators, models and rules |
| `signoff` | The project's sign-off |

`signoff` is the sign-off tool that the project needs. Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and it is not a sign-off.

The Python packages (klayout, and pytest for the tests) come from PyPI into the venv. Every package the project needs is served there, so no substitute is used.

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

Each device and primitive is drawn down to the smallest sizes below. Every one of these smallest cells is in the grid of `signoff/primitives.toml`, so each landing proves them clean in DRC, LVS and extraction. A request one step past a limit stops with an error that names the parameter, and nothing is cached for it.

| Cell | Smallest accepted (um) | Set by |
|---|---|---|
| nfet_01v8, nfet_01v8_lvt, pfet_01v8, one finger | `w` 0.42, `l` 0.15 | the generator's check, from diff/tap.2 (transistor width) and poly.1a (poly width) |
| pfet_01v8_lvt, one finger | `w` 0.42, `l` 0.35 | the generator's check, from diff/tap.2 and poly.1b (LVT PMOS gate length) |
| MOS with `nf` of 2 or more | `w` 0.72, `l` 0.26 (0.35 for pfet_01v8_lvt) | the library: two met2 straps with their via1 pads must fit over the diffusion, and the fingers are joined along one side, which needs a gate contact on that side of every finger. The generator draws them so from `l` = 0.26 |
| cap_mim_m3_1 | `w` and `l` 2, at most 30 | the generator's check |
| res_xhigh_po_0p69 | `l` 0.51 | the library: Magic's DRC deck takes the 0.08 um contact surround (licon.8a) off each end of the body, and what is left must be at least 0.35 um (P+ poly.1a) |
| pnp_05v5 | W0p68L0p68 or W3p40L3p40 | the kit's two fixed cells |
| Interdigitated pair | `w` 1.12, `l` 0.26 (0.35 for pfet_01v8_lvt), 2 fingers | the library: three met2 straps must fit over the diffusion, and both gate straps need a contact on each side of every finger |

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

## Cell names

A cell's name gives its parameters, so `python -m visal CONFIG` can draw every cell that a sign-off configuration lists. Decimal points are written as `p`.

| Form | Example |
|---|---|
| `dev_DEVICE_wW_lL_nfN` | `dev_nfet_01v8_lvt_w2_l1_nf2` |
| `dev_cap_mim_m3_1_wW_lL` | `dev_cap_mim_m3_1_w10_l10` |
| `dev_res_xhigh_po_0p69_lL` | `dev_res_xhigh_po_0p69_l10` |
| `dev_pnp_05v5_SIZE` | `dev_pnp_05v5_W3p40L3p40` |
| `pair_DEVICE_wW_lL_fN` | `pair_pfet_01v8_lvt_w5_l1_f4` |

## Sign-off

| Configuration | Judges | Verdict in CI |
|---|---|---|
| `signoff/primitives.toml` | The device cells and the pairs, each at its smallest accepted size and at larger ones: DRC, LVS, extraction, and a bench on two pairs at the modulator's five corners | `SIGNOFF PASS` |
| `signoff/modulator.toml` | The modulator's specification (`signoff/modulator.limits.toml`, a copy of the locked file) | `SIGNOFF OPEN` |

The pair benches (`benches/pair_nfet.sp`, `benches/pair_pfet.sp`) bias both halves alike and report the difference of their drain currents on the extracted netlist with wire resistance. This systematic mismatch is held to the limit that `signoff/primitives.toml` sets. It comes from the straps alone, because the bench runs without device mismatch.

`signoff/modulator.toml` also holds the project's own row `startup` (1%). Its bench ramps VDD from zero, then asserts and releases PD, because a beta multiplier can rest at zero current. The bench is not written yet, so the row is open.

`signoff/pending` holds every row, cell, primitive, view, study and fault of the plan that is not met or not built yet, each with its reason. Rows keyed `modulator:...` are read by sign-off, and rows keyed `visal:...` are the project's own. `doc/design_review.rst` answers each finding of the design review and names what covers it. Two findings of its second part were shown on single devices by `make review-cases` (decks in `benches/review`, figures read by `scripts/review_cases.py`).

## Repository layout

| Folder | Contents |
|---|---|
| `visal/` | The library: kit layers and rules (`tech.py`), Magic device generation (`magic.py`), cells and pins (`cell.py`), straps and vias (`route.py`), cells by name (`catalog.py`) |
| `visal/tcl/` | The Magic script that drives the kit's device generators |
| `visal/primitives/` | Device cells, tap rings and the interdigitated pair |
| `benches/` | ngspice decks for sign-off, and `benches/review` for the review cases |
| `scripts/` | The runner of the review-case decks |
| `signoff/` | Sign-off configurations, the locked limits copy and `pending` |
| `tests/` | pytest suites, with `tests/cases/` for inputs written here |
| `doc/` | The design review table |
