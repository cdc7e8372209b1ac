Design review
=============

These tables carry every finding of the review of the dac16 plan, the cases
of the second review of the plan, of the review of the next release and of
the review of the current-to-voltage stage, and the faults found while the
cells were built. Each finding names the test or run that covers it. A part
that is not built yet is marked as such, with the pending row that holds it
on signoff/pending.

Figures name their run. "Sign-off run" means ``signoff run
signoff/dac16.toml`` at this release, whose table is written to
build/signoff/dac16/spec/values.csv. "Study run" means ``signoff sim
signoff/dac16.toml BENCH`` on the extracted netlists, with the options given.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 1
     - Whole cells on a 4 x 4 grid leave a gradient INL of 0.019 to 0.041
       LSB at ff, -40 C, over the 0.02 LSB row, whatever the order.
     - high
     - Each cell source is four quarters, and ``haa::array -place
       quadquad`` puts them on point-symmetric sites, one in each quadrant.
       ``-place linear`` puts them together as a 2 x 2 block
       (``dac16_linear``).
     - tcltest placement-point-symmetric and placement-linear; sign-off run:
       drc and lvs of ``dac16`` and ``dac16_linear``, inl_steps and inl_sum
       in four directions (at most 0.245 mLSB), and the linear_placement
       fault, caught by inl_steps with 51.8 to 62.6 mLSB.
   * - 2
     - cascode_l_cut cannot fail rout_ac, because the long source alone keeps
       the cell far above 5 MOhm, and a source short enough to fall under it
       misses unit_sigma.
     - high
     - None in the design. The source is not shortened. The fault entry and
       its pending row stay, with the runs below.
     - The fault entry in CI, and the cascode fault runs below.
   * - 3
     - A delvto on the instance line of the kit's pfet is ignored without a
       warning, so the INL rows would read zero.
     - high
     - ``alter`` on the inner device, fingers classified by their nets, the
       applied span checked and one quarter compared with gm/I.
     - The inl bench (benches/inl.tcl): offset span 10.000 mV and a quarter
       ratio of 0.993 to 0.994 at every point of the sign-off run; tcltest
       inl-classify-delvto, inl-classify-unknown, inl-classify-count and
       inl-span-over, -under and -none.
   * - 4
     - With "c" extraction the two INL codings give one number for any
       input.
     - medium
     - ``dac16`` is extracted with "rc", and the placement check compares
       every quarter with the table.
     - Sign-off run: pex of ``dac16`` with 4186 wire resistors; the ring
       and placement check (tcltest ringcheck-swapped,
       ringcheck-missing-dummy); the inl rows on the "rc" netlist. The two
       codings agree within 0.4 uLSB even so, because the cells draw their
       current from vdd at every code and only its path to the outputs
       changes. The span and the hand check, not the codings, catch a
       doubled or missing gradient.
   * - 5
     - The behavioural loop drops a cell with pointers modulo 17, sums
       pointers in DWA and clips at OSR 8.
     - medium
     - Pointers modulo 16, DWA advanced by the code, the smallest OSR with
       an amplitude of at most 0.75, clips counted.
     - tcltest loop-dwa-full, loop-barrel-full, loop-dwa-three,
       loop-shaper-chosen, loop-shaper-osr8 and loop-eq1-textbook; the snr
       bench gives 57.37 dB against 58.00 dB at every corner (gap 0.63 dB).
       The clips expected just above an amplitude of 0.75 do not happen.
       The shaper first clips at 0.876194 (tcltest loop-shaper-last-clean
       and loop-shaper-first-clip), and loop-shaper-above is a listed miss.
   * - 6
     - A ring check that looks for the rings it finds passes with the ntap
       ring deleted.
     - medium
     - The expected rings and the boxes they must close around come from a
       fixed list, tests/cases/dac16_rings.txt. A missing or garbled list,
       or a listed ring with no geometry, fails.
     - The ring_deleted fault, caught in the sign-off run; tcltest
       ringcheck-missing-list, ringcheck-empty-list, the garbled-list
       cases, ringcheck-gap (12 um cut from the ntap ring) and
       ringcheck-no-ring.
   * - 7
     - A replica beside the grid moves every cell's overdrive under a
       gradient.
     - low
     - The replica quarters of the bias sit on four point-symmetric sites
       of the dummy ring of ``dac16`` (rows and columns 0, 4; 9, 5; 5, 0;
       4, 9), and the rest of the bias sits under the grid.
     - tcltest placement-replicas; sign-off run: lvs of ``dac16``, and the
       inl rows with the four replica quarters classified (vdd and
       xbias_ar) and offset at their sites.
   * - 8
     - The 200 fF of the settling row stands across an ideal source and
       does not change the figure.
     - low
     - The row is kept as specified. The settle bench also prints
       t_settle_rvg_ns with the virtual ground behind 1 kOhm, which gates
       nothing.
     - Sign-off run: t_settle_ns at most 0.641 ns (ss, -40 C);
       t_settle_rvg_ns at most 1.059 ns (ff, 85 C).

