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
heads, and a ptap ring around the NMOS pair of the bias. The outputs run on
met3 between vss shield tracks.

The block is drawn by layout/dac16.tcl with ``haa::array -cell ucell -n 16
-place quadquad -dummies 1``, ``haa::bias``, ``haa::ring`` and ``haa::route``.
Its schematic netlist, cells/dac16.spice, and its placement table,
cells/dac16.placement, are written by the same run and compared with every
build. It is extracted with wire resistance ("rc").

.. figure:: dac16.png

   The drawn ``dac16``, from ``make picture`` on the GDS that ``make dac16``
   built at commit 689f004 (KLayout with the kit's layer colours).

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
     - 10 uA reference current, drawn out of the block by an external sink;
       the pin is the gate line of every source quarter and sits at 0.32 to
       0.47 V at 1.8 V and at 0.14 V at ss, -40 C and 1.62 V, so the sink
       must hold its current down to 0.14 V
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

The block is 142.42 um x 114.09 um. The area row judges the figure
dac16.area_um2 of the sign-off's lvs check, 16248 um2, which is the bounding
box of every drawn layer of the GDS. The LEF gives 142.42 um x 113.97 um
(16232 um2), because its macro ends at the lowest metal and leaves out the
0.115 um by which the p+ implant of the ptap ring reaches further down (both
from ``signoff run signoff/dac16.toml --only lvs`` and ``make dac16`` of
2026-12-24). From the bottom
up it holds the bias with its ptap ring, the gate (iref), replica and vcasc lines, the
source grid, a channel of 16 node-a lines, the row of heads, the ntap ring,
the output bus and the drive pins.

The grid has 10 x 10 sites at a pitch of 11.79 um x 5.76 um. Each site holds
one quarter (``ucell_src``), and every site column has a channel of six m2
tracks on its right: the gate line, the node a of the four cells that have quarters in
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

The bias is ``ubias`` with its replica quarters moved onto the ring (see the
ucell datasheet). The reference current is drawn out of the replica's
diode node, which is the gate line of all 64 quarters and the port ``iref``,
so no device stands between the reference and the cells. The replica
cascode, the vcasc diode, the PMOS copy that feeds the vcasc branch and the
NMOS diode and sink of that branch stand under the grid. Their rails rise to
the gate and replica lines under the grid and to the vcasc feed, and the
gate line also runs on met3 to the ``iref`` pin at the right edge.

Results
-------

Rows of the specification on the extracted netlist with parasitics "rc", at
tt, ss and ff and at -40, 27 and 85 C, from ``signoff run
signoff/dac16.toml`` in .ci/run of 2026-12-24 at commit 2a77bd2.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Other end
   * - full_scale
     - 144 to 176 uA
     - 159.84 uA
     - ss, -40 C
     - 159.94 uA (ff, 85 C)
   * - unit_sigma
     - at most 0.5 %
     - 0.450 %
     - ff, -40 C, 40 samples
     - 0.366 % (ss, 85 C)
   * - inl_steps
     - at most 0.02 LSB
     - 0.245 mLSB
     - ff, -40 C, 0 degrees
     - 0.190 mLSB (ss, 85 C)
   * - inl_sum
     - at most 0.02 LSB
     - 0.246 mLSB
     - ff, -40 C, 0 degrees
     - 0.190 mLSB (ss, 85 C)
   * - area
     - at most 20000 um2
     - 16248 um2
     - GDS bounding box
     - 16232 um2 (LEF size)
   * - noise
     - at most 25 nA
     - 15.33 nA
     - ss, -40 C, codes 0 and 16
     - 14.91 nA (ss, 27 C)

.. list-table:: Full scale (uA), all 16 cells steered to outp
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 85 C
   * - tt
     - 159.84
     - 159.91
     - 159.94
   * - ss
     - 159.84
     - 159.91
     - 159.94
   * - ff
     - 159.85
     - 159.92
     - 159.94

The full scale lies within 0.02 % of 16 times the current of a single cell
in the rout bench at every point (9.991 uA at ss, -40 C, which gives
159.85 uA), so the array adds no error of its own at this level. The cell
current is within 0.1 % of the reference, because the reference flows
through the replica itself. In the same bench the gate line (``iref``) is
0.321 to 0.467 V and vcasc 0.222 to 0.335 V, and ``outn`` carries less than
10 pA.

The INL rows come from the inl bench under a plane of Vth with 10 mV across
the outermost active source columns, turned to 0, 45, 90 and 135 degrees. Of
the worst figure, 0.171 mLSB is there without any gradient. The same bench
gives 52 to 63 mLSB on ``dac16_linear``, and the fault linear_placement, which
draws ``dac16`` with that placement, fails inl_steps with 62.6 mLSB at ff,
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
     - 0.446
     - 0.366
     - 0.0221
     - 5.48
   * - tt
     - 27 C
     - 0.398
     - 0.326
     - 0.0201
     - 4.87
   * - tt
     - 85 C
     - 0.369
     - 0.299
     - 0.0188
     - 4.48
   * - ss
     - -40 C
     - 0.441
     - 0.362
     - 0.0219
     - 5.42
   * - ss
     - 27 C
     - 0.394
     - 0.322
     - 0.0199
     - 4.82
   * - ss
     - 85 C
     - 0.366
     - 0.296
     - 0.0186
     - 4.43
   * - ff
     - -40 C
     - 0.450
     - 0.370
     - 0.0223
     - 5.54
   * - ff
     - 27 C
     - 0.402
     - 0.329
     - 0.0203
     - 4.93
   * - ff
     - 85 C
     - 0.373
     - 0.303
     - 0.0190
     - 4.53

Every point meets the 0.5 % of unit_sigma, and every one of the 360
samples meets the 0.1 LSB of the stretch row mc_inl. The cold points are the
worst, and at -40 C the fast corner is slightly worse than the slow one,
because its higher mobility leaves less overdrive at 10 uA and so a higher
gm/I. The seeds are the same at every point, so the nine sigmas follow gm/I
closely (0.4498 / 0.4414 against 5.54 / 5.42 at -40 C), and all nine lie 21
to 24 % above the law. That offset is common to the nine points, so it
belongs to the 40 draws and not to a corner. ngspice takes the mismatch of
each device from the seed in the order of the netlist, and the extracted
netlist of this release has a different bias, so these are not the draws
that gave 0.294 to 0.362 % with the first bias. A run of 300 samples at tt,
-40 C (``signoff sim signoff/dac16.toml mc --corner tt --at temp=-40
--samples 300``) gives 0.388 %, 6 % above the law of 0.366 %, and the
500 samples of the long run below give 0.382 % for the same deviation. A 40-sample sigma
spreads by about 11 %, so the sign-off figure lies two of those above the
300-sample value. ``make mc N=40`` runs the same samples outside the
sign-off and writes a pooled report to build/mc.

The long run, ``make mc-long N=500`` at tt, gives a pooled unit sigma of
0.393 % at -40 C, 0.354 % at 27 C and 0.329 % at 85 C, and every one of the
1500 samples keeps its INL under 0.05 LSB (worst 0.026 LSB). The kit's law,
5.856 mV um over the root of the 72 um2 source times gm/Id, gives 0.378,
0.336 and 0.309 %. With the first bias the same run gave 0.406, 0.362 and
0.335 %. The report is doc/mc_long.rst, and the runs behind it are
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
     - 15.32
     - 3.43
   * - tt
     - 27 C
     - 14.96
     - 3.72
   * - tt
     - 85 C
     - 15.23
     - 3.96
   * - ss
     - -40 C
     - 15.33
     - 3.41
   * - ss
     - 27 C
     - 14.91
     - 3.71
   * - ss
     - 85 C
     - 15.18
     - 3.95
   * - ff
     - -40 C
     - 15.29
     - 3.45
   * - ff
     - 27 C
     - 14.99
     - 3.74
   * - ff
     - 85 C
     - 15.27
     - 3.97

Every point meets the 25 nA of the row, with 39 % to spare at the worst
(ss, -40 C). The bias noise reaches every cell alike, so at codes 0 and 16
the 16 copies add coherently in the differential output, while at code 8
eight of them go to each side and cancel, and what remains there is the
cells' own noise. With the reference drawn out of the replica diode, the
only noise that the cells copy is that of the replica itself. The first
release took the reference into an NMOS diode and pulled it out of the
replica with an NMOS mirror, whose noise entered the gate line directly and
gave 59.5 to 61.7 nA at codes 0 and 16.

Budget
~~~~~~

The budget below is a hand calculation at tt, 27 C from the operating point that
the noise hand checks print on the schematic. The four replica quarters carry
10 uA with gm = 48.8 uS, and gm + gmbs of four quarters is 61.0 uS (a
sixteenth of the 976 uS of the 64 cell quarters), so their channel noise
4 k T (2/3) (gm + gmbs) is 0.82 pA/sqrt(Hz). It flows into the replica's own
1/gm of 20.5 kOhm, which is loaded by the gates of all 68 quarters (about
100 fF each, two thirds of Cox W L, so 6.8 pF in all), and the gate line has
a pole at gm / (2 pi C) = 1.14 MHz. The pole follows gm, so with the gm/I of
the headroom run it lies near 1.27 MHz at ss, -40 C and 1.06 MHz at ff,
85 C. At tt, 27 C it shortens the 1.11 MHz band to an equivalent 0.89 MHz of
white noise.

.. list-table:: Noise budget at codes 0 and 16, tt, 27 C
   :header-rows: 1

   * - Source
     - Hand estimate
     - Simulated
   * - replica quarters, one cell's copy (0.82 pA/sqrt(Hz) over 0.89 MHz)
     - 0.78 nA
     - 0.88 nA
   * - the same, 16 coherent copies
     - 12.4 nA
     - 14.07 nA
   * - own channel noise of the 64 quarters (code 8)
     - 3.46 nA
     - 3.72 nA
   * - total, added in power
     - 12.9 nA
     - 14.58 nA (schematic), 14.96 nA (extracted)

The simulated copy is gm times the noise of the gate line, 18.0 uV rms over
the band against 15.9 uV from the thermal estimate, and the difference lies
in flicker noise and the other devices on the line, which the estimate leaves
out. A 1:1 replica at 10 uA therefore sets a floor of about 13 nA, under the
25 nA of the row, so the gate line is not filtered. A low-pass of a series
res_xhigh_po and a capacitor to vdd would not help within the area limit.
Below its corner the resistor's own noise adds to the gate line, and over
all frequencies it leaves kT/C there, which the 16 cells (781 uS of gm in
all) turn into less than the replica's 12.4 nA only for C well above
16 pF. That is a MIM capacitor of over 8000 um2, nearly half of the block's
area limit, for a gain that the row does not need.

Hand checks
~~~~~~~~~~~

Two hand checks run in the unit tests on the schematic netlists at tt,
27 C. At code 8 the bench gives 3.717 nA, against 3.459 nA from the channel
noise of the 64 source quarters at their operating points (test
noise-hand-code8, which allows 25 %). At code 16 it gives 14.58 nA. The
replica's four quarters have a gm of 48.8 uS and the gate line carries
18.03 uV rms, so each cell copies 0.880 nA, and 16 coherent copies added in
power to the 3.717 nA of code 8 give 14.55 nA (test noise-hand-code16,
which allows 5 %). With ideal elements in place of the array, 1 kOhm from
``outp`` to ground reads its thermal noise within 0.1 %, 1 kOhm from
``outp`` to ``outn`` twice that, and the worst code is found whichever of
codes 0, 8 and 16 is the noisiest.

All cells switching
-------------------

The kick bench (benches/kick.sp) drives all 16 cells from one d and db pair,
with 100 ps ramps, to ``outp`` at 10 ns and back to ``outn`` 2 us later,
with the outputs held at 0.9 V and 200 fF on each. It reports the peak
deviation of ``iref`` and ``vcasc`` from their level before the edge, the
time from the 50 % point of the drive until each line stays within 0.1 mV of
its final level (a shift of 0.05 % in the cell current on ``iref``), and the
time until the output current of the array stays within 1 % of its final
value. All cells are equal and switch together, so the last figure is also
the settling time of the first cell.

.. list-table:: All 16 cells switching (``signoff sim signoff/dac16.toml kick --corner tt,ss --at temp=27,-40``, two of its four points)
   :header-rows: 1

   * - Figure
     - tt, 27 C, on / off
     - ss, -40 C, on / off
   * - kick on iref
     - +0.36 / +0.47 mV
     - +0.47 / +0.63 mV
   * - iref back within 0.1 mV
     - 0.07 / 0.08 ns
     - 4.87 / 0.20 ns
   * - kick on vcasc
     - +4.0 / +7.3 mV
     - +4.2 / +7.4 mV
   * - vcasc back within 0.1 mV
     - 43.3 / 42.2 ns
     - 41.8 / 40.2 ns
   * - output current within 1 %
     - 0.58 / 0.37 ns
     - 0.69 / 0.41 ns

The gate line hardly moves. Its kick is feedthrough during the ramp that
cancels itself, because the gate line carries 6.8 pF and the replica holds
it at 20 kOhm, and the vcasc branch reaches it only through the gate-drain
capacitance of the copy and of the replica cascode. vcasc takes the kick
of the 16 cascodes and recovers with a time constant of about 11 ns, and its
kick does not reach the output current, which settles as fast as that of a
single cell in the settle row.

Start-up
--------

The start-up bench (benches/startup.sp) ramps vdd from 0 V to its value in
1 us with all 16 cells steered to ``outp``. The reference is present from
the start as a 10 uA sink that needs about 0.1 V across it, because an ideal
current source would pull ``iref`` far below ground while vdd is low. The
bench reports the time from the end of the ramp until the output current
stays within 1 % of its final value, and gives no figure if the current has
not started or is still moving in the last microsecond.

.. list-table:: Start-up, time to 1 % after the end of the ramp in ns (``signoff sim signoff/dac16.toml startup --corner ss,ff,tt --at temp=-40,85,27``)
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 85 C
   * - tt
     - 329
     - 20
     - 291
   * - ss
     - 358
     - -89
     - 277
   * - ff
     - 299
     - 133
     - 298

A negative time means that the current is within 1 % before the ramp ends.
The final current is 159.83 to 159.94 uA, the full scale of the sign-off
run. The extracted cells differ by 0.012 % (sigma, SNR study), so the array
current within 1 % stands for every cell's.

The bias always starts, because the reference itself pulls the replica on.
The slowest points take 280 to 360 ns, a few time constants of the gate line
(6.8 pF against the replica's 1/gm of 20 kOhm, about 140 ns).

Sign-off items
--------------

In the same run ``dac16`` and ``dac16_linear`` pass drc in the kit's KLayout
deck and in Magic's full rules (density and fill are left to the finished
tile), lvs with pins and device sizes (140 devices and 37 ports), pex (1825
fF and 4064 wire resistors for ``dac16``) and lef (142.42 um x 113.97 um, 37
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

On this machine (8 cores) ``make dac16`` takes 27 s from a clean tree (on
2026-12-24). .ci/run on a clean clone of commit 2a77bd2 took 2277 s, and in
its sign-off run of ``dac16`` the spec check took 1123 s and the five faults
844 s.
