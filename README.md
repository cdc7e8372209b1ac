# haarow

haarow is a Tcl package of Magic layout primitives for matched current-cell
arrays on sky130A, and the blocks drawn with it. The first block is `dac16`,
the 16-cell cascoded PMOS current-cell array (10 uA a cell, 160 uA full scale)
of a 17-level second-order sigma-delta DAC, drawn as a quad-quad common
centroid of source quarters with a dummy ring, tap rings and shielded outputs
(doc/dac16.rst). The unit cell `ucell` and its bias `ubias` are described in
doc/ucell.rst, the gradient INL of the array in doc/study_gradient.rst, the
behavioural sigma-delta loop fed with the array's currents in
doc/study_snr.rst, the corners outside the specification in
doc/study_crossings.rst, and the review of the design with the runs behind
it in doc/design_review.rst. The current-to-voltage stage `tia` that follows
the array is built from the two-stage Miller amplifier `ota` (doc/ota.rst)
and the 80 uA sink `isink` (doc/isink.rst). Both are signed off alone by
signoff/tia.toml, and `tia` itself is not drawn yet.

## Set-up

```
make dac16
make test
```

`make dac16` draws every cell with the package and writes its GDS, its
schematic netlist, its extracted SPICE netlist and its LEF under build/.
Every file there is written by one Magic run, so `make -j` is safe: `dac16`
and `dac16_linear` load the `ucell` that layout/ucell.tcl saved
(`haa::usecell`) rather than draw it again, and make draws `ucell` first.
`make tia` does the same for `ota` and `isink`.
A cell that holds nwell gets a hidden LEF abstract (one obstruction for each
routing layer); a cell without nwell gets its full obstruction geometry, as
Magic 8.3.629 reads an unset rectangle in `lef write -hide` on such a cell
and can crash (haa::writelef gives the details).
`make test` runs the unit tests in Magic, then the ring and placement check
(`make ring-check`), draws the cells of the size list (`make sizes`), and
then runs `signoff run` on signoff/dac16.toml, signoff/sizes.toml and
signoff/tia.toml. A failing configuration does not stop the ones after it. Only a last line of `SIGNOFF PASS` from `signoff` means
signed off. `SIGNOFF OPEN` means that every failing item is on the list in
signoff/pending, which CI prints.
Among the unit tests, tests/build.test copies the project without build/
into build/tests and runs `make -j 8 dac16` there twice from an empty build
folder. Each run must write every netlist and placement table of cells/ and
the LEF of lef/ exactly as committed (about 25 s on 8 cores).

Other targets: `make sim CORNER=ss` runs the benches of signoff/dac16.toml
at one corner on the extracted netlists,
`make gradient-study` runs the inl bench on `dac16` and `dac16_linear` at
every corner and temperature and rewrites the tables of the gradient study,
`make snr-study` runs the snr bench at every corner, runs the loop on 200
drawn sets of cells outside the bench, and rewrites the tables and spectrum
of the SNR study,
`make ota-headroom` and `make sink-headroom` run the headroom benches of
`ota` and `isink` on their schematics at every corner and temperature,
apart from `signoff run`,
`make views` copies freshly written netlists and placement tables into cells/
and the LEF of `dac16` into lef/ for a commit, `make picture` draws
doc/dac16.png, and `make help` lists them all.

`make sim` reads its benches from signoff/dac16.toml. It leaves out
headroom, which probes operating points on the schematic only, and mc, which
`make mc` runs with its samples, and it runs primitives only at tt, the one
corner of rows mim_value and res_value. `CORES=3` limits the cores of
`make sim`, `make mc` and `make mc-long`.

`make mc N=40` runs the Monte Carlo bench with N fixed-seed samples at every
corner and temperature and writes its report to build/mc. The report prints
the figures of each point and judges rows unit_sigma and mc_inl at each
point only when every point has the samples that the specification asks for
(40), so a shorter run such as `make mc N=3` judges nothing. The output of
`signoff sim`, whose row lines judge whatever count it ran, goes to
build/mc/sim_mc.log. `make mc-long
N=500` runs N samples at tt and -40, 27 and 85 C outside CI and rewrites
doc/mc_long.rst and doc/mc_long.png. It takes about 40 minutes on 8 cores,
and its histogram needs matplotlib, which it installs from the registry into
a venv under build/. `signoff run` judges rows unit_sigma and mc_inl on the
same bench with 40 samples at each of the nine points, 360 runs, which take
about 10 minutes of its run on 8 cores.

