dac16: 16-cell current-steering array
======================================

``dac16`` is the PMOS current-cell array of a 17-level second-order
sigma-delta DAC. Sixteen ``ucell`` cells of 10 uA each steer their current to
``outp`` or ``outn``, so the full scale is 160 uA into outputs held near
0.9 V. Each cell source is four quarters of 3 / 6 um, and the quarters of
every cell sit on four sites that are point-symmetric about the centre of a
common grid, one in each quadrant, so that a linear gradient cancels in every
cell. A ring of dummy quarters surrounds the grid, four of its sites carry the
replica quarters of the bias, an ntap ring closes around the grid and the
heads, and a ptap ring around the NMOS mirror of the bias. The outputs run on
met3 between vss shield tracks.

The block is drawn by layout/dac16.tcl with ``haa::array -cell ucell -n 16
-place quadquad -dummies 1``, ``haa::bias``, ``haa::ring`` and ``haa::route``.
Its schematic netlist, cells/dac16.spice, and its placement table,
cells/dac16.placement, are written by the same run and compared with every
build. It is extracted with wire resistance ("rc").

.. image:: dac16.png

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer and edge
     - Description
   * - vdd
     - supply
     - m1, ntap ring
     - 1.8 V, sources and wells of the quarters, the vcasc diode
   * - vss
     - supply
     - m1, ptap ring; m3 shields
     - ground of the bias, the substrate and the output shields
   * - iref
     - input
     - m3, right edge
     - 10 uA reference current into the bias
   * - d1 .. d16, db1 .. db16
     - input
     - m2, top edge
     - switch drive of cell n, numbered in switching order; d low steers the
       cell to ``outp``
   * - outp, outn
     - output
     - m3, right edge
     - summed current, held near 0.9 V by the load

Floorplan
---------

The block is 142.4 um x 112.3 um (16012 um2, bounding box). From the bottom
up it holds the bias in its ptap ring, the vbias, replica and vcasc lines, the
source grid, a channel of 16 node-a lines, the row of heads, the ntap ring,
the output bus and the drive pins.

The grid has 10 x 10 sites at a pitch of 11.79 um x 5.76 um. Each site holds
one quarter (``ucell_src``), and every site column has a channel of six m2
tracks on its right: vbias, the node a of the four cells that have quarters in
that column, and the replica drain. The drain and gate of each quarter reach
their tracks on m1. Every row carries an m1 vdd rail across the channels into
the ntap ring on both sides, and one n-well covers the grid.

The table below shows the placement of cells/dac16.placement, with row 0 at
the bottom and column 0 at the left. Numbers are cells in switching order, R
is a replica quarter and a dot is a dummy quarter, whose gate, source, drain
and body are all tied to vdd.

::

    row  9 |  .  .  .  .  .  R  .  .  .  .
    row  8 |  . 15  5  3  7  7  3  5 15  .
    row  7 |  . 13  4  6 11 11  6  4 13  .
    row  6 |  . 10  2  9 14 14  9  2 10  .
    row  5 |  R  8  1 12 16 16 12  1  8  .
    row  4 |  .  8  1 12 16 16 12  1  8  R
    row  3 |  . 10  2  9 14 14  9  2 10  .
    row  2 |  . 13  4  6 11 11  6  4 13  .
    row  1 |  . 15  5  3  7  7  3  5 15  .
    row  0 |  .  .  .  .  R  .  .  .  .  .
               0  1  2  3  4  5  6  7  8  9

The lower left quadrant (rows 1 to 4, columns 1 to 4) fixes the placement,
and the other three quadrants are its mirror images about the two centre
lines, so each pair of quarters of a cell is point-symmetric about the
centre. The order within the quadrant is chosen one site at a time so that the
running sum of the squared distances from the centre stays as close as
possible to its mean, which keeps the partial sums small under a bowl-shaped
gradient. The four replica quarters sit on point-symmetric sites of the ring.