The review also found the following holding, and the sign-off run confirms
those that concern the cells built so far, now with the bias that draws the
reference out of the replica. Both methods of output resistance agree
within 7 % at every point (128.3 to 371.7 MOhm at 1 kHz, 128.1 to
349.9 MOhm from the slope). Headroom holds at all nine points, with the
source at least 0.069 V above its saturation voltage (ss, -40 C) and vcasc
between 0.222 and 0.335 V. One cell carries 9.991 to 9.997 uA, so 16 cells
give 159.85 to 159.95 uA. The first bias gave 202.5 MOhm at least, a source
margin of 0.124 V and 9.73 to 9.93 uA a cell. The gm/I of the source is
5.48 /V at tt, -40 C (headroom bench), which gives a current sigma of
0.38 % for one cell.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - The cells push current into a virtual ground at 0.9 V, so the
       current-to-voltage stage gives 0.9 V - 160 uA x 6.25 kOhm = -0.1 V
       at code 16 (0.025 V at code 14), below its own ground. outn does the
       same at low codes. Every dac16 row passes, because its benches hold
       the outputs with ideal sources. The case holds by this calculation;
       nothing was simulated, because the stage is not built.
     - high
     - Not built yet. An 80 uA sink from the same reference stands at each
       summing node, so that the output swings from 1.4 V to 0.4 V, and the
       rail_margin row of ``tia`` holds the output inside the rails at every
       code.
     - Not built yet: rail_margin of ``tia`` over codes 0 to 16, held by
       the pending rows ``tia:*`` and ``haarow:release:tia``.
   * - R2
     - The tile is to be signed off with a decoder that exists only as an
       XSPICE model, which can't be drawn, extracted or compared, and
       nothing planned drives the 32 d and db lines.
     - high
     - Not built yet. The rule is on the decoder's pending row: the decoder
       is a synthesized block of the kit's standard cells with the XSPICE
       model as its reference, and the switches are driven by ``drv16``, a
       drawn row of retiming flip-flops and d/db drivers (rows N2 and N3).
     - Planned in a later issue.

Review of the next release
--------------------------

