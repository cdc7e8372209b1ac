Corner crossing study
=====================

The specification judges every row at tt, ss and ff, each with its matching
passive corner (ss with high resistance and capacitance, ff with low), at
1.8 V and at -40, 27 and 85 C. This study runs the benches of ``dac16``, of
``ucell`` with ``ubias`` and of the passive primitives once at corners that
the specification leaves out: slow devices cold and fast devices
hot, both at a supply of 1.62 V, and slow and fast devices with the passive
corner turned the other way. The corners are defined in
signoff/crossings.toml, which includes the sign-off configuration and adds
only corners, and every figure below comes from ``signoff sim
signoff/crossings.toml BENCH --corner CORNER`` on the extracted netlists (the
runs are named in each table). No row of the specification is judged at
these corners by CI.

.. list-table:: Corners of the study
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_low
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_passive_low
     - ss
     - 1.8 V
     - -40, 27 and 85 C
     - low
   * - ff_passive_high
     - ff
     - 1.8 V
     - -40, 27 and 85 C
     - high

``ota`` and ``isink`` are not in the tables of this study. At a supply of
1.62 V, at ss, -40 C and at ff, 85 C, the gain of ``ota`` with its output at
1.45 V falls below the 60 dB of row ota_gain, and this case is unmet.

Current cells and array
-----------------------

``dac16`` and ``ucell`` with ``ubias`` contain no kit resistor or capacitor,
and their wiring parasitics are extracted values that no corner changes. The
passive crossings therefore give exactly the figures of the ss and ff
corners of the sign-off run (full scale 159.84 to 159.94 uA, rout_ac at
least 128.3 MOhm, settling at most 0.641 ns, noise at most 15.33 nA). At the
low supply every row still holds, and every device of the cell and of the
vcasc branch of the bias stays saturated:

.. list-table:: At 1.62 V (``signoff sim signoff/crossings.toml fullscale rout settle noise --corner ss_cold_low --at temp=-40``, and the same for ff_hot_low at 85 C; margins from ``signoff sim signoff/crossings.toml headroom --schematic`` at the same points)
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_low
     - ff_hot_low
   * - full scale
     - 144 to 176 uA
     - 159.59 uA
     - 159.88 uA
   * - rout_ac
     - at least 5 MOhm
     - 73.4 MOhm
     - 29.3 MOhm
   * - rout_dc
     - at least 5 MOhm
     - 67.7 MOhm
     - 24.7 MOhm
   * - settling
     - at most 5 ns
     - 0.701 ns
     - 0.445 ns
   * - noise
     - at most 25 nA
     - 15.01 nA
     - 15.23 nA
   * - vcasc
     -
     - 0.071 V
     - 0.173 V
   * - iref (source gate)
     -
     - 0.140 V
     - 0.287 V
   * - source margin (Vsd less Vdsat)
     -
     - 0.036 V
     - 0.111 V
   * - cascode margin (Vsd less Vdsat)
     -
     - 0.058 V
     - 0.039 V
   * - vcasc sink margin (Vds less Vdsat)
     -
     - 0.034 V
     - 0.116 V
   * - vcasc diode current
     -
     - 1.95 uA
     - 2.20 uA

vcasc follows vdd down through its diode while the outputs stay at 0.9 V,
so most of the supply drop of 0.18 V falls on the cascode and the switch. The
vcasc diode (1/4.5) and the NMOS sink of its branch are sized so that the
0.11 V left at ss, -40 C and the 0.15 V left at ff, 85 C are shared between
the source and the cascode. At ss, -40 C vcasc is only 71 mV above ground,
and the sink stays saturated there because it is wide and short (2 x 8/0.5)
and runs in weak inversion, where its Vdsat is about 37 mV. With the first
bias, whose sink was an 8/4 device in moderate inversion, that sink ran in
triode at this point (55 mV against 81 mV) and the cascode was 7 mV into
triode at ff, 85 C.

A supply under 1.62 V would need a lower virtual ground, which the
current-to-voltage stage of the next release sets. The sink current still
falls by 11 % from 1.8 to 1.62 V at ss, -40 C (2.19 to 1.95 uA), through the
drain-induced barrier lowering of the short NMOS pair, which moves vcasc by
a few mV and no figure of the block.

Passive primitives
------------------

``mim1p`` and ``res6k25`` are judged by rows mim_value and res_value at tt
only, because their spread over the process is the kit's. Their values
follow the resistor and capacitor corner alone, so the passive crossings
give the same figures as the specification's corners with the same passive
corner.

.. list-table:: Passive values (``signoff sim signoff/crossings.toml primitives --corner tt,ss,ff,ss_passive_low,ff_passive_high,ss_cold_low,ff_hot_low``)
   :header-rows: 1

   * - Corner
     - Resistors and capacitors
     - mim_c_pf
     - res_kohm
   * - tt
     - typical
     - 0.9999
     - 6.249
   * - ss
     - high
     - 1.124
     - 7.183
   * - ff
     - low
     - 0.8828
     - 5.315
   * - ss_passive_low
     - low
     - 0.8828
     - 5.315
   * - ff_passive_high
     - high
     - 1.124
     - 7.183
   * - ss_cold_low (-40 C)
     - high
     - 1.124
     - 7.179
   * - ff_hot_low (85 C)
     - low
     - 0.8828
     - 5.307

The MIM capacitor moves by +12.4 and -11.7 % and the resistor by +14.9 and
-14.9 %, and temperature adds at most 0.2 % to the resistor. In the
current-to-voltage stage of the next release, the gain Rf times the cell
current therefore changes with the resistor corner, while the product of the
6.25 kOhm resistor and a MIM feedback capacitor moves by up to 29 %
(1.149 x 1.124) when both are high. That stage's benches must take the
passive corner from the kit and not assume it follows the devices.
