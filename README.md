# usher-mux

usher is a small standard-cell library for IHP SG13G2 that asks which leakage topology gives the smallest eFPGA routing switch (a 4-input multiplexer, its two configuration latches and its driver) at equal or lower standby leakage. The cells sit in our own 5.04 um template and are drawn from source by one Rust program, `usher`, which holds the template's rules module and the geometry core and writes GDS and LEF.

## Building

The library needs Rust 1.95 (cargo), GNU make, the IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`), OpenROAD (`openroad`), `tclsh`, a Python with the `klayout` module in `$PYTHON_EXE`, and the sign-off command `signoff`, which the project needs for extraction and sign-off. On a fresh machine:

```
make          # the library (build/gds/CELL.gds, build/lef/CELL.lef, the site's LEF) and the routed tile (build/tile/)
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
| tile/ | tile netlists, the OpenROAD flow (flow.tcl, rules.tcl) and the GDS stream (stream.py) |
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
| fill | rails and the NWell and pSD band, LEF CLASS CORE SPACER | 0 | 0.48 x 5.04 |
| mux4_base_x2 | X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0) | 32 | 12.00 x 5.04 |
| cfglat_base | Q follows D while EN is high, holds while EN is low | 14 | 5.28 x 5.04 |
| mux4_sleepystack_x2 | as mux4_base_x2, in both sleep states | 96 | 34.56 x 5.04 |

Logic cells carry no ties. Their PMOS bodies are VDD and their NMOS bodies VSS, and the tap cell ties the wells. The fill cell carries the same NWell and pSD band as every other cell, so a gap that the placer fills never leaves the wells of its neighbours apart.

mux4_base_x2 is the reference multiplexer that every leakage topology starts from: two select inverters, three inverting 2:1 multiplexers in AOI22 form and a two-stage output buffer whose last stage has two fingers. cfglat_base is a static latch built from clocked inverters. Its storage node DB is written through an input clocked inverter enabled by EN and held by a feedback clocked inverter enabled by EN_B, and Q is buffered from DB so that the load never disturbs the loop. Every finger in both cells is at least 0.60 um wide, twice the smallest split half, so that the stacked topologies can halve them.

mux4_sleepystack_x2 is the same reference multiplexer in the sleepy-stack topology. Every device is split into two halves in series, and a sleep device of the same half width lies across the half nearer the network's supply. NMOS sleep devices are driven by SLEEP_B and PMOS sleep devices by SLEEP. While awake (SLEEP low, SLEEP_B high) every sleep device conducts and the cell is a multiplexer of half-width stacks. While asleep the stacks keep their logic values, so X still follows the selected input, only more weakly driven.

| port | direction | notes |
|---|---|---|
| A0 to A3, S0, S1 | input | as mux4_base_x2 |
| SLEEP | input | high in sleep, Metal2 bar at the height of Metal1 track 6 (2.52 um) |
| SLEEP_B | input | the complement of SLEEP, Metal2 bar at the height of Metal1 track 7 (2.94 um) |
| X | output | |

Each sleep pin is a Metal2 bar one site plus a via end at each side long, well inside both cell edges, so a router can reach it from any Metal2 track that crosses it. The signoff configuration declares `legal = "SLEEP ^ SLEEP_B"` for this cell, so that only complementary sleep inputs are simulated.

## How row cells are drawn

inv_x1 and tap are drawn device by device. The multiplexer and the latch, and the topologies that will follow them, are described as transistor stages (src/cells/mux4.rs, src/cells/cfglat.rs) and drawn by the row-cell compiler in src/compile/:

- Each stage's pull-down and pull-up networks are walked as chains on shared diffusion. A node between two series devices that nothing else touches gets no contact. The NMOS and PMOS chains are aligned so that a gate signal shared by both rows is one poly column. A column may be cut in two only for the NMOS and PMOS gate pairs that a cell allows (EN and EN_B in cfglat_base).
- Stages follow each other along the row in the order given, and neighbours share a supply slot where both rows allow. Diffusion slots sit on a pitch of one contacted gate (0.51 um), and the NMOS row lies along the VSS rail and the PMOS row along the VDD rail.
- The space between the rows is a channel whose tracks are the template's Metal1 tracks. Every net gets one horizontal Metal1 trunk on one track. Gates reach it by a poly contact, and diffusion contacts reach it by a Metal1 strap where no other trunk is in the way and by Metal2 otherwise. Every signal pin is its net's trunk, so it lies on the track grid.
- Slot heights follow the gate beside them on each side, so that wider diffusion never runs along a narrower gate's poly.
- Each port's trunk must leave a place where the block router can land a Via1 on a template Metal2 track clear of the cell's own Metal2, and no two nets' Metal2 may come closer than Mn.b. The channel search places the net with the fewest places left first, and when a net cannot be placed it goes straight back to the latest net that took one of its places.