A second review of the next-release plan found four cases. Each fix is in
the plan, and each rule is in the reason of the pending row of the part it
concerns (``haarow:release:tile``, ``haarow:release:decoder`` and
``haarow:release:tia``), where it stays until the part is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - N1
     - A transistor-level SNR bench of the tile (450 or more MOSFETs with
       "rc", about 50 time points a clock) takes 14 to 69 minutes for
       4,096 clocks at one corner and up to 9 hours for the loop's 32,768,
       so CI would time out.
     - high
     - CI runs a short transient of a 272-clock directed sequence at tt and
       two extreme corners, and checks each settled output against Rf (k
       I_unit - I_sink) and the selected cells at every clock. The
       transistor-level SNR runs outside CI, with its record length and run
       time written down.
     - Planned in a later issue.
   * - N2
     - At the design point the loop's codes run only from 1 to 15, so a
       decoder whose end pointer wraps at code 16 passes every bench, the
       routed gate-level decoder is never simulated, and a transparent latch
       passes a late decoder output straight to its switch.
     - medium
     - A directed sequence of every code 0 to 16 at every pointer 0 to 15,
       run with the loop's sequence on the Tcl selector, the XSPICE model
       and the routed netlist, with all 16 selections compared at every
       clock. Retiming is edge-triggered, with setup and hold checked at ss,
       -40 C, and the pointer has a reset.
     - Planned in a later issue.
   * - N3
     - Latches and drivers drawn inside ``dac16`` add pfets and dummy
       fingers that break the exact device classes of the inl bench (64
       quarters, 4 replica quarters, 32 dummies), so linear_placement would
       fail by a crash, and every d pin would end at a latch.
     - medium
     - The flip-flops and drivers form ``drv16``, a block of its own placed
       against the heads row, so ``dac16``, its inl bench and its placement
       check stay as they are.
     - Planned in a later issue.
   * - N4
     - With the feedback resistor alone against about 0.5 pF, the virtual
       ground jumps 39 to 48 mV for each code of a step, and the loop makes
       steps of two and three codes on a quarter of its clocks. Three codes
       (up to 144 mV) take the cascodes of the on cells to within 20 mV of
       the edge of saturation at ss, 85 C, where their margin is 0.163 V.
     - medium
     - A cap_mim_m3_1 across each feedback resistor: 2 pF gives about 17 mV
       a code and 5 pF about 10 mV, with its pole at 5 MHz for 5 pF.
     - Planned in a later issue.

Review of the current-to-voltage stage
--------------------------------------