With ``-place linear`` (the cell ``dac16_linear``, which is drawn and checked
like ``dac16`` and is the array of the linear_placement fault) the four
quarters of each cell form a 2 x 2 block, and the blocks fill the grid in
raster order from the lower left corner.

Heads and wiring
----------------

The 16 heads stand in one row above the grid at a pitch of 8.49 um, in
switching order from left to right, each at least 1.27 um from its neighbours'
wells. The node a tracks of each cell rise from its two columns to a met3 line
of their own in the channel above the grid, and an m4 jumper takes each line
up to the head's node a bar. The vcasc line runs on met3 under the heads and
is fed from the bias through the channel of the last column.

The output bus runs on met3 above the ntap ring: vss, outp, outn and vss
tracks of 0.3 um at 0.5 um spacing, with the two shields strapped together
on m2 at the left end and fed with vss up the left edge from the ptap ring.
Each head's outputs rise to their tracks on m2. The drives d and db cross the
whole bus at right angles on m2 and end as ports at the top edge, so no drive
line runs beside an output.

Bias
----

The bias is ``ubias`` with its replica quarters moved onto the ring: the
replica cascode, the vcasc diode and the NMOS mirror in one row under the
grid (see the ucell datasheet). Its rails rise to the vbias and replica
lines under the grid and to the vcasc feed.

Results
-------

Rows of the specification on the extracted netlist with parasitics "rc", at
tt, ss and ff and at -40, 27 and 85 C, from ``signoff run
signoff/dac16.toml`` of this release.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Other end
   * - full_scale
     - 144 to 176 uA
     - 155.57 uA
     - ss, -40 C
     - 158.81 uA (ff, 85 C)
   * - unit_sigma
     - at most 0.5 %
     - 0.362 %
     - ff, -40 C, 40 samples
     - 0.294 % (ss, 85 C)
   * - inl_steps
     - at most 0.02 LSB
     - 0.255 mLSB
     - ff, -40 C, 0 degrees
     - 0.194 mLSB (ss, 85 C)
   * - inl_sum
     - at most 0.02 LSB
     - 0.255 mLSB
     - ff, -40 C, 0 degrees
     - 0.194 mLSB (ss, 85 C)
   * - area
     - at most 20000 um2
     - 16012 um2
     - bounding box
     -
   * - noise
     - at most 25 nA
     - 61.73 nA, missed
     - ff, 85 C, codes 0 and 16
     - 59.53 nA (ss, -40 C)

.. list-table:: Full scale (uA), all 16 cells steered to outp
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 85 C
   * - tt
     - 155.91
     - 157.52
     - 158.55
   * - ss
     - 155.57
     - 157.24
     - 158.29
   * - ff
     - 156.24
     - 157.81
     - 158.81

The full scale lies within 0.2 % of 16 times the current of a single cell in
the rout bench at every point (9.734 uA at ss, -40 C, which gives 155.74 uA),
so the array adds no error of its own at this level. In the same bench vbias
is 0.325 to 0.467 V and vcasc 0.169 to 0.281 V, and ``outn`` carries less
than 10 pA.

The INL rows come from the inl bench under a plane of Vth with 10 mV across
the outermost active source columns, turned to 0, 45, 90 and 135 degrees. Of
the worst figure, 0.166 mLSB is there without any gradient. The same bench
gives 52 to 64 mLSB on ``dac16_linear``, and the fault linear_placement, which
draws ``dac16`` with that placement, fails inl_steps with 64.5 mLSB at ff,
-40 C. The bench, the figures for every direction and a quadratic gradient
are in the gradient study (doc/study_gradient.rst).

Matching
--------

The kit's mismatch is switched on by signoff's samples (fixed seeds 1 to 40),
and the mc bench prints, once a sample, the deviation of the first cell of
the sequence from the mean of all 16 and the endpoint INL over codes 0 to 16.
The sign-off run judges both rows with the same 40 seeds at each of the nine
points. The gm/I of a source quarter comes from the headroom bench on the
schematic at the same points (``signoff sim signoff/dac16.toml headroom
--schematic --corner tt,ss,ff --at temp=-40,27,85``, the second step of
``make mc``), and the kit's law is 5.856 mV um over the root
of the 72 um2 of a cell's source, times that gm/I and the root of 15/16 for
the deviation from a mean that includes the cell itself.

