# pisgen

## 1. Description

pisgen is a Rust crate of typed layout primitives for analogue cells. A cell is described once in Rust, and the crate writes four views from that one description: the SPICE netlist, the GDS (through the gds21 crate), the LEF (through the lef21 crate) and the xschem symbol. Every transistor and MIM capacitor is drawn from the rules of the kit, so no PDK macro or PCell is copied.

Two kits are drawn from the same block descriptions: sky130A at 1.8 V and ihp-sg13g2 at 1.2 V. Everything that differs between them (layer map, drawing rules named after the kit's own rules, device names, MIM model and bottom-plate layer) lives in `src/kit/`, and the contact stack (licon, li and mcon on sky130A, Cont straight to Metal1 on ihp-sg13g2) is drawn in `src/device/`.

Sign-off extracts both kits with Magic and matches them with Netgen. On ihp-sg13g2, Magic reads the GDS with the kit's own technology (`libs.tech/magic/ihp-sg13g2.magicrc`), extracts the flattened cell with coupling capacitance and no wire resistance, and writes the netlist that LVS compares and that every bench simulates. DRC on ihp-sg13g2 runs the kit's KLayout decks (`ihp-sg13g2.drc` and `sg13g2_maximal.drc`).

The gds21 and lef21 crates are used at version 0.2.0. The newest versions served are 3.0.0 pre-releases, and 0.2.0 is the newest release that is not a pre-release and builds.

## 2. Commands

The project is built and tested with two commands, run from the repository root.

| command     | effect |
|-------------|--------|
| `make`      | builds every layout, netlist, LEF and symbol of both kits, into `build/KIT/{gds,spice,lef,sym}/` (KIT is sky130 or sg13g2) |
| `make test` | runs `cargo test`, the Python tests (pytest on two workers), the ring check on every built layout (`make rings`), and `signoff run signoff/nsq.toml` with `-D kit=sky130` and then `-D kit=sg13g2` |

The loop parameters and the drawn capacitor plan of the quantiser are printed by `pisgen ntf`, as `name = value` lines (`pisgen ntf --kit sky130` for the plan of one kit, `pisgen ntf --g 3.8` for the suppression at another gain ratio). `python3 doc/ntf_sizing.py` writes `doc/ntf_sizing.rst` and its plot from that output, and `make test` fails when the committed report differs from a fresh one.

`make pictures` redraws the layout pictures of `doc/primitives.rst` from the built GDS, through `doc/render_layouts.py`.

Only a sign-off run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures left, and every one of them is listed in `signoff/pending`.

## 3. Tools

The following tools must be installed.

| tool      | use |
|-----------|-----|
| Rust      | `cargo` builds the crate and runs its tests |
| Python 3  | Python tests, with the pytest, pytest-xdist, klayout, numpy and sympy modules; matplotlib only to redraw the NTF plot |
| ngspice   | bench simulation (run by signoff) |
| Magic     | DRC on sky130A and extraction on both kits (run by signoff) |
| Netgen    | LVS (run by signoff) |
| KLayout   | DRC decks of both kits (run by signoff), GDS reader |
| signoff   | the installed sign-off command, which judges the built views |

CI runs `bash .ci/run`, which installs what is missing, runs `make test` and prints `signoff/pending`.

## 4. Folders

The folders follow the flow from description to sign-off.

| path                | contents |
|---------------------|----------|
| `src/kit/`          | `Kit` trait, layer maps, rules and device names of each kit |
| `src/geom.rs`       | integer-nanometre points, rectangles and grid snapping |
| `src/cell.rs`       | cell with its shapes, pins, ports, differential pairs and devices |
| `src/route.rs`      | device rows, guard rings, shielded track lanes and mirrored Metal3 columns |
| `src/device/`       | multi-finger MOS transistors, the contact stack and the MIM unit, drawn from `Rules` |
| `src/prim/`         | matched pair, current mirror, switch, guard ring and unit-capacitor array |
| `src/block/`        | comparator |
| `src/sizing/`       | noise transfer function, pole and zero placement, drawn capacitor plan, `pisgen ntf` |
| `src/netlist.rs`    | SPICE writer |
| `src/export/`       | GDS, LEF and xschem symbol writers |
| `src/bin/pisgen.rs` | command line |
| `benches/`          | ngspice decks of the sign-off benches, the runner that reduces and merges the extracted netlist, the quantiser's input capacitors of the gain bench, the cross-check scripts and the behavioural loop run |
| `checks/`           | own layout checks (wiring balance of differential pairs, guard rings and dummy rings) |
| `signoff/`          | sign-off configuration, copies of the locked limits, pending list |
| `doc/`              | primitives report with its layout pictures and their generator, comparator report, comparator input-stage study with its netlist generators (`doc/study/`), bench report, NTF sizing report and its generator, design review findings and CI budget |
| `tests/`            | Rust integration tests, Python tests (`tests/python`), own inputs (`tests/cases`), planted patches, their generator and the earlier code they restore (`tests/faults`) |