The specification of ``tia`` (signoff/tia.limits.toml) was reviewed before
any part of the stage was built. ``ota`` and ``isink`` are now built and
signed off alone by ``signoff run signoff/tia.toml``; ``tia`` itself is not
drawn yet, and its rows are held by the pending rows ``tia:spec:ROW`` and
``haarow:release:tia``. The fourth case concerns ``dac16`` as built, and its
noise row is measured and met. "Tia run" below means ``signoff run
signoff/tia.toml`` of 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - T1
     - res_xhigh_po is 15 % high at ss and about 10 % higher again at
       -40 C, so a drawn 6.25 kOhm Rf is 7.9 kOhm there while the cell
       currents stay put. The output reaches 1.53 V at code 0, and with the
       MIM 11.6 % high as well the settling row caps Cf at 3.2 pF.
     - high
     - Rf is drawn near 5.5 kOhm (1.48 V and 0.36 V at ss, -40 C, and Cf up
       to about 3.7 pF). The output range is stated as 0.9 V +- 80 uA x Rf,
       and the gain of ``ota`` is taken at outputs of 0.35, 0.9 and 1.45 V.
     - Tia run: ota_gain at the three outputs, 64.7 to 69.6 dB (least of
       the three at each point). Not built yet: rail_margin and settle_out
       of ``tia`` at ss, -40 C, held by ``tia:spec:rail_margin`` and
       ``tia:spec:settle_out``. See T6 for the temperature coefficient.
   * - T2
     - A unity-gain follower stepped from 0.4 to 1.4 V moves the input
       common mode over a range that no single input pair covers at 1.8 V,
       so a slew row taken in that connection would be infeasible and unlike
       the stage's use.
     - high
     - Slew is measured in the inverting connection of gain -1, with the
       inputs at 0.9 V and 1 pF of load, the output stepping between 0.4
       and 1.4 V.
     - Tia run: ota_slew 22.9 to 31.2 V/us, the falling edge the slower
       at every point; tcltest ota-slew-* and ota-hand-slew.
   * - T3
     - An excursion row that steps only codes 5 to 11 passes a class-A
       output stage that slews on the steps at 13 to 16, where it sinks
       about 120 uA.
     - high
     - The steps are 0 to 3, 5 to 8, 8 to 11 and 13 to 16, each both ways.
     - The output stage of ``ota`` sinks 338 to 361 uA at 0.9 V and keeps
       at least 0.287 V above its Vdsat at 0.4 V while it sinks 120 uA
       (``make ota-headroom`` of 2026-12-23). Not built yet: vg_step, held by
       ``tia:spec:vg_step``.
   * - T4
     - At code 8 the bias noise of ``dac16`` cancels in the differential
       output, so a noise row taken there cannot see it. It adds coherently
       at codes 0 and 16, and the NMOS mirror in ``ubias`` gives most of
       it.
     - high
     - A noise row for ``dac16`` at the worst of codes 0, 8 and 16, and the
       noise row of ``tia`` at the worst of the same codes. The mirror
       between the reference and the replica is removed: the reference
       current is drawn out of the replica diode, and vcasc has a branch of
       its own.
     - Sign-off run: noise of ``dac16`` (benches/noise.sp) gives 14.9 to
       15.3 nA at codes 0 and 16 and 3.41 to 3.97 nA at code 8, against
       59.5 to 61.7 nA with the mirror; tcltest noise-hand-code8 and
       noise-hand-code16. The noise row of ``tia`` is not built yet and is
       held by ``tia:spec:noise``.
   * - T5
     - Near crossover the Miller output impedance is close to that of its
       load, so a loop gain found by a single break with a large inductor
       misloads the output pole, most at code 16.
     - medium
     - The loop gain is found by two-injection (Middlebrook or Tian) at the
       amplifier output.
     - Not built yet: phase_margin, with a hand check of one point against
       the overshoot of a closed-loop step, held by
       ``tia:spec:phase_margin``.
   * - T6
     - Found while building ``ota`` and ``isink``: ngspice reads the body of
       the kit's res_xhigh_po as a voltage-dependent resistor, without the
       model's temperature coefficient and without thermal noise (only the
       two heads are noisy). 5.5 kOhm reads 5495, 5499 and 5489 Ohm at -40,
       27 and 85 C at tt, and its noise from 1 kHz to 1 MHz is 1.50 uV
       against 9.54 uV of an ideal 5.5 kOhm (an operating point and a
       noise analysis in ngspice at tt of 2026-12-23, outside the benches). The model's coefficient is -1.47e-3 - 5e-7 rs, -2.47e-3 /K at the typical
       sheet resistance of 2000 Ohm, so the resistor is about 18 % high at
       -40 C and 13 % low at 85 C against 27 C, not the 10 % that T1
       assumed.
     - high
     - The kit's model cannot be mended here. The datasheets work the
       coefficient in by hand: the gain of ``ota`` with an ideal 4043 Ohm
       Rf at ff, 85 C (the typical coefficient, the heavier load) is
       63.2 dB, and the cascode of ``isink`` keeps
       0.233 V at ss, -40 C. The rail margin, settling and noise of ``tia``
       must add the same terms when they are built.
     - doc/ota.rst and doc/isink.rst. Not built yet: rail_margin,
       settle_out and noise, held by their ``tia:spec`` rows.
   * - T7
     - At 1.62 V (ss, -40 C and ff, 85 C), ``ota`` gains under 60 dB with
       its output at 1.45 V.
     - medium
     - None, as the specification judges the row at 1.8 V.
     - Unmet, in the corner crossing study.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - B1
     - Magic's ``load`` reads a cell saved by an earlier run, so a cell
       drawn again received the new drawing on top of the old one. In
       ``ubias`` this shorted vbias to vcasc through stale vias.
     - high
     - ``haa::fresh`` removes the saved copy before it loads a cell that is
       not in memory.
     - tcltest unit-redraw.
   * - B2
     - With a cascode narrower than about 0.62 um the switch pair hangs
       below the head's pin row, and outp, outn and node c were shorted.
     - high
     - The pin row of the head is placed below the lowest of the cascode
       and both switches.
     - Sign-off run: lvs of ``ucell_narrow`` (2 x 0.42 / 0.15 cascode) and
       of ``ucell``, which compares every port with pins.
   * - B3
     - A unit narrower than 0.44 um drew an n-well under its minimum width
       of 0.84 um.
     - medium
     - The well grows to its minimum width around a narrow diffusion.
     - Sign-off run: drc of ``unit_pfet_min``, ``unit_nfet_min`` (0.42 /
       0.15, two fingers and dummies) and ``ucell_narrow``, in the kit's
       KLayout deck and Magic's full rules.
   * - B4
     - The settle bench takes the on-current from the end of the on phase,
       so a tail still rising there lowered the target and a slow edge was
       reported as settled.
     - medium
     - The bench also refuses a figure when the mean current moves by more
       than 0.17 % between 15 and 16.9 ns, which is where a single
       exponential reaches the 1 % band only after 13 ns.
     - tcltest settle-drifting-rise (2.6 ns, refused) and
       settle-rise-inside (2.3 ns, figure given).
   * - B5
     - vcasc is a high-impedance node. One switching cell moves it by 5 to
       6 mV on the schematic, and 16 cells will share it in the array.
     - low
     - vcasc has a branch of its own, apart from the gate line. With all 16
       cells switching, vcasc is kicked by up to 7.4 mV and recovers within
       0.1 mV in about 42 ns, the gate line moves by less than 0.7 mV, and
       the output current settles within 1 % in 0.69 ns at worst, so no
       decoupling is added.
     - Kick bench, ``signoff sim signoff/dac16.toml kick`` at tt, 27 C and
       ss, -40 C (datasheet, All cells switching).
   * - B6
     - The head with its switch pair beside the cascode was 14.2 um wide, so
       a row of 16 heads came to about 232 um and put the block over the
       20000 um2 area limit.
     - medium
     - The switch pair stands on the cascode and shares its drain bar (node
       c). A head is 7.2 um wide, the row of 16 is 134.5 um, and
       ``dac16`` was 16012 um2 (16248 um2 with the bias of this
       release). rout was unchanged and the slower settling edge moved from
       0.638 to 0.633 ns.
     - Sign-off run: area of ``dac16``; drc and lvs of ``ucell`` and
       ``ucell_narrow``.
   * - B7
     - Magic exits with 0 after an error in a drawing script, and the make
       rule only asked that the GDS existed, so a failed drawing left the
       previous GDS in place to be signed off.
     - high
     - The rule deletes its GDS before it draws, so a failed script leaves
       no GDS and make stops.
     - No test of its own; any failing drawing script now stops
       ``make dac16``.
   * - B8
     - In ``ubias`` drawn from ``haa::bias``, the m1 gate strap of a
       replica quarter crossed the vcasc rail at the height of the
       cascode's gate via and shorted vbias to vcasc.
     - high
     - The rails are ordered replica drain, vbias, vcasc, so no quarter
       strap crosses the vcasc rail.
     - Sign-off run: lvs of ``ubias`` and ``dac16``.
   * - B9
     - The first switching order balanced squared distances counted in
       sites, but a site is 11.79 um wide and 5.76 um high, so a bowl
       weighs a column step four times as much as a row step.
     - low
     - The order balances squared distances in um.
     - tcltest sequence-by-hand and sequence-balanced. Under a bowl of
       10 mV the balanced order gives 20 to 24 mLSB on ``dac16``, against
       23 to 28 mLSB on ``dac16_linear`` (the gradient study, ``make
       gradient-study``).

