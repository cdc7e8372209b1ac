Gradient study of dac16
=======================

A linear gradient of threshold voltage across the source grid cancels in every
cell of ``dac16``, because each cell's four quarters sit on sites that are
point-symmetric about the centre of the active grid. The specification rows
inl_steps and inl_sum put a plane of Vth over the extracted block, with a
slope of 10 mV over the 82.53 um between the centres of the outermost active
source columns (columns 1 and 8 at a pitch of 11.79 um), turned to 0, 45, 90
and 135 degrees. Both rows allow 0.02 LSB of endpoint INL. On the sign-off
run of 2026-12-24 the worst figure is 0.245 mLSB, about 80 times inside the
limit. The same bench on the linear placement gives 52 to 63 mLSB, so the
linear_placement fault is caught.

The inl bench
-------------

The bench is benches/inl.tcl, run by signoff as a command once per corner
and temperature. It reads the extracted netlist that signoff simulates
(``dac16`` with "rc") and the placement table, and sorts every pfet by the
pair of its source and drain nets, in either order, with Magic's "rc" pieces
(``vdd__...``) taken as their net:

.. list-table::
   :header-rows: 1

   * - Class
     - Nets
     - Count in ``dac16``
     - Offset
   * - quarter of cell n
     - vdd and xN_a, gate iref, 3 / 6 um
     - 4 for each cell, 64
     - at its site
   * - replica quarter
     - vdd and xbias_ar, gate iref, 3 / 6 um
     - 4
     - at its site
   * - dummy quarter
     - vdd on all four terminals, 3 / 6 um
     - 32, the dummy sites of the table
     - at its site
   * - head of cell n
     - only the nets of that head (xN_a, xN_c, vcasc, dN, dbN, outp, outn)
     - 10 for each cell, from the cascode and switch sizes
     - none
   * - bias
     - only vdd, iref, vcasc, xbias_ar and xbias_nb
     - 6, the replica cascode with its dummies, the vcasc diode and the PMOS
       that feeds the vcasc branch
     - none

Each class must hold exactly its count, and a pfet that fits none stops the
bench. The replica quarters drain into the replica cascode, so their class is
vdd and xbias_ar and not vdd and iref.

The offset is written with ``alter`` on the device inside the kit's
subcircuit (``@m.xdac.xN.msky130_fd_pr__pfet_01v8[delvto]``), set to the
value that a first ngspice pass reads back plus the offset at the site. The
read-back holds the corner's Vth shift (-10.5 mV at ss for a 3 / 6 um device),
which a plain overwrite would lose. A delvto written on the instance line is
ignored by the kit's subcircuit, so a netlist with one stops the bench. After
each ``alter`` the bench reads the value back from ngspice and stops if it
differs from the one written by more than 1 nV.

Two codings give the INL. In the first, a DC sweep of one control source
steers the first k cells of the sequence to ``outp`` for every code k from 0
to 16. In the second, a sweep steers each cell alone, and the single-cell
currents are added in sequence order. Both are fitted through codes 0 and 16.
Outputs are held at 0.9 V and the bias takes an ideal 10 uA.

The heads and the bias core take no offset: they hold no site of the table,
and a cascode's Vth moves the cell current only through the source's output
resistance.

Four checks keep the bench from passing by doing nothing. The applied
offsets, read back from ngspice, must span 10 mV within 1 % across the cell
quarters at 0 degrees. Quarter 1 of the first cell is then offset alone by
its 0-degree offset, and every cell is steered to ``outp`` in turn. The first
cell's current must change by gm/I times that offset over four within 20 %,
with gm/I taken from a 1 mV step on all four quarters of the cell, and no
other cell's current may change by more than 1 % of that. And the class
counts must hold.

Device positions
~~~~~~~~~~~~~~~~

