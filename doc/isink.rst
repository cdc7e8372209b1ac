isink: 80 uA sink of the current-to-voltage stage
=================================================

``isink`` is a cascoded NMOS current sink of 80 uA that pulls half of the
full-scale current out of each summing node of ``tia``. It mirrors an
external 10 uA reference by 8:1 through a self-biased wide-swing cascode
mirror. The reference current enters the cascode gate node ``iref`` and
flows through the bias resistor ``XRb`` into the drain of the reference
cascode, which is also the gate of the reference mirror (node ``vb``). The
cascode gates therefore sit I R above the mirror gate, and both mirror
devices run at a drain voltage of I R plus the difference between the
gate-source voltages of mirror and cascode, about 0.5 V. The eight output
mirror fingers take their gate from ``vb`` through a res_xhigh_po and
cap_mim_m3_1 low-pass (node ``vf``), and the eight output cascode fingers
share the gate ``iref`` with the reference cascode. The reference and output
cascodes keep the 1:8 ratio too, so both mirrors see the same drain voltage
and the ratio holds without a systematic error.

The cell is drawn by layout/isink.tcl with ``haa::unit``, ``haa::res`` and
``haa::mim``, and writes its own schematic netlist, cells/isink.spice. Every
finger is its own instance in that netlist.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - Size
     - Drain, gate, source (or ends)
     - Role
   * - XMr_1
     - nfet_01v8
     - W 2 um, L 4 um
     - xr, vb, vss
     - reference mirror
   * - XMcr_1
     - nfet_01v8
     - W 8 um, L 1 um
     - vb, iref, xr
     - reference cascode
   * - XMo_1 to XMo_8
     - nfet_01v8
     - W 2 um, L 4 um each
     - xo, vf, vss
     - output mirror
   * - XMco_1 to XMco_8
     - nfet_01v8
     - W 8 um, L 1 um each
     - out, iref, xo
     - output cascode
   * - XRb
     - res_xhigh_po_1p41
     - L 21.63 um, 32.0 kOhm
     - iref, vb
     - cascode bias
   * - XRf1_1, XRf1_2
     - res_xhigh_po_0p35
     - L 16.975 um, 125.0 kOhm each
     - vb to fm, fm to vf
     - gate filter, 250 kOhm in series
   * - XCf1_1, XCf1_2
     - cap_mim_m3_1
     - 22.17 um square, 1.0 pF each
     - vf (top plate), vss
     - gate filter, 2.0 pF

Every body is tied to vss, and every resistor sits in a ptap ring on vss.
The resistances are the kit's typical values without bias.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - out
     - output
     - sinks 80 uA, held at 0.9 V by the amplifier's virtual ground
   * - iref
     - input
     - 10 uA reference current into the cell, from a source to vdd; the pin
       sits near 1.29 V (tt, 27 C), between 1.21 and 1.38 V over the corners
   * - vss
     - supply
     - ground, sources, bodies, rings and the bottom plate of the capacitor

Sizes
-----

The mirror is long and narrow (W/L of 0.5) so that it runs at a gm/I of
about 4.4 /V at 27 C. A low gm/I keeps the thermal noise current of the
eight output fingers near 2 pA/sqrt(Hz), and the 8 um2 of gate area of each
finger holds down its flicker noise. The price is a saturation voltage of
0.29 to 0.42 V, which the self-biased cascode can afford at 0.9 V. The
cascodes are wide and short (W/L of 8), so that their saturation voltage
stays near 0.1 V. Their gate-source voltage lies about 0.2 V under that of
the mirror, and this adds to I R on the mirror's drain.
The bias resistor sets the mirror's drain voltage and was chosen between
the two margins it trades: a larger value raises the mirror's margin at
ff, 85 C and lowers the cascode's at ss, -40 C.

Gate filter
-----------

The filter is 250 kOhm and 2.0 pF, which with the 0.4 pF of the output
gates gives a corner of 268 kHz at tt, 211 kHz at ss and 348 kHz at ff
(figure f_filter_khz of ``make sink-headroom``, run on 2026-12-23). The
resistor is taken at the top of the range because it costs little area
(two 0.35 um strips of 17 um), and the capacitor at the bottom of its range
because the 2 pF already takes half of the cell. The corner removes the
thermal noise of the reference finger from most of the band, which the
mirror would otherwise copy eight times into the output.

Note that the filter cannot remove the flicker noise of the reference
finger, most of which lies below the corner, and that it adds the thermal
noise of its own resistor. That noise is kT/C at the output gates, about
38 uV rms in the band with 2.4 pF, or 13 nA rms at the output with the
0.35 mS of the eight output fingers. ngspice does not see it, because the
kit models the body of res_xhigh_po as a voltage-dependent resistor, which
ngspice treats as noiseless and without the model's temperature coefficient
(only the two heads are noisy). Any noise figure of this cell must add this
term from a hand calculation.

Layout
------

The three mirror rows are stacked with the reference finger in the middle
row, centred under the output fingers: four output fingers below it and
four above, each row with a dummy finger at each end. The output cascode
(eight fingers) and the reference cascode stand above the mirror rows. The
capacitor lies over all the devices, which are wired on met1 and met2 only
below it, and the three resistors stand in a row on the right. The ports
are labelled in the top cell: ``out`` and ``iref`` on met2 at the upper
edge and ``vss`` on the met1 bus along the lower edge. The cell is 40.9 um
x 49.6 um, and ``signoff run`` reports an area of 2042.2 um2.

