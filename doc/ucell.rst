ucell: unit current cell
========================

``ucell`` is a cascoded PMOS current source of 10 uA with a PMOS switch pair
that steers the current to ``outp`` or ``outn``. The source is drawn as four
parallel quarters so that the array can spread each cell over four quadrants.
The cascode sits in an n-well tied to its own source (node a) and the switch
pair in a common n-well tied to their common source (node c), which removes
the body effect from both and lets the three stacked devices share the 0.9 V
between the supply and an output held at 0.9 V. ``ubias`` supplies ``vbias``
and ``vcasc`` from one 10 uA reference current.

The cell is drawn by ``haa::cell -src {w 3 l 6} -casc {w 4 l 0.5 nf 2} -sw {w
2 l 0.15}`` (layout/ucell.tcl), with the sizes kept in layout/sizes.tcl,
which the replica in ``ubias`` reads as well. Its schematic netlist,
cells/ucell.spice, is written by the same command from its parameters. A
test compares the replica lines of cells/ubias.spice with the source and
cascode lines of cells/ucell.spice.

Three variant cells hold the primitives at their size limits and are signed
off beside the real ones: ``unit_pfet_min`` and ``unit_nfet_min`` (0.42 /
0.15, two fingers with a dummy at each end) and ``ucell_narrow`` (cascode of
2 x 0.42 / 0.15, which hangs the switch pair below the cascode's source
bar).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 1.8 V, source well and sources of the quarters
   * - vbias
     - input
     - gate of the source quarters, from ``ubias``
   * - vcasc
     - input
     - gate of the cascode, from ``ubias``
   * - d, db
     - input
     - complementary switch drive, 0 to 1.8 V; d low steers to outp
   * - outp, outn
     - output
     - steered current, held near 0.9 V by the load

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - W / L (um)
     - Fingers
     - Body
   * - source
     - 3 / 6
     - four quarters of one finger, in parallel
     - vdd
   * - cascode
     - 4 / 0.5
     - 2, one dummy finger at each end
     - own well at node a
   * - switch p, switch n
     - 2 / 0.15
     - 1 each, one dummy finger at each end
     - common well at node c

Dummy fingers have gate, source and drain on one net and are dropped by LVS.
The cascode and the switch pair form the head of the cell. The pair sits on
top of the cascode, its sources on the cascode's drain bar (node c), so that
the head is only as wide as the pair and 16 heads fit in a row over the
source array of ``dac16``. The outputs and the drives leave the head on m1
at its top edge, and node a and vcasc at its bottom edge. The drawn cell is
17.4 um x 22.6 um (394.4 um2, bounding box).

Bias cell
---------

``ubias`` (layout/ubias.tcl) takes the reference current at ``iref`` into an
NMOS diode and mirrors it into two sinks. The first sink draws 10 uA from a
replica of the source (four 3/6 quarters) and the cascode (2 x 4/0.5), whose
drain is tied back to the source gate. The replica source therefore runs at
the same drain voltage as a cell source, and its gate voltage is ``vbias``.
The second sink draws 2.5 uA through a long PMOS diode (1/5) from vdd, whose
drain is ``vcasc``. The source-drain voltage of a cell source is then the
difference between the gate-source voltages of that diode and the cascode,
so it tracks process, temperature and supply. All NMOS devices are 8/4 and
have their bodies at vss. The bias draws 22.5 uA.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.8 V and ground
   * - iref
     - input
     - 10 uA reference current, flowing into the cell
   * - vbias, vcasc
     - output
     - gate voltages for the cells

The replica cascode, the vcasc diode and the NMOS mirror are drawn in one row
by ``haa::bias``, with three m2 rails on their left (replica drain, vbias,
vcasc). In ``ubias`` the four replica quarters stand in a column beside the
rails. In ``dac16`` the same row sits under the source array and the
quarters sit on its dummy ring. The drawn bias cell is 68.7 um x 24.2 um
(1666 um2, bounding box). The vcasc node is high
impedance. One switching cell moves it by 5 to 6 mV on the schematic, and
the current still settles within the row. The array will put 16 cells on it,
so decoupling of vcasc and vbias is to be simulated with ``dac16``.

