ota: amplifier of the current-to-voltage stage
=============================================

``ota`` is a two-stage Miller amplifier of nfet_01v8 and pfet_01v8. The
first stage is an NMOS input pair on a mirrored tail with a PMOS mirror load,
and the second a PMOS common-source stage on an NMOS sink. A cap_mim_m3_1
capacitor Cc from the first-stage output ``y`` in series with a
res_xhigh_po nulling resistor Rz closes the Miller loop around the second
stage. The bias is one reference current of 10 uA into ``ibias``, which a
diode of two fingers mirrors into the tail (eight fingers, 40 uA) and the
sink (32 fingers of twice the width, 320 uA). The input common mode is
0.9 V.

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

``signoff run signoff/tia.toml --only drc,lvs,pex,lef`` of 2026-12-23
passes drc, lvs, pex and LEF for ``ota`` (``isink`` was not drawn yet), with
a cell of 4351 um2 and 346 fF of wiring capacitance.