.. list-table:: Matching, 40 samples a point (sign-off run)
   :header-rows: 1

   * - Corner
     - Temperature
     - unit_sigma (%)
     - Kit's law (%)
     - Worst mc_inl (LSB)
     - gm/I (1/V)
   * - tt
     - -40 C
     - 0.360
     - 0.376
     - 0.0246
     - 5.63
   * - tt
     - 27 C
     - 0.320
     - 0.331
     - 0.0220
     - 4.95
   * - tt
     - 85 C
     - 0.296
     - 0.302
     - 0.0203
     - 4.52
   * - ss
     - -40 C
     - 0.357
     - 0.372
     - 0.0244
     - 5.57
   * - ss
     - 27 C
     - 0.318
     - 0.327
     - 0.0218
     - 4.90
   * - ss
     - 85 C
     - 0.294
     - 0.299
     - 0.0201
     - 4.47
   * - ff
     - -40 C
     - 0.362
     - 0.380
     - 0.0248
     - 5.68
   * - ff
     - 27 C
     - 0.323
     - 0.334
     - 0.0221
     - 5.00
   * - ff
     - 85 C
     - 0.299
     - 0.305
     - 0.0205
     - 4.57

Every point meets the 0.5 % of unit_sigma, and every one of the 360
samples meets the 0.1 LSB of the stretch row mc_inl. The cold points are the
worst, and at -40 C the fast corner is slightly worse than the slow one,
because its higher mobility leaves less overdrive at 10 uA and so a higher
gm/I. The seeds are the same at every point, so the nine sigmas follow gm/I
closely (0.3625 / 0.3566 against 5.68 / 5.57 at -40 C) and lie 2 to 5 %
under the law, well inside the spread of a 40-sample sigma. ``make mc
N=40`` runs the same samples outside the sign-off and writes a pooled
report to build/mc.

The long run, ``make mc-long N=500`` at tt, gives a pooled unit sigma of
0.406 % at -40 C, 0.362 % at 27 C and 0.335 % at 85 C, and every one of the
1500 samples keeps its INL under 0.05 LSB (worst 0.025 LSB). The kit's law,
5.856 mV um over the root of the 72 um2 source times gm/Id, gives 0.388,
0.341 and 0.312 %. The report is doc/mc_long.rst, and the runs behind it are
in the design review (Matching runs). At corners outside the specification
(ss, -40 C and ff, 85 C at 1.62 V, and both passive crossings) every row of
the block still holds, as the corner crossing study
(doc/study_crossings.rst) records.

Noise
-----

The noise bench (benches/noise.sp) holds both outputs at 0.9 V, feeds
``iref`` from an ideal 10 uA source, which carries no noise, and reads the
current of ``outp`` minus that of ``outn`` through two current-controlled
voltage sources of 1 ohm. ngspice's noise analysis integrates it from 1 kHz
to 1.11 MHz at codes 0, 8 and 16, and the bench prints each code and the
worst of them. The sweep is linear, with 200 points, because a decade sweep
stops at its last point below 1.11 MHz (1 MHz at 20 points a decade, which
reads 5 % low for white noise). A code whose analysis fails or gives no
positive figure withholds the result.

.. list-table:: Output current noise from 1 kHz to 1.11 MHz, nA rms (sign-off run)
   :header-rows: 1

   * - Corner
     - Temperature
     - Codes 0 and 16
     - Code 8
   * - tt
     - -40 C
     - 59.85
     - 3.47
   * - tt
     - 27 C
     - 60.85
     - 3.75
   * - tt
     - 85 C
     - 61.45
     - 3.98
   * - ss
     - -40 C
     - 59.53
     - 3.45
   * - ss
     - 27 C
     - 60.55
     - 3.74
   * - ss
     - 85 C
     - 61.17
     - 3.97
   * - ff
     - -40 C
     - 60.15
     - 3.49
   * - ff
     - 27 C
     - 61.14
     - 3.77
   * - ff
     - 85 C
     - 61.73
     - 4.00

