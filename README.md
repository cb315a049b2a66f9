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
| src/ | rules module, geometry core, GDS and LEF writers, cells |
| cells/CELL/ | hand-written CDL schematic and Verilog model |
| lef/ | committed LEF, compared with the rebuilt one by signoff |
| signoff/ | usher.toml, the locked usher.limits.toml and the pending list |
| tools/ | bbox_area.py (KLayout) and the step timer |
| tests/ | cargo tests, test inputs (cases/), planted faults (faults/) |
| doc/ | design review table |

`usher rules` checks the template against the kit's rule values and prints every derived value, among them the tap distance that the tile flow passes to `tapcell`.

## Cells

| cell | function | size (um) |
|---|---|---|
| inv_x1 | Y = !A | 1.44 x 5.04 |
| tap | substrate tie to VSS, NWell tie to VDD | 0.96 x 5.04 |

Logic cells carry no ties. Their PMOS bodies are VDD and their NMOS bodies VSS, and the tap cell ties the wells.
