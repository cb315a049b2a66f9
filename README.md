# usher-mux

usher is a small standard-cell library for IHP SG13G2 that asks which leakage topology gives the smallest eFPGA routing switch (a 4-input multiplexer, its two configuration latches and its driver) at equal or lower standby leakage. The cells sit in our own 5.04 um template and are drawn from source by one Rust program, `usher`, which holds the template's rules module and the geometry core and writes GDS and LEF.

## Building

The library needs Rust 1.95 (cargo), GNU make (4.3 or later), the IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`), ngspice, OpenROAD (`openroad`), `tclsh`, Icarus Verilog (`iverilog`, `vvp`, for the tests of the Verilog models), a Python with the `klayout` module in `$PYTHON_EXE`, and the sign-off command `signoff`, which the project needs for extraction and sign-off. On a fresh machine:

```
make          # the library (GDS, LEF, extracted netlists, Liberty, Verilog views), the routed tile (build/tile/) and the study benches (build/benches/)
make check    # builds, extracts and characterises every cell, runs cargo test, runs signoff and then the study's hand checks
```

`make check` prints the core-minutes of each step. CI runs `bash .ci/run`, which installs what the project uses and calls `make check`.

CI may run on a machine with two cores. A clean-clone `.ci/run` of commit 2a0fdbb under `taskset -c 0,1` with an empty HOME passed in 40.9 minutes (2454 s), its sign-off ending `SIGNOFF PASS`. The same run took 63.7 minutes (3820 s) at commit 17855f8 and 87.6 minutes (5255 s) at commit e3ef0c0, on slower machines:

| step | core-minutes, commit 2a0fdbb | core-minutes, commit 17855f8 | core-minutes, commit e3ef0c0 |
|---|---|---|---|
| build | 2.34 | 3.56 | 4.98 |
| tile | 0.24 | 0.33 | 0.57 |
| extract | 0.21 | 0.28 | 0.39 |
| characterise | 49.74 | 77.47 | 108.47 |
| benches | 0.01 | 0.01 | 0.01 |
| test | 0.81 | 1.04 | 1.44 |
| signoff | 25.32 | 41.15 | 56.48 |
| handcheck | 1.44 | 1.23 | 0.05 |
| whole check | 80.1 | 125.1 | 172.4 |

Between 17855f8 and 2a0fdbb the latches' hold trials began to start from a written latch, and `usher handcheck` began to simulate a fourth constraint entry. The four take most of its 1.44 core-minutes. Inside signoff the study benches took 6.4 core-minutes, and 7.0 with the sleep_swap fault's re-run. The run of 2a0fdbb is within the budget of 117 core-minutes and 60 minutes on two cores, but the budget must hold on the slowest machine seen, where characterisation is still the part over, as signoff/pending says.

The release profile compiles the dependencies at opt-level 1, where rustc shares generic instances between crates, so the one integration-test binary (tests/suite) takes liberty-db's parser and writer from the library instead of compiling them again. Our own crate is compiled at opt-level 0, because every planted fault compiles it again in a copy of the tree and ngspice does the characteriser's work. On this machine a rebuild of the crate alone took 32 core-seconds at opt-level 0 against 231 at opt-level 1, `usher gds` then takes 1.2 s against 0.2 s and `cargo test` runs in 40 core-seconds, and the GDS, LEF, printed rules and study benches are byte-identical (commit 6275bd4's tree, `cargo build --release -j 8`). From an empty target folder with `-j 2` on a machine shared with other builds, `cargo test --release` took 0.9 core-minutes to compile against 4.0 at commit a68be9f.

## Sign-off

`signoff run signoff/usher.toml` judges the library: DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs, the specification rows and the planted faults. Only a run whose last line is `SIGNOFF PASS` is signed off; `make check` prints the hand checks of `usher handcheck` after that line. A last line of `SIGNOFF OPEN` means that every check that failed is listed in `signoff/pending`, each with its reason, and nothing is signed off while that list holds a row.

Each planted fault is a patch in tests/faults/ that says in its first lines that it is a deliberate test bug. Signoff applies it to a copy of the tree, rebuilds what it touches and runs the check that must fail:

| fault | must fail |
|---|---|
| contact_enclosure | `drc:mux4_base_x2` |
| select_swap | `logic:mux4_base_x2/*` |
| sleep_device_deleted | `lvs:mux4_sleepystack_x2` |
| fill_rails_only | `routed` |
| sleep_swap | `spec:mux4_sleepystack_x2_sleep_ratio` |

Where a check's items are by cell, the entry names the cell, so that the faulted copy re-runs that cell's items alone where the check can narrow them. In the sign-off run of the committed Liberty, logic re-ran select_swap's five items of mux4_base_x2 alone, while drc and lvs still judged every cell (9 and 18 items), and all five faults were caught. Each fault's build compiles our crate again in its copy.

## Layout

| path | contents |
|---|---|
| tech/rules.toml | the template's numbers and the kit rule behind every spacing, width and enclosure |
| src/ | rules module, geometry core, GDS and LEF writers, the row-cell compiler (compile/), cells |
| src/characterise/ | the characteriser: decks, runs, measurements, tables, Liberty and Verilog views |
| cells/CELL/ | hand-written CDL schematic and Verilog model |
| lef/ | committed LEF, compared with the rebuilt one by signoff |
| lib/ | committed Liberty of both corners, compared with the rebuilt one by signoff |
| verilog/ | committed Verilog views with their specify delays, compared with the rebuilt ones by signoff |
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
| mux4_stack_x2 | as mux4_base_x2 | 64 | 20.64 x 5.04 |
| mux4_sleep_x2 | as mux4_base_x2 awake; X floats asleep | 46 | 18.24 x 5.04 |
| mux4_zigzag_x2 | as mux4_base_x2 awake; asleep X = 0 only with every data and select input low | 39 | 16.32 x 5.04 |
| mux4_sleepystack_x2 | as mux4_base_x2, in both sleep states | 96 | 34.56 x 5.04 |
| cfglat_sleepystack | as cfglat_base; holds Q asleep with EN low | 42 | 16.32 x 5.04 |
| buf_x4 | X = A, routing driver | 4 (10 fingers) | 3.36 x 5.04 |
| buf_x8 | X = A, routing driver | 4 (20 fingers) | 5.76 x 5.04 |
| tie | HI = 1, LO = 0 | 2 | 1.44 x 5.04 |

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

The other three topologies of the reference multiplexer are drawn from the same stages:

- mux4_stack_x2 (forced stack) splits every device into two halves in series and has no sleep port. It keeps its function at all times and trades area and speed for the stack's lower leakage.
- mux4_sleep_x2 puts a header PMOS (gate SLEEP) between VDD and every stage's pull-up network and a footer NMOS (gate SLEEP_B) between every pull-down network and VSS, each as wide as the widest device of its network and in as many fingers. Asleep every stage floats, so X is a three-state output: its Liberty names the sleep pair as X's three-state enable, and its Verilog model gives X as high impedance while SLEEP is high. The gates behind a floating X conduct, which the study counts in load_sleep_nw.
- mux4_zigzag_x2 takes its sleep vector as every input low (configuration 00 and idle routing inputs). Each stage gets one sleep device, sized as in mux4_sleep_x2, on the network that is off at that vector: a footer on S0_B, S1_B, N01, N23 and X_B, whose outputs are high there, and a header on M and X, whose outputs are low. Asleep it drives X = 0 at its sleep vector and nothing else is defined. Its `legal` holds every data and select input low while SLEEP is high (`(SLEEP ^ SLEEP_B) & (!SLEEP | !(A0 | A1 | A2 | A3 | S0 | S1))`), so it has no asleep arcs, and its Verilog model gives X unknown while SLEEP is high and any data or select input is not low.

The sleep pins of mux4_sleep_x2 and mux4_zigzag_x2 are the same Metal2 bars as those of mux4_sleepystack_x2.

cfglat_sleepystack is cfglat_base in the sleepy-stack topology, drawn by the same compiler from the same stages: each of its 14 devices becomes two halves in series with a sleep device across the half nearer the supply, 42 devices in all, and its sleep pins are the same Metal2 bars. Its ports are D, EN, SLEEP, SLEEP_B and Q. A configuration latch is written awake and sleeps with EN low, so its `legal` is `(SLEEP ^ SLEEP_B) & (!SLEEP | !EN)`. Asleep the split halves still conduct, so with EN high the latch is still transparent, only slower. EN must therefore fall before SLEEP rises and stay low until SLEEP falls. Its Verilog model gives Q unknown whenever EN is high while SLEEP is high or SLEEP_B is low, whichever came first, and keeps the stored value unknown until EN writes it again awake.

buf_x4 and buf_x8 drive the tile's outputs and long routing wires. Each is two inverters in series, drawn by the row-cell compiler (src/cells/driver.rs). The output inverter is four or eight inv_x1 (0.74 and 1.12 um) in parallel fingers, and the input inverter is a quarter of it, one finger for buf_x4 and two for buf_x8, for a stage effort of about four. A cargo test holds both drivers' fingers against their schematics and their Liberty input capacitance at most 1.5 C_inv (buf_x4) and 2.5 C_inv (buf_x8) at both corners.

tie is drawn by hand (src/cells/tie.rs). HI comes from a PMOS whose gate is LO and LO from an NMOS whose gate is HI, so no gate meets a rail directly. The two devices share their contact columns, VSS below and HI above on the left and LO below and VDD above on the right, and each gate turns in the gap between the rows to a poly contact in line with the other device's output column. Its Liberty gives HI and LO as constant outputs (`function : "1"` and `"0"`) with no arc.

A neighbour's Metal1 may lie half M1.b (0.09 um) inside its own side. The tie's output pads are 0.415 um wide and run 1.86 and 1.52 um along its sides, so M1.e applies to them, and each keeps M1.e less that half (0.13 um) from its side. A mirrored tie beside it then finds them 0.26 um away, and any other wire at least 0.22 um. The rules module gives this margin (`metal1_side_margin`), and a cargo test holds every Metal1 rectangle of every cell to it. That test reads rectangles one by one, so a wide shape made of narrower overlapping rectangles would pass it. The kit's M1.e in the KLayout deck that signoff runs is a shielded separation between Metal1 and its own wide part. On two pairs of rectangles 0.18 um apart over 1.5 um, it reported a 0.16 um wire beside a 0.455 um one, but not two 0.455 um ones.

## Timing and power views

`make lib` runs `usher characterise`, which simulates the netlist that `signoff extract` writes (build/extracted/CELL.spice, with Magic's resistances and capacitances) in ngspice with the kit's device models. It reads the corners (name, process, supply and temperature) from the locked limits that signoff/usher.toml includes, and each cell's `legal` from signoff/usher.toml. It writes build/lib/usher_typ_1p20V_25C.lib and build/lib/usher_slow_1p08V_125C.lib with every cell of the library, and build/verilog/CELL.v. Tap and fill carry their area and supply pins only and take no run. The tie carries its area, supply pins and constant outputs (HI and LO, no arc) and takes one run, the operating point of its leakage, which fails when either output is more than a tenth of the supply off its rail. A failed ngspice run, a measure that finds no crossing, an output that has not settled at the end of its window, or a line of output that does not parse stops the command with a message that names the cell, corner, run and point, and it leaves no Liberty file or Verilog view of those cells behind.

The characteriser first writes a canonical copy of each extracted netlist to build/characterise/netlists/ and simulates that. Two runs of `signoff extract` on the same GDS give the same devices, resistors and nodes, but list them in another order and split the capacitance between two nodes into a different number of parallel parts. ngspice then takes other time steps, delays move by up to about 0.1 %, and where two side states tie in delay an energy entry can follow the other state and move by 2.4 %, past the 1 % that check rebuilt allows. The copy lists the devices in text order and the resistors sorted by their nodes, and merges the capacitors between each pair of nodes into one, summed in exact decimals and rounded to four significant digits. The three different extractions of this tree seen so far give byte-identical copies.

### Tables

Delays are taken at 50 % of the supply and slews from 20 % to 80 %. Every input edge is a straight ramp whose 20-80 % time is the table's slew.

| table | input slew (ns) | load (pF) |
|---|---|---|
| delay, slew and energy, awake | 0.0186, 0.08, 0.3, 1, 2.5074 | 0.001, 0.01, 0.04, 0.12, 0.3 |
| delay, slew and energy, mux4_sleepystack_x2 asleep | 0.0186, 0.3, 2.5074 | 0.001, 0.04, 0.3 |
| setup and hold | D: 0.0186, 0.3, 2.5074 | EN: 0.0186, 0.3, 2.5074 |

The ranges are the kit's own, so timing never extrapolates where the kit's tables would not. The 10 fF load is about three inv_x1 inputs (C_inv is 3.20 fF at typ and 3.08 fF at slow).

Every output has one timing group for each input that moves it. In mux4_sleepystack_x2 each input has two, one with `when : "!SLEEP & SLEEP_B"` and one with `when : "SLEEP & !SLEEP_B"`, so that no illegal sleep-pin pair enters a table. The SLEEP pins themselves have no arc. cfglat_sleepystack has its awake arcs alone (D to Q, EN to Q, setup and hold), each with `when : "!SLEEP & SLEEP_B"`, because nothing moves Q while it sleeps. A table must be that of the slowest side state, and the slowest state can change across the table, so each arc is characterised in three steps:

- Every side state that the `when` and the configuration's `legal` allow, and in which the input moves the output, is simulated at the table centre (300 ps, 40 fF). States whose delays and slews agree within 0.25 % for both output edges form one class, and the slowest member represents the class. A state joins a class only if it agrees with every member.
- The representative of every class is simulated at the two extreme-slew corners (18.6 ps at the largest load and 2.5074 ns at the smallest).
- Every class that is the slowest, or within 0.5 % of the slowest, for either output edge at any of the three points is swept over the rest of the table. A class that wins at one extreme-slew corner alone is swept over the slew rows from the centre row to that side. Each entry of the delay tables takes the slowest swept class at that point, for each output edge on its own, and the slew and energy tables take that same class.

The three-state arcs of mux4_sleep_x2 follow the same steps with the classes of each table apart, because a side state fixes the level the output is driven to. `usher characterise` prints the states, classes and swept classes of every arc and corner, and their sums for each cell.

The classes were checked against the earlier method, which swept every state within 2 % of the slowest at any screening point. The committed Liberty (commit 2544f1d, `usher characterise` on the canonical netlists) differs from that of commit a68be9f (the earlier method) at most as follows, over every delay and slew entry of each cell:

| cell | corner | delay, largest rise | delay, largest fall | slew, largest rise | slew, largest fall |
|---|---|---|---|---|---|
| mux4_base_x2 | typ | +0.137 % (A3 fall, 80 ps, 0.3 pF) | -0.191 % (A3 fall, 18.6 ps, 0.3 pF) | +0.668 % (A0 rise, 1 ns, 40 fF) | -0.551 % (A0 rise, 2.5074 ns, 0.12 pF) |
| mux4_base_x2 | slow | +0.050 % (S0 rise, 18.6 ps, 0.12 pF) | -0.196 % (S1 rise, 18.6 ps, 0.3 pF) | +0.630 % (S1 rise, 2.5074 ns, 0.3 pF) | -0.608 % (S0 rise, 0.3 ns, 0.12 pF) |
| mux4_sleepystack_x2 | typ | +0.099 % (S0 awake rise, 1 ns, 0.3 pF) | -0.131 % (A3 awake rise, 80 ps, 0.3 pF) | +0.979 % (A0 awake fall, 80 ps, 1 fF) | -0.835 % (A2 awake fall, 80 ps, 1 fF) |
| mux4_sleepystack_x2 | slow | +0.139 % (S0 awake rise, 18.6 ps, 0.3 pF) | -0.113 % (S1 awake fall, 80 ps, 0.3 pF) | +0.611 % (A1 awake rise, 1 ns, 40 fF) | -0.804 % (A1 awake rise, 1 ns, 1 fF) |

The two Liberty files also come from different extractions, since a68be9f simulated the extracted netlists as they were. At commit bb854f4, before the canonical copy and with every winner swept over the whole table, `usher characterise mux4_base_x2 mux4_sleepystack_x2` gave at most 0.132 % on delay and 0.838 % on slew against a68be9f's Liberty.

Every entry lies within 1 % of the earlier method's. The delays move by the width of a class, and the slews move more because a slew entry is that of the state with the slowest delay at its point, and states whose delays differ by less than a class can differ in slew by a few tenths of a percent away from the centre.

Two further savings were allowed where they keep every delay and slew entry of mux4_base_x2 and mux4_sleepystack_x2 within 0.5 % of the full three steps at both corners. Sweeping a class that wins at one extreme-slew corner alone over the rows on that side of the centre is used. At commit 6275bd4 it swept 13 of mux4_base_x2's 32 winners and 2 of mux4_sleepystack_x2's 37 on one side, and every delay and slew entry of both cells at both corners equals that of commit bb854f4. Letting the slow corner take the classes found at typ was not built. In the run of commit bb854f4 the slow corner's centre runs took 14 % (mux4_base_x2) and 18 % (mux4_sleepystack_x2) of its processor time, and the representatives of the classes, about 60 % of the states, would still be simulated there, so it could save about 3 % of the characterisation.

Each transient moves the input up and then down, so one run gives both output edges. The input's first edge comes 0.1 ns after the start. Each edge has a window after it that is long enough for the output to settle within 2 % of its rail. The screening windows are 1 ns plus 80 ns for every pF of load plus one and a half input ramps. The later windows are four times the delay and slew estimated for that point from the screening plus 0.3 ns. An arc with a single side state keeps the screening windows throughout, unless its cell splits its devices into halves in series. cfglat_sleepystack's two arcs are therefore screened like arcs with many states, one state in one class, and swept with the windows that the screening gives. With the screening windows throughout, its internal nodes were still moving at the end of a window at slow, and the EN to Q fall energy at 18.6 ps and 1 fF read 4.19 fJ, where the screened windows give 14.0 fJ (`usher characterise cfglat_base cfglat_sleepystack`, before and after the change).

cfglat_base and cfglat_sleepystack have a D to Q arc (EN high), an EN to Q arc (`rising_edge`), a `latch` group, and setup and hold of D against the falling edge of EN for both D edges:

- Setup is the smallest time from D's mid-point to EN's at which Q follows D at most 1 % later than it does with D far ahead of EN, ends on the new value and does not come back.
- Hold is the smallest time from EN's mid-point to D's at which Q leaves its rail by no more than 5 % of the supply.
- Each is found in one ngspice run for each check and D edge. For every point of the grid the run first simulates both ends of a bracket that starts a full ramp of both pins and more on either side, and fails unless the passing end works and the failing end fails. A control-language loop then halves the bracket until it is at most 1 ps wide, which takes 10 to 15 trials after the two ends (12 for a 2.5 ns bracket). Each entry is the final bracket's passing end. The output load is 1 fF. For a cell with split devices the bracket's failing end lies 0.5 ns past the ramps, against 0.1 ns for cfglat_base, because cfglat_sleepystack at slow with the fastest slews still holds its old value when D moves 0.29 ns before EN falls.
- The setup reference is Q's delay with D twice as far ahead of EN as the bracket's passing end. Where it differs from the delay at the passing end by more than 0.05 %, or Q does not follow D in either, the passing end moves out to the farther offset and the offset doubles again, at most four times, and then the bisection starts. A setup point therefore takes one trial more than a hold point, and one more for each doubling. Only cfglat_sleepystack at the slow corner with D falling and both slews at 18.6 ps doubles, once, because with D 0.56 ns ahead of EN Q's delay has not settled.
- A hold trial starts from a latch just written, as a configuration write leaves it. D starts at its new level and, 0.1 ns into the run, moves to its old level on an edge of 80 ps slew with EN high. The trial's own edges start 2 ns after that edge ends, D's at the failing end of the first bracket, and Q is judged from there on. The node between the feedback halves floats while EN is high, and from the operating point it sits where no write leaves it, which changes Q's dip. A setup trial starts from the operating point with D at its old level, because its own D edge is a write.
- A hold trial ends 1.08 ns after both ramps and steps by at most a third of D's ramp (see the transient options below).
- The bisection takes the verdict to change once across the bracket. For cfglat_base at the slow corner with D falling and both slews at 2.5074 ns it does not: Q's delay wanders within 0.4 % of its 1 % limit over offsets from 0.7 to 2.1 ns, so trials there pass and fail by half a picosecond of delay. The bisection settles on 0.699 ns, where the earlier five rounds of seven had landed on 2.063 ns.

### Power and capacitance

- Leakage is the static power from every source (VDD and every input, the sleep pins included) at the DC operating point, for every input state that `legal` allows. `cell_leakage_power` is the mean of the states. For cfglat_base the six states (EN high with each D, and EN low with each D and each stored value) are first written by a transient. The operating point is then seeded with `.nodeset` on the storage node DB from the written value, and the run fails if Q or DB is more than 10 % off its rail after the write or at the operating point. cfglat_sleepystack has the same six states awake and four asleep (EN low with each D and each stored value), each asleep state written awake and then put to sleep before its operating point. Its `legal` allows no asleep state with EN high.
- Input capacitance is the charge through the pin's source over each of its edges at the table centre, divided by the supply, averaged over the side states, for the rising and falling edge apart. SLEEP and SLEEP_B switch together, so their capacitance comes from moving the pair in four states of the other inputs. cfglat_sleepystack is written first, with EN high and then falling, so that its stored value is known before the pair moves.
- Internal energy is the energy from VDD over the window of each output edge, less the static power over that window and, on a rising output, the load's C V^2.
- Input pins carry energy of their own for edges that leave the output standing, under a `when` over the other inputs, in tables of the input slew alone (template passive_energy_5, the awake slews). The groups are the fewest blocks of the other inputs' levels in which the output holds one level whatever the pin does. On mux4_base_x2 this gives S0 and S1 four groups each, as the kit's mux4_1 has, and each data input six (the deselected select values with the selected input's level). No input in a group's free part can reach the output, so each group is simulated in one state, with its free inputs low. The figure is the energy from VDD over the edge's screening window at 1 fF, less the static power over that window, and the run fails if the output crosses 50 % in any window. cfglat_base has D with EN low (`!EN & Q`, `!EN & !Q`) and EN with D equal to Q (`D & Q`, `!D & !Q`). Sleep-capable cells have awake groups only, with both sleep pins named. SLEEP and SLEEP_B have none, because they move as a pair and their charge is in their capacitance.
- `max_capacitance` is the largest load at which no transition table exceeds the inputs' `max_transition` of 2.5074 ns.

### Runs

Each run is one ngspice process with one thread in a folder of its own (build/characterise/CORNER/CELL/RUN/, with the deck, its log, its waveforms and its processor time). One deck holds every transient of a run, each set up with `alter`, so the models load once a run. The runs are spread over every core (`--jobs N` sets the count).

| cell | runs each corner |
|---|---|
| inv_x1 | 6 |
| mux4_base_x2 | 44 |
| mux4_stack_x2 | 44 |
| mux4_sleep_x2 | 60 |
| mux4_zigzag_x2 | 45 |
| mux4_sleepystack_x2 | 75 |
| cfglat_base | 17 |
| cfglat_sleepystack | 22 |
| buf_x4, buf_x8 | 6 |
| tie | 1 |
| tap, fill | 0 |

An arc with one side state takes one run for each row of input slew. An arc with more, or of a cell with split devices, takes two screening runs first, the table centre and then the classes at the extreme-slew corners. A cell's leakage takes one run (two for the latch, whose states are written first), the sleep pins one, the capacitance of an output that floats one, each of the latch's four constraint searches one, and the input pins' own energy one. The command prints the runs and the processor time of every cell and corner, and a cargo test holds the counts.

The committed Liberty was made by `usher characterise --jobs 4` at commit 96cad8c, while a second run on another extraction of the same GDS, which wrote a byte-identical Liberty, took the other four cores. It took 86.9 core-minutes in 1323 s:

| cell | runs | core-minutes, typ | core-minutes, slow | states, classes, swept (one side) over both corners |
|---|---|---|---|---|
| inv_x1 | 12 | 0.04 | 0.03 | 2, 2, 2 (0) |
| mux4_base_x2 | 88 | 4.72 | 3.88 | 128, 77, 33 (14) |
| mux4_stack_x2 | 88 | 8.84 | 8.19 | 128, 75, 21 (0) |
| mux4_sleep_x2 | 120 | 10.28 | 8.87 | 384, 159, 46 (7) |
| mux4_zigzag_x2 | 90 | 5.29 | 3.86 | 128, 68, 27 (13) |
| mux4_sleepystack_x2 | 150 | 16.03 | 14.59 | 256, 155, 36 (3) |
| cfglat_base | 34 | 1.16 | 1.10 | 4, 4, 4 (0) |
| cfglat_sleepystack | 44 | 4.54 | 4.57 | 4, 4, 4 (0) |
| buf_x4 | 12 | 0.08 | 0.08 | 2, 2, 2 (0) |
| buf_x8 | 12 | 0.12 | 0.12 | 2, 2, 2 (0) |
| tie | 2 | 0.00 | 0.00 | |

The rows of buf_x4, buf_x8 and tie come from a whole `usher characterise --jobs 6` at commit eb935a2, which wrote every cell's Liberty and Verilog view byte-identical to the committed ones in 114.9 core-minutes of ngspice (1181 s) while other work ran on the machine. Their cell groups were first written by `usher characterise buf_x4 buf_x8 tie --jobs 4` at commit 7cd57bd. The tie's leakage was last written by a whole `usher characterise --jobs 6` at commit fc11e0c, which moved it from 42.032 to 42.0319 pW (typ) and from 9.28149 to 9.28146 pW (slow) and changed no other value of either Liberty file and no Verilog view, in 56.9 core-minutes of ngspice (575 s) while the tile flow and cargo test ran beside it. cfglat_sleepystack's row comes from a whole `usher characterise --jobs 8` at commit e165080, which wrote every cell's Liberty and Verilog view byte-identical to the committed ones in 126.4 core-minutes of ngspice (991 s) on a machine busy with other work. Its cell group was first written by `usher characterise cfglat_base cfglat_sleepystack` at the same commit. The same work took 79.2 core-minutes at commit a4d49fb with eight jobs and nothing else running, so the machine's load moves these figures by about 10 %. The latches' setup tables were last written at commit d148ff7. Their hold tables were last written by a whole `usher characterise --jobs 8` at commit d749674, which changed no other value of either Liberty file and no other Verilog view, in 48.2 core-minutes of ngspice (366 s) with nothing else running. There cfglat_base took 0.74 and 0.73 core-minutes (typ, slow) and cfglat_sleepystack 2.18 and 2.16. On the same machine `usher characterise cfglat_base cfglat_sleepystack --jobs 8` took 4.91 core-minutes at commit 789b0f8 and 5.89 at d749674, because the write adds 2.23 ns to every hold trial. In the .ci/run of commit a68be9f the same cells took 180.1 core-minutes with the earlier method. The bisection alone cut the latch's four constraint searches from about 168 to about 55 core-seconds a corner, and the input pins' own energy adds about 10 core-minutes. The characterisation budget of 55 core-minutes must hold on the slowest machine seen, where it is still over (a row of signoff/pending).

The transients use the gear method with reltol 1e-3 and trtol 0.5. The print step is a tenth of the input ramp (1 ps to 20 ps). The largest internal step is a tenth of the window (up to 1 ns), because every ramp corner is a breakpoint and the truncation control sets the step through an output edge. The hold trials are the exception. There the truncation control does not follow the dip that a fast D edge leaves on Q inside a slow EN ramp, so their largest step is at most a third of D's ramp. With a tenth of the window, cfglat_sleepystack's hold entry at the slow corner with D falling at 18.6 ps and EN at 2.5074 ns was 50.6 ps where the constraint check of commit d148ff7 found 55.9 ps, both from the operating point. In a trial on inv_x1 at a 2.5074 ns slew and 1 fF, ngspice's own trtol of 7 sampled the output edge inside the slow input ramp so sparsely that its slew read 17 % longer than with a 2 ps step, while trtol 0.5 read 0.9 % longer.

A truncation tolerance is used only where every delay and slew at the largest input slew stays within 2 % of a second run at signoff's finer trtol of 0.15, and trtol 1 failed that, so the transients keep trtol 0.5. We tried trtol 1 on inv_x1 and mux4_base_x2 at both corners at the largest input slew (2.5074 ns). The decks were those that `usher characterise inv_x1 mux4_base_x2` writes at commit a68be9f: every arc's screening run, which holds every side state at 1 fF, and its sweep of the 2.5074 ns row. One more deck, built with the same stimulus, held the side states left out of that sweep at 0.3 pF. Each deck ran at trtol 0.15, 0.5 and 1 with nothing else changed, and the characteriser's own measurement read it. At trtol 0.5 the table entries equal the Liberty of commit a68be9f.

| comparison | delay, largest difference | slew, largest difference |
|---|---|---|
| trtol 1 against 0.15, table entries at 1 fF and 0.3 pF | 0.64 % | 2.39 % |
| trtol 1 against 0.15, every side state at 1 fF and 0.3 pF | 0.64 % | 2.74 % |
| trtol 0.5 against 0.15, every simulated point of the row | 0.48 % | 1.55 % |

The slews past 2 % are the fast output edges of mux4_base_x2 at 1 fF (about 19 ps at typ and 29 ps at slow), which trtol 1 samples too sparsely inside the slow input ramp. Four of the 56 slew entries at these points, all of them mux4_base_x2's at 1 fF, are off by more than 2 %. The gain was also smaller than the 35 % seen on one screening transient at the table centre. The same decks took 12 % and 16 % less processor time at trtol 1 than at 0.5 in two runs (369 against 418 s, then 326 against 390 s), and 30 % more at trtol 0.15.

### Liberty and Verilog

The Liberty is written with the liberty-db crate. It writes `when` and `function` with `*` and `+` for and and or. The first line of each file says it is generated and from what.

verilog/CELL.v is cells/CELL/CELL.v with every specparam filled from the typical Liberty, behind a first line that says so:

| specparam | Liberty entry |
|---|---|
| tpd_PIN_OUT_rise, tpd_PIN_OUT_fall | cell_rise or cell_fall of the PIN to OUT arc at 80 ps and 10 fF (second index of each), awake for mux4_sleepystack_x2 |
| tsetup_d_en, thold_d_en | the largest entry of the setup_falling or hold_falling tables of D, both D edges |

lib/ and verilog/ hold committed copies that signoff compares with the rebuilt ones (check rebuilt).

## Study benches

The study measures every cell after extraction beside the kit's own switch (sg13g2_mux4_1 and sg13g2_dlhq_1). `make benches` runs `usher benches`, which writes build/benches/study_CELL.sp for inv_x1, mux4_base_x2, mux4_stack_x2, mux4_sleep_x2, mux4_zigzag_x2, mux4_sleepystack_x2, cfglat_base, cfglat_sleepystack, buf_x4, buf_x8, sg13g2_mux4_1 and sg13g2_dlhq_1, and switching_CELL.sp for each of them but inv_x1. The switching benches time their walk from the cell's committed Liberty, while the study benches read no Liberty. The committed copies in benches/ are the ones that signoff runs at both corners on the extracted netlists, and check rebuilt compares them with the generated ones. Kit cells are instantiated by name, so signoff supplies their Magic extraction (capacitances only), while ours carry resistances too.

| bench | what it runs | prints |
|---|---|---|
| study_CELL (multiplexers) | a DC operating point for each of the 64 input vectors from every source of the cell, awake, and asleep at the vectors where the cell may sleep; the same for the three inv_x1 loads on X, which have their own supply; the eight retention cases of a cell that sleeps and of the forced stack | static_active_nw, static_sleep_nw, sleep_ratio, load_sleep_nw, kept, held0 to held7 |
| study_CELL (latches) | six states (EN high with each D, EN low with each D and each stored value), each written by a transient into an instance of its own and then settled by an operating point seeded with `.nodeset` on Q and the storage node; cfglat_sleepystack's four states with EN low again asleep, with a second seeded operating point; the two retention cases of our latches in the same transient | static_active_nw, static_sleep_nw and sleep_ratio (cfglat_sleepystack), kept, held0, held1 (our latches) |
| study_inv_x1 | operating points at A = 0 and 1, the charge of A's source over a rising and a falling edge, and the supply current over a DC sweep of A from 0 to the supply in 240 steps | static_active_nw, c_inv_ff, sweep_a0 to sweep_a240, sweep_i0 to sweep_i240 |
| switching_CELL | one transient: the walk of every arc awake, then 64 random vectors, one every 4 ns | delay_ps, data_delay_ps (multiplexers), dynamic_uw |
| study_CELL (drivers) | operating points at A = 0 and 1 from VDD and A's source | static_active_nw |
| switching_CELL (drivers) | one transient with two instances of the driver, one into 8 inv_x1 and one into 16, each with its own supply and its own inv_x1 driver from the same source: the walk of A, then the first 16 of the same random vectors, one every 4 ns | delay_8_ps, delay_16_ps, dynamic_8_uw, dynamic_16_uw |

Which vectors a cell may sleep at is decided in one place, the cell's standby in src/study/cells.rs, and every asleep figure takes its vectors from there:

| cell | asleep vectors | load_sleep_nw | retention |
|---|---|---|---|
| mux4_base_x2, sg13g2_mux4_1 | none | loads with the cell awake, every vector | none |
| mux4_stack_x2 | none | loads with the cell awake, every vector | eight cases held awake, no sleep edge |
| mux4_sleepystack_x2 | every vector | loads with the cell asleep, every vector | eight cases asleep |
| mux4_sleep_x2 | every vector | loads with the cell asleep, every vector | eight cases asleep |
| mux4_zigzag_x2 | its sleep vector alone (every data and select input low) | loads with the cell asleep at that vector | eight cases asleep |
| cfglat_base, sg13g2_dlhq_1 | none | | two cases held awake with EN low, no sleep edge (cfglat_base) |
| cfglat_sleepystack | the four states with EN low | | two cases asleep |

mux4_sleep_x2's X floats while it sleeps and settles between the rails, where the awake loads behind it conduct. Its bench therefore also prints X's level and the loads' supply current at one asleep vector (hand_x_asleep and hand_load_asleep, at vector 5, where the selected input is low).

Every input of a switching bench is driven through an inv_x1 from a PWL source with 40 ps edges, and X drives three inv_x1. The drivers, the loads and the cell have separate supplies, so dynamic_uw is the power of the cell's own sources (VDD and the sleep pins). A latch fails its study bench when Q or the storage node is more than 10 % of the supply off its rail after the write or at the operating point, and the deck then prints an error that voids the run.

### The walk

The walk visits every arc in one transient. A multiplexer arc is an input with a side state (a value of the other five inputs) in which the input moves X, 64 arcs in all. The side states of each input follow a Gray code, so neighbouring windows move few pins. Each window sets the side state, raises the input and lowers it again. A latch has three windows: D rising and falling with EN high, and EN rising onto each value of D after D has moved with EN low.

Every event (a side state set, an input edge) is followed by a gap long enough for anything it moved to reach X. The gap is the largest, over the pins that moved, of the inv_x1 driver's delay and ramp plus 1.3 times the cell's delay and output transition from that pin, plus 20 ps, rounded up to 10 ps. The delays and transitions are read from the committed Liberty (the kit's Liberty for kit cells) at the walk's own slew and load, so the deck carries one set of event times for each corner and picks them by the supply that signoff gives it. X must cross 50 % in the right direction before the next event, or the deck prints an error and the run is void. The asleep delays of the sleepy stack are not walked; they are the asleep tables of its Liberty, which the arcs check re-simulates.

The switching transients use a 20 ps print step and a 0.5 ns largest step at ngspice's own truncation tolerance, with reltol 1e-3 and chgtol 1e-16. The charge tolerance sets the step wherever a node moves, so the largest step only bounds the quiet stretches between events. Raising it from 0.1 ns to 0.5 ns moved no figure of any bench at either corner by more than 0.23 % and took 6 % of the Newton iterations off switching_mux4_base_x2 (`signoff sim` of every bench at both corners, commits a68be9f and 6bf4c5a). Against a run of switching_mux4_base_x2 at typ with a 5 ps print step, a 10 ps largest step and trtol 1, its worst delay is 0.4 % longer and its dynamic power 0.2 % lower. A chgtol of 1e-15 would have saved 40 % of the iterations but lengthened that delay by 1.5 %, so it was not taken. The retention transients keep their 1 ns largest step.

### Retention

A cell that sleeps has eight retention cases, each select value with its data input at 0 and at 1 (the other data inputs at the opposite value). Each case sets the inputs, sleeps at 2 ns, holds for 300 ns with a 1 ns largest step while 10 nA pulls X toward the other rail, and wakes. A case holds when X stays within 10 % of its rail from 1 ns after sleep until the wake and is on the data's rail 4 ns after it. kept is 1 when all cases hold, and held0 to held7 name the cases that did.

The cases hold every input through sleep whatever the configuration's `legal` allows, so the zigzag is asleep off its sleep vector in most of them. mux4_sleep_x2 and mux4_zigzag_x2 are expected to print kept = 0, which the study reports as state-destructive, never as a fault. mux4_stack_x2 has no sleep pin but is held to retention all the same: its cases use the same window, current, step and check with no sleep edge.

A latch has two cases, one for each stored value. Each case writes the value over the opposite one with EN high, lowers EN at 1.5 ns, drives D to the opposite value at 2.5 ns, sleeps at 3.5 ns, and holds for 300 ns while 10 nA pulls Q and 10 nA pulls the storage node DB, each toward the other rail, then wakes. A case holds when Q and DB stay within 10 % of their rails through the hold and Q is on the written value's rail 4 ns after the wake. cfglat_base has no sleep pin, so its cases hold EN low for the same 300 ns with no sleep edge. Only cfglat_sleepystack's kept binds (cfglat_sleepystack_kept). cfglat_base's is a stretch row.

### Hand checks and cost

`make check` runs `usher handcheck` after sign-off. It reads every bench's log and prints each bench's processor time (each deck ends with `tools/ngspice_cpu`, which prints the time of the ngspice that runs it), the time of the benches that a planted fault re-ran in its copy, and the hand checks below. A check that misses fails the step unless signoff/pending holds a row `hand:CHECK:CELL` for it.

| check | against | bar |
|---|---|---|
| static | the sum of V times I over the printed sources of one operating point | 0.1 % |
| static_asleep | the same at one asleep operating point of a latch that sleeps (hand_asleep_ figures) | 0.1 % |
| c_inv | inv_x1's A capacitance in the Liberty | 10 % |
| load | three inv_x1 at the output's levels over the standby vectors, from study_inv_x1's supply power at A = 0 and A = 1 | 2 % |
| mid_rail | three inv_x1 at the floating output's level (hand_x_asleep), interpolated in study_inv_x1's sweep of A, against hand_load_asleep | 2 % |
| data_delay | data_delay_ps never above delay_ps | |
| arc | the slowest walked A0-to-X rise (D-to-Q rise of a latch) against the Liberty at the walk's slew and load | 10 % |
| dynamic | C V^2 of the load for each X rise plus the Liberty internal energy of the pin edges | 40 % |
| constraint | four setup and hold entries of cfglat_sleepystack, simulated again by a method of their own (below) | 5 % or 2 ps |

Every multiplexer takes the load, mid_rail, data_delay, arc and dynamic checks unless src/study/handcheck.rs names an exemption, which is printed with its reason. mux4_sleep_x2 takes mid_rail in place of load, since its X is off the rails asleep, and every other multiplexer the load check alone. A cell without a switching bench is exempt from data_delay, arc and dynamic. The latches, ours and the kit's, take the arc check on their D-to-Q rise with EN high. The drivers take the static check, the arc check on their A rise into 16 C_inv, and the dynamic check at each load. In the runs of commit 56f86ad (`signoff sim` of the four driver benches at both corners, then `usher handcheck`) the walk read 0.949 and 0.952 of the Liberty for buf_x4 and 1.011 and 1.014 for buf_x8 (typ and slow), and dynamic power was 0.986 to 1.001 of the hand figure. A driver's random part is 16 vectors (six edges of A) against a multiplexer's 64, which cut its transient from 2855 to 599 time points, so the drivers' dynamic figures are of another activity than the multiplexers'. The four driver benches took 11.9 core-seconds at both corners. In the local sign-off run of commit 1b3c375 the walk read 0.950 and 0.957 of the Liberty for cfglat_base, 0.946 and 0.947 for cfglat_sleepystack, and 0.988 and 1.011 for sg13g2_dlhq_1 (typ and slow).

The mid_rail bar follows from the two figures being the same inv_x1 netlist at the same corner. Linear interpolation on the 240-step sweep stays within 0.25 % of a sweep in 0.5 mV steps, and each operating point's current is good to 0.1 %. At 2 % the check still fails a load too many or too few, a factor of 2, or X read 1 mV off where the loads' current changes by 2.6 % a millivolt.

The dynamic hand figure reads the Liberty as a power tool does. Each output edge takes the internal energy of the arc from one changed pin (the first, in port order, that would move X alone), and every other changed pin takes the energy of its group whose `when` holds at the vector's levels (awake), or of a group without `when` where none holds. Each rise adds the load's C V^2, all at the walk's slew and 3 C_inv. With the input pins' own energy in our Liberty, dynamic_uw is 1.14 to 1.17 times the hand figure for all five multiplexers at both corners, and sg13g2_mux4_1's is 0.96 at typ and 1.09 at slow (`usher handcheck` after the sign-off run of the committed Liberty). The input pins' energy is about a third of each hand figure, so this bar alone would not catch it twice or half its size (`todo:views:pin_energy_check`).

The constraint check is the second simulation of the latches' setup and hold tables, which signoff's arcs check only exercises at one setup and hold. It simulates four entries of cfglat_sleepystack afresh: setup with D falling at both slews 18.6 ps (slow), and hold with D falling and an EN slew of 2.5074 ns at a D slew of 18.6 ps (slow and typ) and of 0.3 ns (slow). Its runs go to build/handcheck/constraint, on its own canonical copy of the extracted netlist, and it does not bisect:

- Each trial is one transient with Q loaded by 1 fF and a largest step of 10 ps, and the run ends 2 ns after the later of D's and EN's ramps. A setup trial starts from the operating point, with the earlier ramp 0.1 ns into the run.
- A hold trial starts from the same write as the characteriser's (above). The earlier of the trial's own ramps starts 2 ns after the write's edge ends, and Q's dip is taken from there on.
- A first scan of nine offsets spans both ramps and 0.5 ns more before EN's mid-point, and as far after it (hold) or up to the setup reference (setup). Each later scan of nine spans the step of the one before where the verdict last changes, until that step is 5 ps or less. The entry found is interpolated linearly on the figure between the two offsets of that step.
- The setup reference is Q's delay with D both ramps and 2 ns ahead of EN's mid-point, and twice that. The two must agree within 0.05 %, or the check cannot run.
- The hold trials of the last scan run again at half the step, and again at half of that, up to three times, until a halving moves Q's dip by less than 0.05 % of the supply at both offsets around the crossing.

An entry holds when it lies within 5 % or 2 ps of what the check finds. In the local sign-off run of commit d749674, `usher handcheck` found these for the held entries (cfglat_sleepystack, D falling), in 84.6 core-seconds together:

| entry | Liberty | found | bar |
|---|---|---|---|
| setup, D 18.6 ps, EN 18.6 ps, slow | 616.9 ps | 616.1 ps | 30.8 ps |
| hold, D 18.6 ps, EN 2.5074 ns, slow | 58.1 ps | 57.7 ps | 2.9 ps |
| hold, D 18.6 ps, EN 2.5074 ns, typ | 60.9 ps | 60.7 ps | 3.0 ps |
| hold, D 0.3 ns, EN 2.5074 ns, slow | -48.0 ps | -46.7 ps | 2.3 ps |

A verdict that changes more than once inside one step of a scan is not seen, so the check cannot tell a wandering push-out such as the one of `todo:views:setup_not_monotone` from a clean crossing. `usher constraints` runs the same check on every setup and hold entry of both latches at both corners (144 entries) and is not part of `make check`. At commit d749674 (eight jobs, 30.8 core-minutes) it decided 142 entries and every one held. The closest were cfglat_sleepystack's holds with D falling at 0.3 ns and EN at 2.5074 ns, -34.1 ps against -32.7 ps found and a 2.0 ps bar (typ) and -48.0 ps against -46.7 ps and a 2.3 ps bar (slow). The largest setup difference was cfglat_base's with D falling at 18.6 ps and EN at 2.5074 ns at typ, 766.0 ps against 747.7 ps and a 37.4 ps bar. The check could not decide two hold entries on either Liberty (`todo:views:constraint_undecided`). On the Liberty of commit 789b0f8, characterised with hold trials from the operating point, the same run missed cfglat_sleepystack's hold with D falling at 0.3 ns and EN at 2.5074 ns at slow (-49.9 ps against -46.7 ps) and at typ (-34.8 ps against -32.7 ps), and no other entry.

### Switch table

`usher handcheck` also prints the switch table: each multiplexer with two cfglat_base awake and with two cfglat_sleepystack asleep, and the kit's sg13g2_mux4_1 with two sg13g2_dlhq_1. A switch's area is the multiplexer's plus two latches' (ours from the geometry core, the kit's from its Liberty). Its standby leakage is the multiplexer's static_sleep_nw where it sleeps (static_active_nw where it cannot), plus load_sleep_nw, plus two latches at theirs (static_sleep_nw for cfglat_sleepystack, static_active_nw for cfglat_base and sg13g2_dlhq_1). A figure missing from a log fails the command. In the local sign-off run of commit 1b3c375 (`make signoff` and `usher handcheck`, eight cores):

| multiplexer | latches | area (um2) | standby, typ (nW) | standby, slow (nW) |
|---|---|---|---|---|
| mux4_base_x2 | cfglat_base | 113.70 | 1.283 | 6.300 |
| mux4_base_x2 | cfglat_sleepystack | 224.99 | 1.014 | 4.708 |
| mux4_stack_x2 | cfglat_base | 157.25 | 0.935 | 4.132 |
| mux4_stack_x2 | cfglat_sleepystack | 268.53 | 0.666 | 2.541 |
| mux4_sleep_x2 | cfglat_base | 145.15 | 5885.1 | 6.743 |
| mux4_sleep_x2 | cfglat_sleepystack | 256.44 | 5884.8 | 5.152 |
| mux4_zigzag_x2 | cfglat_base | 135.48 | 0.926 | 4.086 |
| mux4_zigzag_x2 | cfglat_sleepystack | 246.76 | 0.656 | 2.495 |
| mux4_sleepystack_x2 | cfglat_base | 227.40 | 0.963 | 4.399 |
| mux4_sleepystack_x2 | cfglat_sleepystack | 338.69 | 0.694 | 2.807 |
| sg13g2_mux4_1 | sg13g2_dlhq_1 | 99.79 | 1.259 | 6.591 |

Two cfglat_sleepystack take 111.3 um2 more than two cfglat_base and save 0.27 nW at typ and 1.59 nW at slow. mux4_sleep_x2's typ figure is its floating X's loads (load_sleep_nw). mux4_zigzag_x2 stands by at its sleep vector alone. The ranking of these switches (`usher study`) is not built yet.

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

The forced stack opens every reference column into its two halves in the same way, with no sleep column. Its middle nodes need no contact, except those of the two-finger output stage, which meet in two pieces. The sleep and zigzag topologies are placed by the walk placer on their own stages:

- A header or footer makes its stage's virtual rail (`{stage}_H`, `{stage}_F`) a node of odd degree, so the walks of these stages may break once more than the fewest. The stage's layout is the one with the fewest columns plus internal nodes in pieces (each of which costs a channel net), then the fewest contacts under a virtual rail's bar.
- A virtual rail in two pieces is joined by a Metal2 bar like a middle node, unless another net's contact lies between the pieces, and is routed in the channel otherwise.
- The sleep lanes draw both rows in from the rails, and with the full-width devices of these topologies a poly contact then fits on only four tracks over most of the row. The channel's trunks may therefore pass over the devices, held back only by the straps (whose contacts stop below the lowest track), while a gate's poly contact keeps its clearance to the active. A whole gate column whose trunk lies on a track where its contact has no room takes the contact on the nearest track that has, and reaches its trunk by a Metal1 jog along the column. A Metal1 link beside another net's jog goes in Metal2. The forced stack uses the same channel.
- A strap whose only contact lies low takes its via at the strap's lowest allowed height, so that the via's Metal1 pad keeps M1.b to the rail.

We took this route because the channel could not carry the sleepy stack otherwise. A count of overlapping net spans on the opened-out rows (a scratch script, not kept) gave 10 nets at the densest point with the middle nodes and both sleep nets in the channel, against 7 tracks, and 6 with them out.


## Routing tile

tile/tile_mixed.v is the sign-off tile. It holds eight routing switches that between them use every row cell. Each switch is two configuration latches on the shared data pair `config_data[1:0]`, enabled by the switch's own `word_line`, one multiplexer whose select inputs are the two latch outputs, and a driver between the multiplexer's X and `routing_out`:

| switch | multiplexer | latches | driver |
|---|---|---|---|
| 0, 1 | mux4_base_x2 | cfglat_base | buf_x4, buf_x8 |
| 2 | mux4_stack_x2 | cfglat_base | buf_x4 |
| 3 | mux4_sleep_x2 | cfglat_sleepystack | buf_x8 |
| 4 | mux4_zigzag_x2 | cfglat_sleepystack | buf_x4 |
| 5, 6, 7 | mux4_sleepystack_x2 | cfglat_sleepystack | buf_x8, buf_x4, buf_x8 |

Input Aj of switch i is `routing_in[(4 i + 5 j) mod 16]`, except that A2 and A3 of switch 7 are held high and low by one tie cell. SLEEP comes from the port `sleep` and SLEEP_B from one inv_x1. The tile exists to route and sign off every row cell together and is no fabric: its zigzag switch keeps X asleep only while its inputs are low. tile/tile_central.v, the first tile, holds the central cells alone (four base and four sleepy-stack switches with cfglat_base, no drivers). It is no longer routed, and a cargo test holds both netlists to their tables.

`make tile` runs tile/flow.tcl in OpenROAD with no synthesis, times the routed tile, and then streams it with tile/stream.py:

- The flow reads the committed Liberty of both corners (lib/), the kit's technology LEF and our LEF from build/lef. It stops when a corner's Liberty is missing or an instance's cell has no Liberty cell. It floorplans on usher_site at 40 % utilisation, makes tracks on the template's grid and places the pins on Metal2 and Metal3.
- `tapcell` puts our tap at the distance that `usher rules` derives, a power grid joins the Metal1 rails to Metal4 and Metal5 straps (VDD and VSS pins on Metal5), and every gap left by placement is filled with our fill.
- Global and detailed routing use Metal2 to Metal5. The flow fails if the router's violation report names any violation, and it writes build/tile/tile_mixed.odb and .def.
- OpenRCX extracts the routed nets with the kit's nominal rules (libs.tech/librelane/openrcx/ihp-sg13g2.nom.magic.rules under the kit), and OpenSTA reports the longest path at each corner (build/tile/tile_mixed.CORNER.timing). Every input is driven by an inv_x1 and every output loaded with 8 C_inv, and `sleep` is held low, so that the asleep arcs, whose `when` holds SLEEP high, are left out.
- `usher timing` reads each report and holds every cell's delay on the path against the Liberty at the stage's input slew and reported load, within 5 %. A report with no path, a line it does not parse or a stage off the Liberty fails the step.
- tile/stream.py reads the DEF with our cell GDS through a technology file that it writes into a temporary folder, and writes build/tile/tile_mixed.gds. A cell without a GDS stops it.

Every template value that the flow uses (site, track pitch, Metal2 offset, rail width, tap distance) comes from `usher rules` through tile/rules.tcl, and a cargo test checks that a wider tap in a copy of the rules file changes the distance that the flow takes. Sign-off judges the tile's DRC and LVS (check routed), which covers every row cell as it is drawn.

| figure | value |
|---|---|
| core | 72.48 x 70.56 um (5,114.2 um2) |
| instances | 34 logic cells, 24 taps, 1,197 fills |
| utilisation | 43 % (2,218 um2 of cells and taps) |
| signal wire length | 2,771 um |
| vias | 366 |
| router violations | 0, after four passes (41, 4, 3, 0) |
| antenna violations (check_antennas) | 0 |
| longest path, typ_1p20V_25C | 2.133 ns, switch6_latch0 EN to routing_out[6] |
| longest path, slow_1p08V_125C | 3.493 ns, the same path |

These are the figures that `make tile` printed at commit 75acac3 and again in the clean-clone .ci/run of commit e3ef0c0 (taps and fills from the flow log of the same run). The longest path runs from a cfglat_sleepystack's EN through its Q (0.794 ns at typ), mux4_sleepystack_x2's S0 to X (1.197 ns) and a buf_x4 (0.139 ns), and `usher timing` read every stage within 0.6 % of the Liberty at both corners.

While tile_mixed was first routed, the router dropped a Via1 of its own onto the Via1 under mux4_zigzag_x2's X pin, and the routed tile failed V1.a. The LEF now carries each cell's Via1 cuts, in the pin whose Metal2 holds them or else as obstructions.

`make probe` routes tile/probe_topologies.v through the same flow, outside `make` and `make check`: one routing switch of each multiplexer topology (mux4_base_x2, mux4_stack_x2, mux4_sleep_x2, mux4_zigzag_x2 and mux4_sleepystack_x2), SLEEP from a port and SLEEP_B from an inv_x1. The base and stack switches take two cfglat_base each, and the three switches that sleep take two cfglat_sleepystack each. In the run at commit 75acac3, with the cells' Via1 cuts in the LEF, the flow placed 16 cells and 12 taps on a 52.80 x 50.40 um core (44 % after placement), and the detailed router ended with 0 violations after four passes (9, 3, 2, 0), 1,513 um of wire and 209 vias, with no antenna violation. Its longest path, from a cfglat_sleepystack's EN through mux4_sleepystack_x2 to `routing_out[4]` with no driver, was 2.185 ns at typ and 3.590 ns at slow. Sign-off does not judge the probe.

Each LEF obstruction layer carries DESIGNRULEWIDTH, the narrower side of the bounding box of its widest group of touching shapes. Without it OpenROAD's pin access treats all of a cell's Metal1 obstructions as one polygon and took about two minutes on this tile, against about 10 s with it.
