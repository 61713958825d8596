<!-- ======================================================================== -->
<!-- README.md                bukref, bandgap sizing tool for IHP SG13G2       -->
<!-- ======================================================================== -->

# bukref

bukref sizes a curvature-corrected bandgap reference for the IHP SG13G2 process and builds its
views. It characterises the kit's npn13G2 and resistors with ngspice, applies the analysis of
"Low cost curvature correction of bandgap references for integrated sensors" to an anti-series
virtual-resistor bandgap, writes the netlist and testbenches, tiles hand-drawn Magic leaf cells into
the layout, and emits LEF, a Verilog-A model and a datasheet. The `signoff` command judges every
view that bukref builds.

## 1 Block

The first block is `bukref_bandgap`, a 1.2 V reference on a 2.7 to 3.6 V supply from -40 to
125 C. Its specification rows (VREF at 27 C, box-method TC, line regulation, PSRR, supply current
and npn junction voltage) are held in `signoff/bandgap.limits.toml`, which is copied from the
project's locked specification and never edited here.

The block is written by `bukref netlist` as `netlist/bukref_bandgap.spice`, a hierarchy of the
cells below. Every device is a kit device.

| Cell | Contents |
|---|---|
| `bukref_qarray`     | the 1:8 npn pair (section 1.1) |
| `bukref_rppd_array` | R1, Ra, Rb, Rs and Rp as rppd strips, a dummy strip at each end |
| `bukref_rsil_row`   | R2 as rsil strips, a dummy strip at each end |
| `bukref_opamp`      | folded-cascode op-amp with a PMOS input pair, NMOS driver and PMOS load, Miller capacitor, PTAT bias from its own 1:8 npn pair and the bias start-up |
| `bukref_startup`    | core start-up, which injects current into B while VREF is below an NMOS threshold |
| `bukref_bandgap`    | the top cell, which places and wires the five |

The ports of the bandgap are listed below.

| Port | Direction | Description |
|---|---|---|
| VDD  | supply | 2.7 to 3.6 V |
| VREF | output | reference voltage, 0 to 100 pF of load |
| VSS  | supply | ground and substrate |

### 1.1 npn array

The 1:8 pair of the core is the cell `bukref_qarray`. It holds M tiles of 3 x 3 npn13G2 units with
Q2 at the centre of each tile and eight Q1 units around it, so Q1 has 8M units and Q2 has M units,
and both groups share one centroid. One ring of dummy units, with every terminal on VSS, closes the
array. M is set in `spec/bandgap.tcl` (64 until the sizing step chooses it).

The ports of the array are listed below.

| Port | Layer  | Description |
|---|---|---|
| E1  | Metal4 | collector and base of every Q1 unit |
| E2  | Metal4 | collector and base of every Q2 unit |
| VSS | Metal2 | emitters and substrate ties |

## 2 Use

On a fresh machine two commands do all the set-up and work. `make` runs the main job from the
default specification `spec/bandgap.tcl` and signs it off. `make test` runs the tool's own tests,
builds every step and runs one whole sign-off pass, and ends with a line `N passed, N failed`.

```
make
make test
```

The steps follow one order, and no step reads a file that a later one writes.

| Step | Command | Writes | State |
|---|---|---|---|
| 1 Kit runs    | `bukref extract`  | `build/extract/`           | runs |
| 2 Fits        | `bukref fit`      | `build/kit/sg13g2.tcl`, copied to `kit/` | runs |
| 3 Sizing      | `bukref size`     | `build/size/bandgap.tcl`, `build/size/opamp.tcl`, M in `spec/bandgap.tcl` | runs |
| 4 Netlist     | `bukref netlist`  | `build/netlist/`, `build/benches/`, copied to `netlist/`, `benches/` | runs |
| 5 Layout      | `bukref layout`   | `build/gds/`, `build/netlist/` | npn array, resistor arrays, op-amp, start-up, top cell |
| 6 Views       | `bukref views`    | `build/lef/`, copied to `lef/`, `build/pex/` | LEF and extracted netlist of the top cell; Verilog-A not built yet |
| 7 Sign-off    | `signoff run signoff/bandgap.toml` | `build/signoff/bandgap/` | runs |
| 8 Datasheet   | `bukref datasheet` | `doc/datasheet.rst`       | not built yet |

The kit runs characterise a unit npn13G2 (VBE at twelve currents from 10 nA to 20 uA and at a
PTAT current), an 8:1 pair (dVBE at the same currents) and strips of rsil, rppd and rhigh, from -40
to 125 C in 5 C steps, at every HBT and RES corner of the kit. They also sweep the gate of a 10 um
sg13_hv_pmos, sg13_hv_nmos and sg13_lv_nmos finger of several lengths at -40, 27 and 125 C and the
tt, ss and ff MOS corners, from which the fits tabulate VT, current density, gm/ID and gm/gds
against overdrive. The fits write eta, Vg0, c2, n(T),
the collector-substrate leakage of a unit and the resistor TCs to `build/kit/sg13g2.tcl`, and
sign-off compares that file with the committed `kit/sg13g2.tcl`, which the sizing reads.

The sizing solves the core with the fitted kit at every temperature, chooses the virtual TC that
zeroes the curvature of VREF at 27 C and the top resistance that makes VREF equal at -40 and
125 C, chooses M from the mismatch budget, and checks its model against an ngspice run of the sized
core with an ideal op-amp. `make explore`, which CI does not run, sizes and simulates every triple
of resistor types at the nine HBT and RES corner pairs and records its choice in
`doc/explore.rst` and `spec/bandgap.tcl`. The sizing results are described in `doc/sizing.rst`.