Cascode fault runs
------------------

The fault cascode_l_cut cuts the cascode of ``ucell`` to L = 0.15 um. Its
entry asks for a failure of rout_ac, which the runs below show out of reach
in a design that meets unit_sigma. The fault's pending row stays. All runs
are on the extracted netlists of ``ucell`` and ``ubias`` unless stated, at
the nine points of the rows. The attempts were run on a copy of the
repository with layout/ucell.tcl edited as stated and ``make layout views``.

.. list-table::
   :header-rows: 1

   * - Run
     - Cascode
     - rout_ac, least (MOhm)
     - rout_dc, least (MOhm)
     - Where
   * - design (sign-off run)
     - 2 x 4 / 0.5
     - 128.3
     - 128.1
     - ff, 27 C
   * - attempt 1, the fault as written (sign-off run, faults)
     - 2 x 4 / 0.15
     - 25.2
     - 25.1
     - ff, 85 C
   * - attempt 2, the weakest legal cascode (study run of rout)
     - 2 x 0.42 / 0.15
     - 17.8
     - 17.3
     - ss, 85 C
   * - attempt 3, the source alone at 0.9 V (study run of source_alone,
       ``--corner ff --at temp=85``)
     - none
     - 19.08
     - 18.98
     - ff, 85 C

Attempt 1 at the other points gives 28.6 to 388 MOhm, with only 55 mV left
across the cascode at ff, 85 C. The design and attempt 1 are figures of the
sign-off run with the bias of this release; attempts 2 and 3 were run with
the first bias, whose lower vcasc left the cell sources about 0.05 V
further from the edge of saturation. Attempt 3 at the nine points gives 18.8 to
21.9 MOhm. The source devices of source_alone are written in the deck, so
they are schematic devices, while its ``ubias`` is extracted. The plan's
figures of 10.9 MOhm for the cut cascode and 7.8 MOhm for the source alone
were not reproduced: these runs give two to two and a half times more.

