# usher-mux

usher is a small standard-cell library for IHP SG13G2 that asks which leakage topology gives the smallest eFPGA routing switch (a 4-input multiplexer, its two configuration latches and its driver) at equal or lower standby leakage. The cells sit in our own 5.04 um template and are drawn from source by one Rust program, `usher`, which holds the template's rules module and the geometry core and writes GDS and LEF.

## Building

The library needs Rust 1.95 (cargo), GNU make, the IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`), a Python with the `klayout` module in `$PYTHON_EXE`, and the sign-off command `signoff`, which the project needs for extraction and sign-off. On a fresh machine:

```
make          # the library: build/gds/CELL.gds, build/lef/CELL.lef and the site's LEF
make check    # builds, runs cargo test, extracts every cell and runs signoff
```

`make check` prints the core-minutes of each step. CI runs `bash .ci/run`, which installs what the project uses and calls `make check`.

## Sign-off

`signoff run signoff/usher.toml` judges the library: DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs, the specification rows and the planted faults. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every check that failed is listed in `signoff/pending`, each with its reason, and nothing is signed off while that list holds a row.

## Layout

| path | contents |
|---|---|
| tech/rules.toml | the template's numbers and the kit rule behind every spacing, width and enclosure |
| src/ | rules module, geometry core, GDS and LEF writers, the row-cell compiler (compile/), cells |
| cells/CELL/ | hand-written CDL schematic and Verilog model |
| lef/ | committed LEF, compared with the rebuilt one by signoff |
| signoff/ | usher.toml, the locked usher.limits.toml and the pending list |
| tools/ | bbox_area.py (KLayout) and the step timer |
| tests/ | cargo tests, test inputs (cases/), planted faults (faults/) |
| doc/ | design review table |

`usher rules` checks the template against the kit's rule values and prints every derived value, among them the tap distance that the tile flow passes to `tapcell`.

## Cells

| cell | function | devices | size (um) |
|---|---|---|---|
| inv_x1 | Y = !A | 2 | 1.44 x 5.04 |
| tap | substrate tie to VSS, NWell tie to VDD | 0 | 0.96 x 5.04 |
| mux4_base_x2 | X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0) | 32 | 12.00 x 5.04 |
| cfglat_base | Q follows D while EN is high, holds while EN is low | 14 | 5.28 x 5.04 |

Logic cells carry no ties. Their PMOS bodies are VDD and their NMOS bodies VSS, and the tap cell ties the wells.

mux4_base_x2 is the reference multiplexer that every leakage topology starts from: two select inverters, three inverting 2:1 multiplexers in AOI22 form and a two-stage output buffer whose last stage has two fingers. cfglat_base is a static latch built from clocked inverters. Its storage node DB is written through an input clocked inverter enabled by EN and held by a feedback clocked inverter enabled by EN_B, and Q is buffered from DB so that the load never disturbs the loop. Every finger in both cells is at least 0.60 um wide, twice the smallest split half, so that the stacked topologies can halve them.

## How row cells are drawn

inv_x1 and tap are drawn device by device. The multiplexer and the latch, and the topologies that will follow them, are described as transistor stages (src/cells/mux4.rs, src/cells/cfglat.rs) and drawn by the row-cell compiler in src/compile/:

- Each stage's pull-down and pull-up networks are walked as chains on shared diffusion. A node between two series devices that nothing else touches gets no contact. The NMOS and PMOS chains are aligned so that a gate signal shared by both rows is one poly column. A column may be cut in two only for the NMOS and PMOS gate pairs that a cell allows (EN and EN_B in cfglat_base).
- Stages follow each other along the row in the order given, and neighbours share a supply slot where both rows allow. Diffusion slots sit on a pitch of one contacted gate (0.51 um), and the NMOS row lies along the VSS rail and the PMOS row along the VDD rail.
- The space between the rows is a channel whose tracks are the template's Metal1 tracks. Every net gets one horizontal Metal1 trunk on one track. Gates reach it by a poly contact, and diffusion contacts reach it by a Metal1 strap where no other trunk is in the way and by Metal2 otherwise. Every signal pin is its net's trunk, so it lies on the track grid.
- Slot heights follow the gate beside them on each side, so that wider diffusion never runs along a narrower gate's poly.