The design review gave 59 nA at code 16 (tt, 27 C). The bench with a
decade sweep of 20 points, which ends at 1 MHz, gives 59.20 nA there, and
60.85 nA over the whole band. The row is missed by a factor of 2.4 to 2.5
at every point. Every cell
copies the noise of vbias, so at codes 0 and 16 the 16 copies add coherently
in the differential output, while at code 8 eight of them go to each side
and cancel. What remains at code 8 is the cells' own noise. ``ubias`` takes
the reference into an NMOS diode and pulls 10 uA out of the replica with an
NMOS mirror, and the noise of the NMOS diode and mirror enters vbias
directly. By the hand estimate below, the replica's own channel noise is
about 0.9 nA of the 3.79 nA that each cell copies, so the NMOS side gives
about 95 % of the noise power at codes 0 and 16. The row stays on
signoff/pending until the bias is redesigned without a mirror in the noise
path.

Two hand checks run in the unit tests on the schematic netlists at tt,
27 C. At code 8 the bench gives 3.750 nA, against 3.460 nA from the channel
noise 4 k T (2/3) (gm + gmbs) of the 64 source quarters at their operating
points (test noise-hand-code8, which allows 25 %). The density at 1 MHz is
3.45 pA/sqrt(Hz), which over the band gives 3.64 nA, so flicker noise adds
about 3 %, and the other 5 % lies between the long-channel estimate and the
kit's noise model. At code 16 it gives 60.83 nA. The
replica's four quarters have a gm of 48.8 uS and vbias carries 77.7 uV rms,
so each cell copies 3.79 nA, and 16 coherent copies added in power to the
3.75 nA of code 8 give 60.80 nA (test noise-hand-code16, which allows 5 %).
With ideal elements in place of the array, 1 kOhm from ``outp`` to ground
reads its thermal noise within 0.1 %, 1 kOhm from ``outp`` to ``outn``
twice that, and the worst code is found whichever of codes 0, 8 and 16 is
the noisiest.

Sign-off items
--------------

In the same run ``dac16`` and ``dac16_linear`` pass drc in the kit's KLayout
deck and in Magic's full rules (density and fill are left to the finished
tile), lvs with pins and device sizes (144 devices and 37 ports), pex (1832
fF and 4186 wire resistors for ``dac16``) and lef (142.42 um x 112.31 um, 37
pins). The faults outp_outn_short (a met3 strap between the output tracks) and
metal_spacing_cut (the outn track 0.15 um from outp) are caught by lvs and
by drc.

Ring and placement check
------------------------

``make ring-check`` (also run by ``make test``) loads the drawn ``dac16`` in
Magic and checks it against two fixed inputs: the ring list
tests/cases/dac16_rings.txt and the committed placement table. Each listed
ring must close around its box. The check keeps only the ring's own tap and
contact layers of a flat copy, reads them back as rectangles and floods the
plane outward from the box, so a gap of any width is found. Every site of the
table must hold exactly one quarter: dummies with all terminals on vdd, each
cell's four quarters on one drain node that no other cell shares and that
leads through its cascode to the switches driven by its own d and db pins,
and the four replica quarters on the node of the bias's replica cascode. The
check takes about 1 s. The fault ring_deleted, which draws the block without
its ntap ring, fails it with "ntap ring around -10.125 0 124.405 84.52 is
missing".

On this machine (8 cores) ``make dac16`` takes 31 s from a clean tree, and
two runs of .ci/run on a clean clone took 1178 s and 1398 s. Of the
sign-off run, the spec check took 576 s and 656 s, most of it the 360 runs
of the mc bench, and the faults 518 s and 643 s, most of it the inl bench at
nine points under linear_placement.
