ota: amplifier of the current-to-voltage stage
==============================================

``ota`` is a two-stage Miller amplifier of nfet_01v8 and pfet_01v8. The
first stage is an NMOS input pair on a mirrored tail with a PMOS mirror load,
and the second a PMOS common-source stage on an NMOS sink. A cap_mim_m3_1
capacitor Cc from the first-stage output ``y`` in series with a
res_xhigh_po nulling resistor Rz closes the Miller loop around the second
stage. The bias is one reference current of 10 uA into ``ibias``, which a
diode of two fingers mirrors into the tail (eight fingers, 40 uA by the
ratio) and the sink (32 fingers of twice the width, 320 uA by the ratio).
The input common mode is 0.9 V.

The cell is drawn by layout/ota.tcl with the package, and the same script
writes its schematic netlist, cells/ota.spice, one line a finger. Its limits
and benches are those of ``tia`` in signoff/tia.toml.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Index
     - Port
     - Direction
     - Description
   * - 1
     - vdd
     - supply
     - 1.8 V, on the m1 rail along the top edge
   * - 2
     - vss
     - supply
     - ground, on the m1 rail along the bottom edge
   * - 3
     - inp
     - input
     - non-inverting input (m2)
   * - 4
     - inn
     - input
     - inverting input (m2)
   * - 5
     - out
     - output
     - output (m3)
   * - 6
     - ibias
     - input
     - 10 uA reference current from vdd into the bias diode (m3)

The internal nets keep their names in the schematic, where the benches probe
them: ``tail`` (sources of the pair), ``x`` (diode side of the first stage),
``y`` (first-stage output) and ``cz`` (between Cc and Rz).

Devices
-------

.. list-table::
   :header-rows: 1

   * - Instances
     - Device
     - W / L (um)
     - Drawn as
     - Nets (d g s b)
   * - XMd_1..2
     - nfet_01v8
     - 5 / 1
     - one unit, one dummy finger at each end
     - ibias ibias vss vss
   * - XMt_1..8
     - nfet_01v8
     - 5 / 1
     - one unit, one dummy finger at each end
     - tail ibias vss vss
   * - XMs_1..32
     - nfet_01v8
     - 10 / 1
     - four units of 8, one dummy finger at each end
     - out ibias vss vss
   * - XMn_1..4, XMp_1..4
     - nfet_01v8
     - 10 / 3
     - ``haa::pair``, two quarters of 2 for each side, one dummy finger at
       each end of a quarter
     - x inn tail vss, y inp tail vss
   * - XMlx_1..4, XMly_1..4
     - pfet_01v8
     - 8 / 2
     - one unit each, one dummy finger at each end
     - x x vdd vdd, y x vdd vdd
   * - XMo_1..24
     - pfet_01v8
     - 10 / 0.5
     - three units of 8
     - out y vdd vdd
   * - XCc
     - cap_mim_m3_1
     - 22.17 / 22.17
     - ``haa::mim -c 1p``
     - top plate y, bottom plate cz
   * - XRz
     - res_xhigh_po_1p41
     - 1.41 / 2
     - ``haa::res -r 3k``
     - cz to out, body vss

Layout
------

The sinks stand in a row on the vss rail along the bottom, their drains and
gates carried to an ``out`` and an ``ibias`` track on m3 above them. The
input pair sits over the sinks on the left, its quarters placed as n p over
p n. Beside it on the right are the tail and the bias diode on a vss strip
of their own, with Cc above them and Rz beside Cc. The PMOS row stands in
one n-well under the vdd rail along the top: the x and y loads mirrored
about the centre line of the pair, their gates joined across it, then the
three output units. ``x`` and ``y`` run up from the pair to the loads on
two m2 lines either side of that centre line. ``y`` then continues on m3
under the PMOS row to the output gates and, through a via3, to the top
plate of Cc, and ``out`` is a 1 um m3 line from the sinks up the right edge
to the output drains. Metal3 of other nets keeps 1.34 um from Cc (capm.11).