The topology is a parameter of the cell family (circuit::Topology). A topology that splits its devices, such as the sleepy stack, is drawn in three steps:

- The reference stages are placed as for the base cell, and every reference column is then opened out into three columns: the outer half, the inner half and the sleep device. The middle node of a split device meets three devices, so its diffusion always comes in two pieces, two slots apart. The NMOS and PMOS sleep devices share one poly column, and a row with no device in a reference column stays open beside the other's three.
- The two pieces of each middle node are joined by a Metal2 bar through the vias of their straps, beside the contacts, so they never take a channel track. A contact that such a bar passes over must reach the channel in Metal1. A middle node in more than two pieces (the two-finger output stage) is routed in the channel.
- The sleep gates of each row are joined by a poly lane under the rail, half Gat.b inside the cell edge so that mirrored rows keep Gat.b between their lanes. Every other gate keeps its endcap Gat.b clear of the lane, so the rows of a sleep cell draw back from the rails (the NMOS row starts at 0.58 um, the PMOS row ends at 4.46 um). Only one sleep column of each row comes into the channel, where the fewest other nets pass, to a short trunk on the sleep pin's own track under its Metal2 bar.

We took this route because the channel could not carry the sleepy stack otherwise. A count of overlapping net spans on the opened-out rows (a scratch script, not kept) gave 10 nets at the densest point with the middle nodes and both sleep nets in the channel, against 7 tracks, and 6 with them out.


## Routing tile

tile/tile_central.v is a structural tile of eight routing switches built from the central cells. Each switch is two cfglat_base, on the shared configuration data pair `config_data[1:0]` and enabled by the switch's own `word_line`, and one multiplexer whose select inputs are the two latch outputs. Switches 0 to 3 use mux4_base_x2 and switches 4 to 7 mux4_sleepystack_x2. Input Aj of switch i is `routing_in[(4 i + 5 j) mod 16]`, so the base and sleepy-stack switches of the same i mod 4 see the same four inputs, and every routing input feeds two switches. SLEEP comes from the port `sleep` and SLEEP_B from one inv_x1.

`make tile` runs tile/flow.tcl in OpenROAD with no synthesis and then streams the result with tile/stream.py:

- The flow reads the kit's technology LEF and our LEF from build/lef, floorplans on usher_site at 40 % utilisation, makes tracks on the template's grid and places the pins on Metal2 and Metal3.
- `tapcell` puts our tap at the distance that `usher rules` derives, a power grid joins the Metal1 rails to Metal4 and Metal5 straps (VDD and VSS pins on Metal5), and every gap left by placement is filled with our fill.
- Global and detailed routing use Metal2 to Metal5. The flow fails if the router's violation report names any violation, and it writes build/tile/tile_central.odb and .def.
- tile/stream.py reads the DEF with our cell GDS through a technology file that it writes into a temporary folder, and writes build/tile/tile_central.gds. A cell without a GDS stops it.

Every template value that the flow uses (site, track pitch, Metal2 offset, rail width, tap distance) comes from `usher rules` through tile/rules.tcl, and a cargo test checks that a wider tap in a copy of the rules file changes the distance that the flow takes. Sign-off judges the tile's DRC and LVS (check routed).

| figure | value |
|---|---|
| core | 58.56 x 55.44 um (3,246.6 um2) |
| instances | 25 logic cells, 19 taps, 737 fills |
| utilisation | 45 % (1,464 um2 of cells and taps) |
| signal wire length | 2,134 um |
| vias | 278 |
| router violations | 0 |
| antenna violations (check_antennas) | 0 |

These are the figures that `make tile` printed in the .ci/run of the commit that added this section (taps and fills from the flow log of the same run).

Each LEF obstruction layer carries DESIGNRULEWIDTH, the narrower side of the bounding box of its widest group of touching shapes. Without it OpenROAD's pin access treats all of a cell's Metal1 obstructions as one polygon and took about two minutes on this tile, against about 10 s with it.