A length scan of the source alone at the same 72 um2 gate area, run once on
a scratch copy and not kept, crossed 5 MOhm at about L = 1.5 um (4.94 MOhm at
ff, 85 C). At L = 1 um (four quarters of 18 / 1) it gives 2.87 MOhm
at ff, 85 C, and its gm/I at tt, -40 C is 20.4 /V, so one cell has a current
sigma of 1.41 % against the 0.5 % of unit_sigma (study run of source_alone,
``--corner tt --at temp=-40``). The 12 / 6 source of the design has 5.66 /V
and 0.39 %. In that run the gm/I from a 1 mV gate step and the simulator's
operating-point value agree within 0.2 %.

Matching runs
-------------

The review expected a sigma of 0.38 % for the first cell against the mean
of all 16 at -40 C, and a chance of about 0.4 % that a 40-sample sigma reads
above the 0.5 % of unit_sigma. The sign-off run judges unit_sigma and mc_inl
with 40 fixed-seed samples at each of the nine points, 360 runs of the mc
bench in all. With the first bias, unit_sigma was 0.294 to 0.362 %. With
the bias of this release it is 0.366 to 0.450 %, worst at ff, -40 C, and no
sample's INL exceeds 0.0223 LSB against the 0.1 LSB of the stretch row
mc_inl. The rise is in the draws and not in the circuit: all nine points lie
21 to 24 % above the kit's law, the new netlist gives the same seeds other
devices, and 300 samples at tt, -40 C give 0.388 %, 6 % above the law. The
worst point is the fast corner, not the slow one: at -40 C the source has a
gm/I of 5.54 /V at ff and 5.42 /V at ss (schematic headroom bench,
``signoff sim signoff/dac16.toml headroom --schematic``), because the higher
mobility of ff leaves less overdrive at 10 uA. The source area was
therefore not grown. The datasheet's matching section gives the table of
the nine points.

``make mc-long N=500`` ran 500 samples at tt and -40, 27 and 85 C. Its report
is doc/mc_long.rst, with the histogram doc/mc_long.png:

.. include:: mc_long.rst

The pooled sigma takes every cell of every sample against its own sample's
mean, with 15 degrees of freedom a sample. It lies 3.8 to 6.5 % above the
kit's law (5.856 mV um over the root of the 72 um2 of a cell's source, times
gm/Id at the operating point of the schematic's headroom bench). Most of the
difference is the kit's mismatch model itself: the mismatch shifts delvto,
and a 1 mV shift of delvto moves the current 2.5 to 5.9 % more than gm/Id
predicts at tt (hand check of the gradient study), because the kit's
mobility term depends on Vth as well as on the overdrive. The report stops
if the ratio leaves a factor of 1.33, so a factor of 2 in either the bench
or the law is caught.

The INL arithmetic of the mc bench, written in ngspice's control language,
was compared once with the Tcl arithmetic of the inl bench: with mismatch
off (``signoff sim signoff/dac16.toml mc --samples 0 --corner tt --at
temp=27``) the mc bench prints 0.1473 mLSB, and the inl bench gives 0.1473
mLSB without a gradient at the same point (``make gradient-study``).