The cell is 65.2 um x 66.6 um, and ``signoff run signoff/tia.toml`` of
2026-12-23 gives an area of 4351 um2 and 346 fF of wiring capacitance. The
units of ``haa::unit`` are one row each, and their boxes
alone take about 3130 um2 with Cc. Two amplifiers therefore take 8700 um2 of
the 15000 um2 that the area row allows for the whole of ``tia``, which
leaves about 6300 um2 for two sinks (2042 um2 each), two Rf, two Cf of about
3 pF and the guard rings. Drawing Cf and Cc over the transistors, as
``isink`` draws its capacitor, is the way to fit ``tia``.

Design
------

The limits that size the amplifier are the gain row (at least 60 dB at
outputs of 0.35, 0.9 and 1.45 V, loaded by Rf to 0.9 V) and the slew row (at
least 20 V/us in the inverting connection of gain -1). The stage itself
asks for a loop that settles to 0.5 LSB within two clocks (100 ns) with Cf
across Rf, and for an output that sinks or sources the 80 uA of Rf, the current into Cf on
a three-code step and the 1 pF load, about 120 uA, at 0.4 and 1.4 V.

The slew-rate relation of the reference paper (Modeling and simulation of a
Sigma-Delta digital to analog converter using VHDL-AMS, section II.D, eq. 5)
gives SR = Imax / C, with the tail current as Imax and Cc as C. The tail
current (37.5 uA at tt, 27 C, ``make ota-headroom`` of 2026-12-23) over Cc
(0.996 pF by the kit's model for 22.17 um square) bounds the slew rate at
37.7 V/us. That is near twice the row, because the output edge also waits
for node ``y`` and for the mirror's gate node ``x``. The same equation gives
the gain-bandwidth product as gm / (2 pi Cc). The 304 uS of the pair's side
(the same run) over Cc gives 48.6 MHz, the loop bandwidth that the
architecture's excursion estimate assumes.

The slew error of section III.C (eq. 12) is e_max = fs / (2 (nl - 1) SR) /
(nl - 1), with SR in full scales a second. Each output of ``tia`` spans
160 uA x 5.5 kOhm = 0.88 V, so the least slew rate of the sign-off run,
22.9 V/us, is 26.0 full scales a microsecond. With fs of 20 MHz and nl of 17
levels, e_max is 1.5e-3 of full scale (0.024 LSB), and the rms error of
eq. 11 is e_max / sqrt(3) = 0.87e-3. In the stage a step of three codes is
165 mV, which the amplifier slews in 7 ns of the 50 ns clock.

The damping of section III.B (eq. 9) is that of the stage without Cf, the
circuit of the paper, and it bounds the gain-bandwidth product from the
other side. Its natural frequency grows with the square root of A0 / tau,
the amplifier's gain-bandwidth, while 2 omega_n zeta stays near 1 / (Rf (2
C_in + C_h)), so a faster amplifier settles faster but rings more. With A0 =
3127 (the gain at 0.9 V in the hand check below), tau = A0 / (2 pi GBW) =
10.2 us, Rf = 5.5 kOhm, C_in = 0.31 pF (half the 0.614 pF gate capacitance of
one side of the pair, ``make ota-headroom`` at tt, 27 C), C_h = 0.5 pF for
the summing node and the terms of C_sc and R_on left out (under 2 %), the
natural frequency is 35 MHz and the damping factor 0.36. The 48.6 MHz were
kept for the settling and excursion rows of ``tia``. A stage with Rf alone
would then ring at every code step, so ``tia`` puts Cf across Rf, and the
value of Cf is chosen with ``tia``.