The sizing then chooses every device of the op-amp, its bias and the start-up from the MOS
tables (`build/size/opamp.tcl`), and the netlist step writes the block, the tc and line benches
and the sizing's predicted VREF(T) (`benches/tc_predicted.txt`). The tc bench sweeps temperature
outward from 27 C in two halves in steps of at most 15 C, and `bukref measure tc`, its post
script in sign-off, prints vref_27c, tc_box_ppm, the temperatures of Vmax and Vmin,
model_err_mv and regulation_misses. `benches/tc_datasheet.sp` is the same bench in steps of at
most 5 C, which CI does not run. `make opamp` runs the op-amp's own open-loop bench at the three
corners and three temperatures, outside sign-off. The op-amp and the tc bench are described in
`doc/sizing.rst`.

The startup bench ramps the supply from 0 V in 10 us and runs to 200 us, and `bukref measure
startup` prints t_settle_us, vref_final, npn_vmax and lv_vmax. The release bench runs the same
ramp on the block assembled from its subcircuits with the op-amp's input offset forced to 3 sigma
either way. The psrr bench drives 1 V of AC on VDD with no capacitor on VREF. The stab bench breaks
the loop with Tian's probe between the op-amp and VREF, and `bukref measure stab` prints the phase
margin with 0 and 100 pF on VREF, the load range of the port table. `benches/step.sp` steps a
current into VREF of the whole block, and a test compares the margin of its ring-down with the
probe's. These benches are described in `doc/sizing.rst` section 12, and the runs at the
crossings of the corner ranges in `doc/crossings.rst`.

The layout step tiles the npn array, the two resistor arrays (`bukref_rppd_array` with R1, Ra,
Rb, Rs and Rp, and `bukref_rsil_row` with R2), the op-amp with its bias (`bukref_opamp`, its
matched pairs in common centroid) and the start-up (`bukref_startup`) in Magic from the leaf cells
in `layout/leaf/`, each as a cell of its own that sign-off checks alone. A second Magic run reads
the five back from their GDS and places and wires them into the top cell `bukref_bandgap`, which
sign-off extracts with its wiring's resistance and capacitance, and on which every specification
row is judged. The op-amp senses A and B, and the VREF pin senses VREF, at the heads of R1, R2 and
Rs by taps of the resistor cells that carry no current, and the core's emitters return to the VSS
pin on a strap and a track of their own. `checks/` holds the project's own KLayout scripts for the latch-up rule LU.b and the
wide-line spacing rules, which `make test` runs on every built GDS. The arrays and the top cell are
described in Layout of the arrays, under `doc/`. The layout step also writes the npn
array's schematic into `build/netlist/`, and sign-off compares it with the committed
`netlist/bukref_qarray.spice`, as it compares the committed block netlist and benches with the ones
just written. After a deliberate change, `make commit-views` copies the
rebuilt kit file, netlists, benches and LEF over the committed ones.

The views step reads a cell's GDS into Magic and writes its LEF with `lef write -hide -pinonly`.
Each port is a PIN on the drawn pin shape of its label, and every other shape is hidden under one
obstruction on each layer that the cell uses. The step fails if a port of the cell's subcircuit in
`build/netlist/bukref_bandgap.spice` has no PIN, and sign-off compares `build/lef/` with the
committed `lef/`. The step writes the LEF of the top cell `bukref_bandgap`. It then takes
sign-off's extraction of the top cell with its wiring's resistance (`signoff extract` on
`signoff/extract.toml`), joins the pieces of VDD and of VSS, whose meshes hold most of its
wiring resistors, and writes `build/pex/bukref_bandgap.spice`, which `signoff/bandgap.toml`
names as the top cell's extracted netlist. Every other net keeps its wiring. The step adds what
sign-off's extraction leaves out: the kit's wiring TC on every wiring resistor, `postsim=1` on
R1, R2 and the op-amp's bias strip, and the wiring of the npn nets and the core's ground return,
which `layout/npn_paths.py` estimates from the GDS with KLayout and which fails above 5 ohm of
return. Layout of the arrays, section 6, gives the figures, and `signoff/pending` names each
stand-in.

## 3 Tools

bukref needs the tools below on PATH, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

| Tool | Use |
|---|---|
| Tcl 8.6 with tcllib | the tool itself and its tests |
| Python 3 with NumPy | the independent box-method evaluation in the tests |
| ngspice | kit characterisation and benches |
| Magic | leaf cells, tiling, GDS and LEF |
| KLayout | the kit's DRC deck, the project's own rule scripts and the estimate of the npn wiring (Python module `klayout`) |
| Netgen | LVS, run by `signoff` |
| `signoff` | the project's sign-off |

`signoff` is the project's sign-off. Only a last line of SIGNOFF PASS is signed off. A last line of
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, with its reason, and the
block is not signed off.

## 4 Status

The kit runs, fits, theory code, sizing, the transistor-level netlist, its benches, the layout of
the whole block and its LEF are built, and drc, lvs, pex and lef pass in sign-off for every cell,
the top cell included. Every specification row is judged on the extracted top cell. The rows that
are met on it have left `signoff/pending`, and each row that is missed stands there with its
extracted figure and its cause, as does every part of the specification that is not built yet.
The findings of the plan's design review and the cases of its second review are tracked in
`doc/design_review.rst`.