`make ring-check` runs `haa::checkrings` and `haa::checkplacement` on
build/mag/dac16. The rings and the boxes they must close around come from the
fixed list tests/cases/dac16_rings.txt, not from the layout, so a ring that is
not drawn is reported missing. The quarters, their drain nodes, the heads and
the d and db pins are compared with cells/dac16.placement. The check prints
one line for each failure and exits non-zero on any.

## Tools

| Tool | Version | Use |
|---|---|---|
| Magic | 8.3 | drawing, extraction, DRC, LEF |
| netgen | 1.5 | LVS, through signoff |
| ngspice | 45 | benches, through signoff |
| Tcl | 8.6 with tcllib (tcltest) | the package and its tests |
| GNU make | 4 | the build |
| signoff | the machine's | the sign-off of every cell and row |
| sky130A | under `$PDK_ROOT` | the process kit |

`.ci/run` installs any of netgen, ngspice, Tcl, tcllib and make that is
missing, from Debian's packages (`netgen-lvs`, `ngspice`, `tcl8.6`, `tcllib`,
`make`). Debian serves ngspice 44, the nearest to 45, and netgen 1.5.133.
Debian 13 serves no Magic package, so a machine without Magic 8.3 on its path
stops with a message; the chip machines of this project have Magic 8.3.629.

## Layout

| Folder | Contents |
|---|---|
| tcl/haarow/ | the package, one file a primitive. verify/ holds the code that measures and checks (the ring and placement check, the placement-table reader, the INL and Monte Carlo arithmetic) and loop/ the behavioural loop. The loop and every verify/ file but check.tcl also load in plain tclsh |
| layout/ | one script a cell, drawn with the package, and the size list sizes.list |
| cells/ | schematic netlists and placement tables written by the primitives (generated, compared with each build) |
| benches/ | ngspice decks run by signoff, the inl and snr benches, Tcl commands that read the extracted netlist, and the ota bench, which runs the gain and slew decks |
| signoff/ | the sign-off configurations of dac16, of the size list and of tia, the copied specifications and the pending list |
| tests/ | tcltest files, cases/, fixtures/ and faults/ |
| lef/ | the LEF view of `dac16` (generated, compared with each build) |
| doc/ | the package's manual, datasheets, the design review table and studies |

## Package

| Command | Draws |
|---|---|
| `haa::unit DEVICE -w -l -nf -dummy` | one pfet_01v8 or nfet_01v8 with dummy fingers and its own body tap, or one pnp_05v5 of a kit emitter size in its base and collector rings |
| `haa::mim -c -type` | a cap_mim_m3_1 capacitor as a column of square units on one bottom plate |
| `haa::res -r -w -type` | a straight res_xhigh_po resistor of one of the kit's widths in a ptap guard ring |
| `haa::pair DEVICE -w -l -nf -dummy -place` | an nfet_01v8 differential pair as four quarters in a common centroid, wired |
| `haa::cell -src -casc -sw` | the unit cell: four source quarters, and a head of cascode and switch pair |
| `haa::bias -casc -weak -copy -mirror -fingers` | the bias without its replica quarters: replica cascode ending on iref, and the vcasc branch of a PMOS copy on iref, an NMOS diode and sink, and the vcasc diode |
| `haa::array -cell -n -place quadquad\|linear -dummies` | the quarter grid with its dummy ring and replica sites, the row of heads and their wiring, and the placement table |
| `haa::ring -type ntap\|ptap -around BOX` | a closed tap ring outside a box |
| `haa::route -bus -shield` | a bus of parallel tracks between two shield tracks, 20 um from the origin on m3 unless told |
| `haa::outdir FOLDER` | the folder for cells and netlists |