The second stage is class A. Its sink of 32 fingers is 320 uA by the
ratio and carries 338 to 361 uA at 0.9 V over the nine points, because its
drain sits above the diode's (``make ota-headroom`` of 2026-12-23). At an
output of 0.4 V, while it sinks 120 uA for the load, the output devices
therefore still carry over 200 uA and their gm holds the gain. One
amplifier draws 377 to 398 uA from vdd at 0.9 V, besides its 10 uA
reference, so the two of ``tia`` take about 800 uA of the 1000 uA of its
supply row. The nulling resistor Rz of 3 kOhm lies above 1 / gm of the
output stage (245 Ohm from 4086 uS at tt, 27 C), so the zero of the Miller
loop moves from the right half plane into the left, near 58 MHz. Its effect
on the phase margin of ``tia`` is judged with ``tia``.

Headroom
--------

The input common mode is 0.9 V, so the pair is NMOS (a PMOS pair would need
its source above vdd at ss, -40 C). The table holds the operating point at
an output held at 0.4 V while it sinks 120 uA and at 1.4 V while it sources
120 uA, on the schematic, from ``make ota-headroom`` run on 2026-12-23
(``signoff sim signoff/tia.toml ota_headroom --schematic --corner tt,ss,ff
--at temp=-40,27,85``). Voltages are in V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - Vgs of the pair
     - Tail Vds
     - Tail Vdsat
     - Tail margin
     - y at 0.4 V out
     - y at 1.4 V out
     - y range
     - Sink margin at 0.4 V
     - Output margin at 1.4 V
   * - ss
     - -40
     - 0.732
     - 0.168
     - 0.074
     - 0.095
     - 0.608
     - 0.541
     - 0.254 to 1.653
     - 0.321
     - 0.249
   * - ss
     - 85
     - 0.678
     - 0.222
     - 0.107
     - 0.115
     - 0.823
     - 0.736
     - 0.352 to 1.611
     - 0.287
     - 0.214
   * - tt
     - 27
     - 0.689
     - 0.211
     - 0.092
     - 0.120
     - 0.741
     - 0.663
     - 0.320 to 1.630
     - 0.303
     - 0.232
   * - ff
     - -40
     - 0.707
     - 0.193
     - 0.073
     - 0.121
     - 0.644
     - 0.577
     - 0.279 to 1.654
     - 0.323
     - 0.253
   * - ff
     - 85
     - 0.653
     - 0.247
     - 0.106
     - 0.142
     - 0.862
     - 0.775
     - 0.376 to 1.612
     - 0.289
     - 0.220

The y range runs from the tail voltage plus the Vdsat of the pair to vdd
less the Vdsat of the load. The first stage's output stays inside it with
at least 0.29 V to spare on each side. The pair needs 0.732 V of Vgs at ss,
-40 C and leaves the tail 0.168 V, 0.095 V above its Vdsat. This is the
tightest margin of the design. It is about five thermal voltages at -40 C,
where the tail works near weak inversion and its current depends on Vds
only through its output conductance, and it grows with temperature. The
NMOS pair therefore fits with pfet_01v8 and nfet_01v8, and no other
topology is needed. The table holds no mismatch, and the steps of the
summing node in ``tia``, which steer the tail to one side, are judged with
``tia``. At 1.4 V at ss, -40 C the output devices source 498 uA, 120 uA
for the load and the rest for the sink, which carries more at the higher
drain voltage.

Results
-------

Rows ota_gain and ota_slew on the extracted netlist, from ``signoff run
signoff/tia.toml`` run on 2026-12-23. The bench benches/ota.tcl runs two
decks, benches/ota_gain.sp and benches/ota_slew.sp, because the figures of
both rows belong to one bench named ``ota``. The gain deck holds the output
at each level with a servo through the inverting input whose loop is open
at 1 Hz, where the gain is read. The slew deck steps the input of the
inverting connection and reads each edge's 10 % to 90 % time.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - Gain at 0.35 V (dB)
     - Gain at 0.9 V (dB)
     - Gain at 1.45 V (dB)
     - Rising edge (V/us)
     - Falling edge (V/us)
   * - tt
     - -40
     - 68.60
     - 70.77
     - 70.26
     - 35.26
     - 26.78
   * - tt
     - 27
     - 67.44
     - 69.86
     - 69.40
     - 34.60
     - 26.38
   * - tt
     - 85
     - 66.40
     - 69.00
     - 68.52
     - 33.92
     - 25.84
   * - ss
     - -40
     - 69.65
     - 71.65
     - 70.92
     - 31.30
     - 23.85
   * - ss
     - 27
     - 68.55
     - 70.78
     - 70.08
     - 30.79
     - 23.45
   * - ss
     - 85
     - 67.55
     - 69.94
     - 69.19
     - 30.19
     - 22.92
   * - ff
     - -40
     - 67.08
     - 69.70
     - 69.46
     - 39.90
     - 31.22
   * - ff
     - 27
     - 65.82
     - 68.76
     - 68.60
     - 39.02
     - 30.57
   * - ff
     - 85
     - 64.72
     - 67.88
     - 67.71
     - 38.20
     - 29.85