Each grid pfet takes the offset of the site where the extraction puts it.
Magic numbers the devices of an extracted netlist in an order of its own, so
neither the name of a device nor its place in the netlist tells which of a
cell's four quarters it is. The bench reads the resistance extraction that
signoff wrote for the same run (cells/CELL/rc/flat.res.ext in the run folder
or a folder above it). Each device line there holds a corner of the gate in
5 nm units and the nodes on the gate, body, source and drain. These nodes
are the "rc" pieces that the netlist writes after the net's name, without
the dot (``x6_a__w_6465_14896t14`` for node ``w_6465_14896.t14`` of net
``x6_a``). A pfet of the netlist is paired with the one extracted device that
carries its pieces, source and drain in either order, and a terminal on the
net's own node fits any piece. The pfet's site is the row and column of the
table's pitch grid that holds the gate corner, with the grid's lower left
corner at the origin of the cell, where ``haa::array`` draws it. In
``dac16`` every gate corner lies 1.32 um right of and 1.18 um above the
corner of its site.

The extraction is used because it is the one source that names the devices
of the simulated netlist. The layout scripts know every site but not the
names that Magic will give the devices, and a second extraction of the same
GDS numbers the pieces differently (one quarter's source was vdd piece t155
in one extraction and t159 in the next), so a position file from any other
extraction could not be matched to the netlist. The bench stops when:

- a pfet fits no extracted device or more than one,
- its width differs from the extracted one by more than 1 nm,
- its gate corner lies on no site of the table,
- two pfets sit on one site, or a site holds none,
- a pfet sits on a site of another cell or another kind.

The last check ties the drain nets of the extraction to the cells of the
table, so a grid drawn away from the origin or a table of another placement
also stops the bench.

Before the positions were read, the bench gave each cell's sites to its
devices in netlist order, and most quarters took the offset of another site
of their own cell. Linear gradients and the bowl are point-symmetric within a
quad-quad cell, so the error only moved the 0-degree figure at tt, 27 C from
0.215 mLSB (``signoff sim signoff/dac16.toml inl --corner tt`` of
2026-12-24) to 0.211 mLSB now. The "order probe", which repeated the
0-degree run with each cell's offsets moved on by one device, was blind to
the same symmetry and has been removed. The one-quarter check above takes its
place, since no symmetry hides an offset on one quarter alone.

Results
-------

The tables below were written by ``make gradient-study`` of 2026-12-24, which
runs the inl bench on ``dac16`` and on ``dac16_linear`` (the same block drawn
with ``-place linear``) at every corner and at -40, 27 and 85 C. The bowl is
a quadratic Vth profile that rises by 10 mV from the centre of the active
grid to the centre of its corner sites. It gates nothing.

.. include:: study_gradient_tables.rst

The sign-off run (``signoff run signoff/dac16.toml`` of 2026-12-24) judged
the same nine points on ``dac16``: inl_steps is 0.190 to 0.245 mLSB and
inl_sum 0.190 to 0.246 mLSB, worst at ff, -40 C along the rows.

Of the worst figure, about two thirds is present without any gradient
(column "No gradient"). It comes from the drawn block and the second-order
terms of the square law, and the plane adds less than 0.1 mLSB. The two
codings agree to within 0.7 uLSB in every direction. The cells draw their
current from vdd at every code, only its path to the outputs changes, so the
vdd drop does not depend on the code and the stepped coding sees almost
nothing that the summed one misses.

Linear placement
----------------

With ``-place linear`` each cell's quarters form a 2 x 2 block and the blocks
fill the grid in raster order from the bottom left. Along 90 degrees the four
rows of blocks sit at -17.28, -5.76, 5.76 and 17.28 um from the centre, where
the plane's slope of 0.1212 mV/um gives -2.09, -0.70, 0.70 and 2.09 mV. At
code 8 the first two rows of blocks are on, and their offsets add to
4 x (-2.09) + 4 x (-0.70) = -11.17 mV. With gm/I of 5.04 /V (ss, 27 C) that
is 0.0563 LSB, against 0.0555 LSB from the bench. Along 0 degrees the first
row of blocks reaches -5.71 mV at code 2, or 0.0288 LSB from a hand calculation and
0.0282 LSB from the bench.

