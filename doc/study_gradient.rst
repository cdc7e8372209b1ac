Gradient study of dac16
=======================

A linear gradient of threshold voltage across the source grid cancels in every
cell of ``dac16``, because each cell's four quarters sit on sites that are
point-symmetric about the centre of the active grid. The specification rows
inl_steps and inl_sum put a plane of Vth over the extracted block, with a
slope of 10 mV over the 82.53 um between the centres of the outermost active
source columns (columns 1 and 8 at a pitch of 11.79 um), turned to 0, 45, 90
and 135 degrees. Both rows allow 0.02 LSB of endpoint INL. On the sign-off
run the worst figure is 0.250 mLSB, about 80 times inside the limit. The same
bench on the linear placement gives 52 to 63 mLSB, so the linear_placement
fault is caught.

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

The extracted netlist has no device positions, so the bench cannot tell which
of a cell's four devices sits at which of its four sites. It gives the sites
to the devices in netlist order. To first order the cell current depends only
on the sum of its four offsets and on the sum of their squares, which no
reordering changes, and the "order probe" repeats the 0-degree run with every
cell's offsets moved on by one device. It differs from the 0-degree figure by
at most 3 uLSB (``make gradient-study``). The heads and the bias core take no offset: they hold no site
of the table, and a cascode's Vth moves the cell current only through the
source's output resistance.

Three figures keep the bench from passing by doing nothing. The applied
offsets, read back from ngspice, must span 10 mV within 1 % across the cell
quarters at 0 degrees. At the first quarter of the first cell, the current
change for its 0-degree offset must be within 20 % of gm/I times that offset,
with gm/I taken from a 1 mV step on all four quarters of the cell. And the
class counts must hold.

Results
-------

The tables below are written by ``make gradient-study``, which runs the inl
bench on ``dac16`` and on ``dac16_linear`` (the same block drawn with
``-place linear``) at every corner and at -40, 27 and 85 C. The bowl is a
quadratic Vth profile that rises by 10 mV from the centre of the active grid
to the centre of its corner sites. It gates nothing.

.. include:: study_gradient_tables.rst

The sign-off run (``signoff run signoff/dac16.toml``) judged the same nine
points on ``dac16``: inl_steps is 0.193 to 0.250 mLSB and inl_sum 0.193 to
0.250 mLSB, worst at ff, -40 C along the rows.

Of the worst figure, about two thirds is present without any gradient
(column "No gradient"). It comes from the drawn block and the second-order
terms of the square law, and the plane adds less than 0.1 mLSB. The two
codings agree to within 0.6 uLSB. The cells draw their current from vdd at
every code, only its path to the outputs changes, so the vdd drop does not
depend on the code and the stepped coding sees almost nothing that the summed
one misses.

Linear placement
----------------

With ``-place linear`` each cell's quarters form a 2 x 2 block and the blocks
fill the grid in raster order from the bottom left. Along 90 degrees the four
rows of blocks sit at -17.28, -5.76, 5.76 and 17.28 um from the centre, where
the plane's slope of 0.1212 mV/um gives -2.09, -0.70, 0.70 and 2.09 mV. At
code 8 the first two rows of blocks are on, and their offsets add to
4 x (-2.09) + 4 x (-0.70) = -11.17 mV. With gm/I of 5.04 /V (ss, 27 C) that
is 0.0563 LSB, against 0.0555 LSB from the bench. Along 0 degrees the first
row of blocks reaches -5.71 mV at code 2, or 0.0288 LSB by hand and
0.0282 LSB from the bench.

The fault linear_placement draws ``dac16`` itself with ``-place linear``.
The sign-off run catches it on inl_steps with 51.8 to 62.6 mLSB, worst at ff,
-40 C.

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
gradient-study``). The reference paper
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
change of one quarter is 0.99 at every point. At -40 C the operating-point
gm/Id is 5.4 to 5.5 /V, which matches the gm/I of the headroom bench that the
matching calculation uses.

Tests
-----

tests/inl.test runs the arithmetic on small netlists and tables in
tests/cases/ (inl_small.spice, inl_small.placement and their variants). It
holds the class counts, the netlist order of the sites, the plane and bowl
values against hand figures, the span at 10.09, 10.11 and 9.89 mV, the
endpoint INL of hand-made lists with the worst code first and last, the
hand-check ratio at 1.19, 1.21 and 0.79 and with the sign turned, and the
worst pick in both orders. A delvto on the instance line, a finger with an
unknown drain net, a cell with three quarters, a garbled netlist line and an
empty or garbled current list each stop.
