# haarow

haarow is a Tcl package of Magic layout primitives for matched current-cell
arrays on sky130A, and the blocks drawn with it. The first block is `dac16`,
the 16-cell cascoded PMOS current-cell array (10 uA a cell, 160 uA full scale)
of a 17-level second-order sigma-delta DAC. This release holds the unit cell
`ucell`, its bias cell `ubias`, the unit transistors `unit_pfet` and
`unit_nfet` and the tap rings `ring_ntap` and `ring_ptap`, the shielded output pair
`route_pair`; the array itself is
not drawn yet.

## Set-up

```
make dac16
make test
```

`make dac16` draws every cell with the package and writes its GDS, its
schematic netlist, its extracted SPICE netlist and its LEF under build/.
`make test` runs the unit tests in Magic, then the ring and placement check
(`make ring-check`), and then `signoff run signoff/dac16.toml`. Only a last
line of `SIGNOFF PASS` from `signoff` means signed off. `SIGNOFF OPEN` means
that every failing item is on the list in signoff/pending, which CI prints.

Other targets: `make sim CORNER=ss` runs every bench at one corner,
`make views` copies freshly written netlists into cells/ for a commit, and
`make help` lists them all. `make mc N=40` stops with a message until the
Monte Carlo bench exists.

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
| tcl/haarow/ | the package: `haa::unit`, `haa::cell`, `haa::ring`, `haa::route` and their helpers, and the ring and placement check |
| layout/ | one script a cell, drawn with the package |
| cells/ | schematic netlists written by the primitives (generated, compared with each build) |
| benches/ | ngspice decks run by signoff |
| signoff/ | the sign-off configuration, the copied specification and the pending list |
| tests/ | tcltest files, cases/, fixtures/ and faults/ |
| doc/ | datasheets, the design review table and studies |

## Package

```
lappend auto_path tcl
package require haarow
haa::unit pfet_01v8 -w 2 -l 0.15 -nf 2 -dummy 1 -name unit_pfet
haa::cell -src {w 3 l 6} -casc {w 4 l 0.5 nf 2} -sw {w 2 l 0.15} -name ucell
haa::ring -type ntap -around {0 0 10 10} -name ring_ntap
haa::route -bus {outp outn} -shield vss -from {0 0} -length 20 -name route_pair
```

The package runs in `magic -dnull -noconsole` started with the kit's
magicrc. Each primitive draws its cell with Magic's paint commands and writes
the cell's netlist from its parameters into `haa::netdir`, so that LVS
compares two independent views. A device that is not a kit device, a size
under the kit's minimum, an unknown option or a missing value stops with an
error that names it, before anything is drawn or written.

`haa::ring` draws a closed ntap or ptap ring outside a box, every layer at
least `-space` from it, and returns its outer and inner boxes and its four met1
bands. The tap is 0.48 um wide by default and at least 0.41 um. Without
`-name` the ring is painted into the edit cell and joins whatever it overlaps
there, so a met1 wire that crosses it is shorted to the ring, and a ptap ring
over an n-well is a DRC error.