The fault linear_placement draws ``dac16`` itself with ``-place linear``.
The sign-off run of 2026-12-24 catches it on inl_steps with 51.8 to
62.6 mLSB, worst at ff, -40 C.

The plan expected about 0.13 to 0.15 LSB for this fault. That figure assumed
rows about as far apart as columns. The drawn site is 11.79 um wide and
5.76 um high, because the 6 um gate length of a quarter runs along the rows,
and the slope is fixed per um, so across the rows the gradient is less than
half as steep per site.

Quadratic gradient
------------------

For the bowl, every quarter of a quad-quad cell sits at the same distance
from the centre, so the quad-quad placement does not cancel a quadratic
gradient; it only orders the cells. The switching sequence balances the
squared distances of the cells, and the bowl gives 19 to 23 mLSB on
``dac16`` against 22 to 27 mLSB on ``dac16_linear`` (``make
gradient-study`` of 2026-12-24). The reference paper
(section III.A) says the same: quad-quad placement cancels the errors of a
linear gradient, and the quadratic error remains. The Q2 random-walk switching
scheme is not among the project's references, so no published figure for it
is compared here.

Hand check
----------

The hand-check columns give the span of the applied offsets (10 mV at every
point), gm/I from the 1 mV step and gm/Id from the device's operating point.
The two gm/I values differ by 2 to 6 %, because the kit's mobility term
depends on Vth as well as on the overdrive, so a shift of delvto is not quite
a shift of the gate voltage. The ratio of the measured to the predicted
change of the probed quarter is 0.99 at every point, and no other cell moves
by more than 0.017 % of that change. At -40 C the operating-point gm/Id is
5.4 to 5.5 /V, which matches the gm/I of the headroom bench that the
matching calculation uses.

tests/inl.test runs the same check on the extracted ``dac16`` at tt, 27 C
with 10 mV on the quarter at row 1 column 3, which the table gives to cell 3
(tests inl-probe-cell, inl-probe-others and inl-probe-gmi, ``make
unit-tests`` of 2026-12-24). Cell 3 moves by 128.5 nA against 127.1 nA from
gm/I, and no other cell by more than 2.1 pA. The quarter's operating point
(|Vgs| of 1.405 V, |Vth| of 1.032 V) gives 2 / (|Vgs| - |Vth|) = 5.37 /V by
the square law, 5.5 % above the 5.087 /V of the 1 mV step. The square law
leaves out the fall of mobility with the gate field, which lowers gm/I, so a
hand figure a few percent high is expected. The simulator's gm/Id of the
quarter is 4.87 /V.

Tests
-----

tests/inl.test runs the arithmetic on small netlists and tables in
tests/cases/ (inl_small.spice, inl_small.placement and their variants). It
holds the class counts, the plane and bowl values against hand figures, the
span at 10.09, 10.11 and 9.89 mV, the endpoint INL of short worked lists with
the worst code first and last, the hand-check ratio at 1.19, 1.21 and 0.79
and with the sign turned, the change of the other cells at 0.99 and 1.01 %,
and the worst pick in both orders. A delvto on the instance line, a finger
with an unknown drain net, a cell with three quarters, a garbled netlist line
and an empty or garbled current list each stop.

The positions are tested on inl_sites.spice, the small array with an "rc"
piece on every grid terminal and its names out of site order, and a
resistance extraction in Magic's format that the test writes from the device
table inl_sites.devices. That table puts each device on its site and swaps
source and drain on every other line, and each failing case moves, drops,
widens or garbles one device of it or leaves out the scale line. The devices take the sites of the extraction and
not those of their names. A device above the grid, two devices on one site, a
site without a device, a quarter on a site of another cell, a replica quarter
on a dummy site, a width that differs, a device that the extraction lacks, a
device without pieces, a coordinate that is not a whole number, a device
before the scale line and a run folder without an extraction each stop.
