ucell: unit current cell
========================

``ucell`` is a cascoded PMOS current source of 10 uA with a PMOS switch pair
that steers the current to ``outp`` or ``outn``. The source is drawn as four
parallel quarters so that the array can spread each cell over four quadrants.
The cascode sits in an n-well tied to its own source (node a) and the switch
pair in a common n-well tied to their common source (node c), which removes
the body effect from both and lets the three stacked devices share the 0.9 V
between the supply and an output held at 0.9 V. ``ubias`` supplies the
source gate voltage (its node ``iref``, the cell's ``vbias``) and ``vcasc``
from one 10 uA reference current.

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
     - gate of the source quarters, from ``iref`` of ``ubias``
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

``ubias`` (layout/ubias.tcl) is a replica of the cell source (four 3/6
quarters) and cascode (2 x 4/0.5), whose drain is tied back to the source
gate. That node is the port ``iref``, and the 10 uA reference current is
drawn out of it, so the replica runs at the drain voltage of a cell source
and no other device stands between the reference and the gate line of the
cells. The cells take their source gate from ``iref`` directly.

``vcasc`` has a branch of its own. A PMOS of 3.5/7 with its gate on ``iref``
copies about a quarter of the cell current into an NMOS diode (2 x 8/0.5),
and an equal NMOS sink pulls that current out of a long PMOS diode (1/4.5)
from vdd, whose drain is ``vcasc``. The source-drain voltage of a cell source
is then the difference between the gate-source voltages of that diode and
the cascode, so it follows process and temperature and not the supply. The
NMOS pair is wide and short so that the sink runs in weak inversion and
stays saturated with ``vcasc`` as low as 70 mV (ss, -40 C at 1.62 V). The
copy is drawn at a length of its own, so that no check takes it for a source
quarter, and a kick on ``vcasc`` reaches ``iref`` only through the
gate-drain capacitance of the copy and of the replica cascode. Besides the reference, the bias
draws twice the current of the vcasc diode from vdd, about 4.5 uA at tt,
27 C (2.27 uA in the headroom bench).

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
     - 10 uA reference current, drawn out of the cell by a sink; the pin
       sits at the source gate voltage, 0.32 to 0.47 V at 1.8 V and 0.14 V
       at ss, -40 C and 1.62 V, which the sink must follow
   * - vcasc
     - output
     - cascode gate voltage for the cells

The replica cascode, the vcasc diode, the copy and the NMOS pair are drawn by
``haa::bias``, with three m2 rails on their left (replica drain, iref,
vcasc). In ``ubias`` the four replica quarters stand in a column beside the
rails. In ``dac16`` the same block sits under the source array and the
quarters sit on its dummy ring. The drawn bias cell is 39.8 um x 23.7 um
(941 um2, bounding box). Neither vcasc nor iref has a decoupling
capacitor. The kick bench of the ``dac16`` datasheet switches all 16 cells at
once and finds both lines quiet enough without one (``signoff sim
signoff/dac16.toml kick``, section "All cells switching"). The start-up and
the output noise that the bias sets are in the same datasheet.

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
     - iref
     - Cell current (uA)
   * - tt
     - -40
     - 0.297
     - 0.367
     - 0.123
     - 0.375
     - 0.158
     - 0.242
     - 0.335
     - 9.991
   * - tt
     - 27
     - 0.337
     - 0.440
     - 0.141
     - 0.374
     - 0.086
     - 0.277
     - 0.395
     - 9.996
   * - tt
     - 85
     - 0.367
     - 0.500
     - 0.154
     - 0.337
     - 0.062
     - 0.313
     - 0.452
     - 9.997
   * - ss
     - -40
     - 0.300
     - 0.369
     - 0.125
     - 0.333
     - 0.198
     - 0.222
     - 0.321
     - 9.991
   * - ss
     - 27
     - 0.341
     - 0.443
     - 0.143
     - 0.347
     - 0.110
     - 0.255
     - 0.381
     - 9.995
   * - ss
     - 85
     - 0.371
     - 0.505
     - 0.156
     - 0.319
     - 0.076
     - 0.289
     - 0.438
     - 9.997
   * - ff
     - -40
     - 0.294
     - 0.365
     - 0.122
     - 0.414
     - 0.121
     - 0.262
     - 0.348
     - 9.992
   * - ff
     - 27
     - 0.334
     - 0.437
     - 0.139
     - 0.394
     - 0.068
     - 0.298
     - 0.409
     - 9.996
   * - ff
     - 85
     - 0.364
     - 0.497
     - 0.152
     - 0.351
     - 0.052
     - 0.335
     - 0.467
     - 9.997

The source stays at least 0.069 V above its saturation voltage (ss, -40 C),
the cascode at least 0.163 V (ss, 85 C) and the vcasc sink of the bias at
least 0.185 V (ss, -40 C), from the margins that the headroom bench prints.
The cell current lies within 0.1 % of the reference, because the reference
flows through the replica itself and no mirror stands between them, so 16
cells give 159.84 to
159.94 uA against the full-scale limits of 144 and 176 uA. The gm/I of the
source is 5.42 to 5.54 /V at -40 C and 4.43 to 4.53 /V at 85 C, which with the
kit's threshold mismatch of 5.856 mV um over the square root of the 72 um2
gate area gives a current sigma of 0.38 % at -40 C. At a supply of 1.62 V
every device still saturates, as the corner crossing study records.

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
     - 128.3 MOhm
     - ff, 27 C
     - 371.7 MOhm
   * - rout_dc (inverse slope, 0.85 to 0.95 V)
     - at least 5 MOhm
     - 128.1 MOhm
     - ff, 27 C
     - 349.9 MOhm
   * - settle (slower edge, 1 % band)
     - at most 5 ns
     - 0.641 ns
     - ss, -40 C
     - 0.417 ns

The two output-resistance figures come from an AC and a DC simulation and
agree within 7 % at every point. The 200 fF of the settling row stands across the ideal 0.9 V
source and carries no current, so it does not change the figure. With the
virtual ground behind 1 kOhm (not part of the row) the cell settles in at
most 1.059 ns (ff, 85 C).