```
lappend auto_path /path/to/haarow/tcl
package require haarow
haa::outdir [file join $env(HOME) haarow-cells]
haa::unit pfet_01v8 -w 2 -l 0.15 -nf 2 -dummy 1 -name unit_pfet
haa::unit pnp_05v5 -name unit_pnp
haa::mim -c 1p -name mim1p
haa::res -type res_xhigh_po -r 6.25k -name res6k25
haa::cell -src {w 3 l 6} -casc {w 4 l 0.5 nf 2} -sw {w 2 l 0.15} -name ucell
haa::array -cell ucell -n 16 -place quadquad -dummies 1 -name dac16
load example
haa::ring -type ntap -around {0 0 10 10}
haa::route -bus {outp outn} -shield vss
```

The package runs in `magic -dnull -noconsole` started with the kit's
magicrc, from any folder. It is found through `lappend auto_path` with the
absolute path of the project's tcl/ folder, or with
`TCLLIBPATH=/path/to/haarow/tcl` in the environment. Loading it sets Magic's
units to microns, so that a box that `box values` returns is in um like every
length the primitives take. Each primitive draws its cell with Magic's paint
commands, saves it, and writes the cell's netlist from its parameters, so
that LVS compares two independent views. Cells and netlists go to the folder
that `haa::outdir` names. Until it is called, they go to a folder of the
process under the system's temporary folder, which `haa::outdir` with no
argument returns. Loading and drawing write nothing into the current folder
or the project, and only `make` writes the committed views. A device that is
not a kit device, a size outside the accepted range, an unknown option or a
missing value stops with an error that names it, before anything is drawn or
written. The accepted range of every option is in doc/haarow.rst.

`haa::ring` and `haa::route` without `-name` paint into the edit cell and join
whatever they overlap there, so a met1 wire that crosses a ring is shorted to
it, and a ptap ring over an n-well is a DRC error. Wires cross rings on met2
or above.

Each primitive also draws a small cell that is signed off on its own:
`unit_pfet`, `unit_nfet`, their `_min` variants at the kit's minimum size,
`unit_pnp`, `mim1p`, `res6k25`, `ucell_narrow` with the narrowest cascode,
`ring_ntap` and `ring_ptap` (each around a unit transistor whose body it
ties), `route_pair` (the default bus with a driver and a load on each track),
and `dac16_linear`, the array with linear placement.

## Passives

`haa::mim` and `haa::res` take their value with a SPICE suffix (`1p`,
`6.25k`) and size the device from the kit's typical combined models, which
they read from `$PDK_ROOT/sky130A/libs.tech/combined` at the time they draw,
so that the extracted cell lands on the value at corner tt. Signoff judges
`mim1p` and `res6k25` with the `primitives` bench (spec rows `mim_value` and
`res_value`).

A MiM unit of side s um gives 2 fF/um2 x (s + 0.15)^2, where the 0.15 um
width offset of the model holds the fringe at the cap's edge. The top plates
are joined by a 0.33 um metal4 strip down the middle of each unit, which
Magic extracts as 84.03 aF/um2 and 70.52 aF/um on each edge towards the
bottom plate, and that coupling is counted too. A value above the largest
unit (30 um, 1.82 pF) is split into equal units in one column.

A res_xhigh_po resistor of width w and length l (um) gives a head of
188.2 / (w - 0.056 + 1.41) ohm at each end and a body of
2000 (l - 0.0592) / (w - 0.056) ohm. The body is drawn 0.16 um shorter than
l, because Magic adds that length back when it extracts. Without `-w` the
width is 1.41 um.

| Cell | Drawn | By hand | Extracted, tt |
|---|---|---|---|
| `mim1p` | one unit, s = 22.17 um | 996.36 fF + 3.68 fF strip = 1.0000 pF | 0.99991 pF at 1 MHz |
| `res6k25` | w = 1.41 um, l = 4.2 um | 2 x 68.09 + 6116.40 = 6252.6 ohm | 6.2491 kohm at 0.1 V |

The pnp is a fixed device, and `-w` and `-l` must name one of the emitters
for which the kit has a device (0.68 um and 3.4 um square); without them the
smaller one is drawn.