The least gain is 64.7 dB (ff, 85 C, at 0.35 V, where the output sinks the
most current from Rf), against 60 dB. The row is judged at 1.8 V. At a
supply of 1.62 V, at ss, -40 C and at ff, 85 C, the gain with the output at
1.45 V falls below 60 dB, and this case is unmet. The least slew rate is
22.9 V/us (ss, 85 C), against 20 V/us. The falling edge is the slower at
every point, because the mirror load must then source the tail current into
``y``, and its gate node ``x`` carries the gates of both loads. The offset
without mismatch (figure offset_mv of the same run) is -0.42 to -0.72 mV.

ngspice reads the kit's res_xhigh_po without its temperature coefficient
(its body is a voltage-dependent resistor, and 5.5 kOhm reads 5495, 5499
and 5489 Ohm at -40, 27 and 85 C at tt), so Rf of the gain bench does not
fall when hot. With the model's coefficient (-1.47e-3 - 5e-7 rs, from
-2.32e-3 /K at ff to -2.47e-3 /K typical), Rf at ff, 85 C is 4043 to
4083 Ohm in place of 4669 Ohm. The gain deck with an ideal 4043 Ohm in
place of Rf, on the extracted netlist at ff, 85 C, gives 63.2 dB at 0.35 V,
still above 60 dB. That run took the gain deck of the sign-off run's folder
for ff, 85 C with XRf replaced by the ideal resistor, and was run once by
hand on 2026-12-23.

Hand checks
-----------

tests/ota.test runs both benches on the schematic at tt, 27 C and reads the
operating point of each group of fingers at an output of 0.9 V. The
figures below are those of ``make unit-tests`` of 2026-12-23.

The dc gain is the product of the two stages, gm of the pair's side p over
the conductance at ``y`` (its gds and that of the load) and gm of the output
stage over the conductance at ``out`` (its gds, the sink's and 1/Rf):
304.1 uS / (1.414 + 0.218) uS = 186.4 and 4087 uS / (32.4 + 29.3 + 181.8) uS
= 16.78, or 69.90 dB against 69.86 dB from the bench. The test allows 2 %
of the figure in dB.

The slew rate is bounded by the tail current over Cc, 37.53 uA / 0.996 pF =
37.7 V/us, and the bench reads 29.8 V/us (0.79 of the bound). The test
requires the bench between 0.6 and 1.0 of the bound, so that a factor of 2
either way fails. It cannot tell the edges apart (32.7 and 29.8 V/us both
lie inside), which the stand-in cases below cover.

tests/ota.test also runs both decks with behavioural amplifiers in place of
``ota``: gains that differ at the three outputs in each order report the
least, edges of 30 and 20 V/us in both orders report the slower, a gain of
59.9 dB and a slew rate of 19.9 V/us read as such, and an inverted, stuck or
undefined amplifier gives no figure. So does an output that clips at
1.15 V, whose shorter step would otherwise read faster than it slews.

Faults
------

signoff/tia.toml plants ``ota_tail_halved`` (tests/faults), which draws the
tail with four fingers in place of eight and writes the netlist to match, so
that the slew rate halves. ``signoff run`` requires it to fail ota_slew.