The noise of the NMOS diode and mirror reaches vbias, and all 16 cells of
``dac16`` copy it, so the bias sets the output noise of the array at codes 0
and 16 (61.7 nA at worst, against the 25 nA of the noise row). The figures
are in the noise section of the ``dac16`` datasheet.

Headroom
--------

One cell steered to ``outp`` at 0.9 V with ``outn`` at 0.9 V and the bias
from an ideal 10 uA reference. Voltages and currents are from the rout bench
on the extracted netlists in ``signoff run signoff/dac16.toml`` of this
release. Saturation voltages and gm/I are operating-point values that can be
probed only on the schematic, from ``signoff sim signoff/dac16.toml headroom
--schematic --at temp=-40,27,85``. All voltages are in V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - Source Vdsat
     - Source Vsd
     - Cascode Vdsat
     - Cascode Vsd
     - Switch Vsd
     - vcasc
     - vbias
     - Cell current (uA)
   * - tt
     - -40
     - 0.293
     - 0.418
     - 0.122
     - 0.326
     - 0.156
     - 0.191
     - 0.340
     - 9.755
   * - tt
     - 27
     - 0.334
     - 0.494
     - 0.140
     - 0.321
     - 0.085
     - 0.224
     - 0.399
     - 9.854
   * - tt
     - 85
     - 0.365
     - 0.556
     - 0.154
     - 0.283
     - 0.062
     - 0.257
     - 0.455
     - 9.918
   * - ss
     - -40
     - 0.296
     - 0.423
     - 0.124
     - 0.282
     - 0.195
     - 0.170
     - 0.327
     - 9.734
   * - ss
     - 27
     - 0.337
     - 0.499
     - 0.142
     - 0.293
     - 0.108
     - 0.200
     - 0.385
     - 9.837
   * - ss
     - 85
     - 0.369
     - 0.561
     - 0.156
     - 0.263
     - 0.076
     - 0.232
     - 0.441
     - 9.901
   * - ff
     - -40
     - 0.291
     - 0.415
     - 0.121
     - 0.366
     - 0.120
     - 0.213
     - 0.353
     - 9.775
   * - ff
     - 27
     - 0.332
     - 0.489
     - 0.138
     - 0.343
     - 0.068
     - 0.247
     - 0.412
     - 9.872
   * - ff
     - 85
     - 0.362
     - 0.550
     - 0.152
     - 0.298
     - 0.051
     - 0.282
     - 0.469
     - 9.934

The source stays at least 0.124 V above its saturation voltage (ff, -40 C)
and the cascode at least 0.107 V (ss, 85 C). The cell current is 0.7 to 2.7 %
low, mostly from the drain voltage difference in the NMOS mirror of the bias,
so 16 cells give 155.7 to 158.9 uA against the full-scale limits of 144 and
176 uA. The gm/I of the source is 5.57 to 5.68 /V at -40 C and 4.47 to 4.57 /V
at 85 C, which with the kit's threshold mismatch of 5.856 mV um over the
square root of the 72 um2 gate area gives a current sigma of 0.39 % at
-40 C.

Results
-------

Worst figures over tt, ss and ff at -40, 27 and 85 C on the extracted
netlists, from ``signoff run signoff/dac16.toml`` of this release.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Best
   * - rout_ac (impedance at 1 kHz)
     - at least 5 MOhm
     - 202.5 MOhm
     - ss, 85 C
     - 800.0 MOhm
   * - rout_dc (inverse slope, 0.85 to 0.95 V)
     - at least 5 MOhm
     - 192.6 MOhm
     - ss, 85 C
     - 750.7 MOhm
   * - settle (slower edge, 1 % band)
     - at most 5 ns
     - 0.633 ns
     - ss, -40 C
     - 0.416 ns

The two output-resistance figures come from an AC and a DC simulation and
agree within 7 % at every point. The 200 fF of the settling row stands across the ideal 0.9 V
source and carries no current, so it does not change the figure. With the
virtual ground behind 1 kOhm (not part of the row) the cell settles in at
most 1.060 ns (ff, 85 C).