Headroom
--------

One sink with its output held at 0.9 V and an ideal 10 uA reference, on the
schematic netlist, from ``make sink-headroom`` run on 2026-12-23
(``signoff sim signoff/tia.toml sink_headroom --schematic --corner
tt,ss,ff --at temp=-40,27,85``). The saturation voltages are the model's
operating-point values, which can be probed only on the schematic. All
voltages are in V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - Mirror Vds
     - Mirror Vdsat
     - Mirror margin
     - Cascode Vds
     - Cascode Vdsat
     - Cascode margin
   * - ss
     - -40
     - 0.520
     - 0.294
     - 0.227
     - 0.380
     - 0.087
     - 0.293
   * - ss
     - 27
     - 0.563
     - 0.366
     - 0.198
     - 0.337
     - 0.110
     - 0.227
   * - ss
     - 85
     - 0.597
     - 0.424
     - 0.173
     - 0.303
     - 0.129
     - 0.174
   * - tt
     - -40
     - 0.476
     - 0.290
     - 0.186
     - 0.424
     - 0.086
     - 0.338
   * - tt
     - 27
     - 0.518
     - 0.361
     - 0.157
     - 0.382
     - 0.108
     - 0.274
   * - tt
     - 85
     - 0.551
     - 0.419
     - 0.132
     - 0.349
     - 0.127
     - 0.222
   * - ff
     - -40
     - 0.431
     - 0.286
     - 0.145
     - 0.469
     - 0.085
     - 0.384
   * - ff
     - 27
     - 0.472
     - 0.356
     - 0.116
     - 0.428
     - 0.107
     - 0.321
   * - ff
     - 85
     - 0.505
     - 0.414
     - 0.091
     - 0.395
     - 0.126
     - 0.269

At ss, -40 C the output cascode has 0.293 V to spare and the mirror 0.227 V.
The reference mirror's margin follows that of the output mirror within
1 mV at every point. The simulation holds XRb at its 27 C value at every
temperature, as the previous section explains. With the model's
temperature coefficient (-2.62e-3 /K at ss), XRb is 19 % higher at -40 C,
which by a hand calculation moves about 60 mV from the cascode to the
mirror and leaves the cascode 0.233 V. At ff, 85 C it is 12 % lower, and the
same calculation leaves the mirror about 0.06 V. The sink bench of the
sign-off run's folders, run again on 2026-12-23 with the length of XRb scaled by the same factors, gives
79.998 uA and 38.3 MOhm at ss, -40 C and 79.994 uA and 9.92 MOhm at ff,
85 C, inside both rows.

Results
-------

Rows sink_current and sink_rout on the extracted netlist, from ``signoff run
signoff/tia.toml`` run on 2026-12-23. The bench benches/sink.sp holds the
output at 0.9 V, prints the current it draws from that source and the
inverse of the current for 1 V of ac at 1 kHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - Current (uA)
     - Rout (MOhm)
   * - tt
     - -40
     - 79.998
     - 30.57
   * - tt
     - 27
     - 79.997
     - 23.48
   * - tt
     - 85
     - 79.995
     - 16.41
   * - ss
     - -40
     - 79.998
     - 35.42
   * - ss
     - 27
     - 79.997
     - 27.05
   * - ss
     - 85
     - 79.995
     - 18.26
   * - ff
     - -40
     - 79.999
     - 24.02
   * - ff
     - 27
     - 79.997
     - 18.09
   * - ff
     - 85
     - 79.995
     - 12.75

The limits are 78 to 82 uA and at least 5 MOhm. The current stays within
0.01 % of 80 uA, and the least output resistance is 12.75 MOhm (ff,
85 C). The same run passes drc, lvs, pex and lef of ``isink``.

Hand checks
-----------

tests/isink.test runs the sink bench on the schematic at tt, 27 C and
prints the operating point of one finger of each device. The figures below
are those of ``make unit-tests`` of 2026-12-23.

The netlist holds eight output mirror fingers for one reference finger, and
the sink current is 79.997 uA against eight times the 10 uA of the
reference, which agrees within 0.004 %. The test allows 0.5 %, and counts
the fingers of cells/isink.spice, so that a cell drawn with another ratio
fails.

The output resistance of a cascode is ro_c + ro_m + (gm_c + gmbs_c) ro_c
ro_m. Eight cascode fingers of gm 165.2 uS, gmbs 30.1 uS and gds 1.317 uS
give ro_c = 94.9 kOhm and (gm_c + gmbs_c) ro_c = 148, and eight mirror
fingers of gds 0.799 uS give ro_m = 156.5 kOhm. The sum is 23.46 MOhm
against 23.49 MOhm from the ac analysis, which agree within 0.2 %. The test
allows 10 %.

Faults
------

signoff/tia.toml plants ``sink_ratio_halved`` (tests/faults), which draws
the reference mirror with two fingers in place of one and writes the netlist
to match, so that the sink carries 40 uA; ``signoff run`` requires it to
fail sink_current.
