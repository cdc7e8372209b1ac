SNR study of the sigma-delta loop
=================================

The behavioural loop rebuilds the system study of the reference paper
("Modeling and simulation of a Sigma-Delta digital to analog converter using
VHDL-AMS", sections II.A, II.B, III.A and IV) in Tcl, and feeds it with the
single-cell currents of the extracted ``dac16``. It answers two questions:
whether the loop reaches the SNR of equation 1 with the drawn cells, and how
much the cells' mismatch costs with each selector. The stretch row snr_gap
allows 3 dB between equation 1 and the loop with DWA and extracted currents.
At every corner the gap is 0.63 dB (57.37 dB against 58.00 dB).

The loop
--------

The loop code is in tcl/haarow/loop/ and loads in Magic with the package and
in plain tclsh.

.. list-table::
   :header-rows: 1

   * - Part
     - Procedure
     - Behaviour
   * - input
     - ``haa::sine``
     - a coherent sine of 32768 clocks at bin 127, centred on code 8, with
       16 bits below a code
   * - noise shaper
     - ``haa::shaper``
     - second-order error feedback, Y = X + (1 - z^-1)^2 E (equation 3), on
       integers; each word is rounded to a code and limited to 0 .. 16, and
       the error fed back is taken after the limiter; clipped words are
       counted
   * - selector
     - ``haa::selections``
     - normal (from cell 0), barrel shift (from the clock count modulo 16)
       or DWA (from a pointer that each code moves on by itself, modulo 16)
   * - cells
     - ``haa::readcurrents``, ``haa::output``
     - each selected cell adds its own current, read from a current file in
       the placement table's switching order
   * - spectrum
     - ``haa::fft``, ``haa::powers``, ``haa::snr``
     - radix-2 FFT with the mean taken off; SNR of the signal bin against
       every other bin of 1 .. N / (2 OSR), harmonics included
   * - theory
     - ``haa::solveeq1``, ``haa::eq1``, ``haa::eq7``
     - equations 1 and 7 of the paper

The paper's modulo-nl counters (equation 4) would run modulo 17 here, but the
array has 16 cells, so every pointer runs modulo 16. A pointer modulo 17 leaves
one cell out at code 16. DWA moves its pointer by the code, which is what
data-weighted averaging needs, and not by the sum of earlier pointers that
equation 4 prints.

Equation 1 is solved for 58 dB with 17 levels and a second-order loop. OSR is
the smallest integer at which the amplitude stays at or below 0.75 of half
the range, so the shaped words keep clear of the limiter. This gives OSR 9
and an amplitude of 0.6930, and equation 1 recomputed from that pair gives
58.00 dB. At OSR 8 the amplitude would be 0.930, and the limiter clips 181
of 32768 words there. The textbook form of equation 1, with (nl - 1)
squared, reads 57.47 dB for the same pair, 0.53 dB lower, and the gap is
taken against equation 1 as printed.

The snr bench
-------------

benches/snr.tcl runs once at each corner as a signoff command on the
extracted ``dac16`` with "rc". One ngspice sweep steers each cell alone to
``outp`` (held at 0.9 V) and writes the 16 currents, less the current at code
0, to a current file. A second sweep does the same with the kit's mismatch
switched on at a fixed seed (seed 1), which gives one Monte Carlo set of
weights. The loop then runs with every selector on both sets, and the bench
prints snr_db (DWA, extracted), snr_eq1_db, snr_gap_db and the other figures
of the table below. The Monte Carlo figures gate nothing.

Results
-------

The table is written by ``make snr-study``, which runs the bench at tt, ss
and ff (27 C) and draws the spectrum below from the tt run.

.. include:: study_snr_tables.rst

.. image:: study_snr.png

With the extracted currents the cells differ by only 0.012 % (sigma), so
every selector gives the loop's own 57.37 dB, the same as 16 equal cells.
The 0.63 dB gap to equation 1 belongs to the loop and the FFT, not to the
cells: equation 1 assumes white quantization noise of uniform density.

With the Monte Carlo set (one draw of 16 cells with a sigma of 0.45 %, where
the kit's law gives 0.33 % at 27 C) the normal order loses 0.74 dB. Its
spectrum shows the harmonics of the static INL and a raised floor in the
band. Barrel shift loses 0.22 dB, and DWA less than 0.01 dB, because DWA
moves the mismatch error out of the band with a first-order high-pass shape.
The draw depends on the order of the devices in the extracted netlist, so
the bias of this release gave a different set of 16 cells from the first
one, which lost 1.6 dB in the normal order.

Equation 7 against the loop
---------------------------

Equation 7 gives the sigma of the output error for code K as sigma(cell)
times the root of K over 2 root nl. With the Monte Carlo set's sigma, the
mean code of the record (8.0) and all of the error counted in the band, it
leaves 44.0 dB at tt, or 43.9 dB with the noise of equation 1 added (column
"Eq. 1 with eq. 7"). That is 12.6 dB below the 56.6 dB that the loop gives
with the normal order. Two terms account for most of the difference.
The factor 1 / (2 root nl) is 1.94 times the 1 / 16 that a full scale of 16
cells gives, which is 5.8 dB. And the part of each code's error that grows
linearly with the code is a gain error, which costs no SNR, while the
endpoint INL of a random walk at mid-scale has half the variance of the walk
itself, another 3 dB. The rest comes from the sine, which spans codes 2.5
to 13.5 only, so a straight line fits its stretch of the walk more closely. Equation 7 is therefore a pessimistic bound for one fixed set of
cells.

The paper's figure 8 plots SNR against cell mismatch with equation 7 as its
theoretical curve, and its figure 7 plots SNR against the op-amp's slew
rate. The copy of the paper holds neither figure's data points, so no point
of either is compared here. The loop models no op-amp, which corresponds to
the high slew-rate end of figure 7, where the paper reports that the system
follows equation 1. The paper's text does not name the selector of its
figure 8.

Tests
-----

tests/loop.test holds the selectors by hand (normal, barrel shift with its
wrap, DWA), code 16 giving all 16 cells at every DWA pointer and at every
barrel clock, a constant code 3 using each cell exactly 3 times in 16 clocks
under DWA, the shaper on constant words, zero clips at the chosen amplitude,
clips at 0.93, the FFT against a direct DFT on 16 samples, the SNR of a tone
a tenth of the signal (20 dB), equation 1 solved for 58 dB (OSR 9, 0.6930)
and at OSR 8 (0.930), the 0.53 dB of the textbook form, equation 7 by hand,
and garbled, short or missing current files, each of which stops.

One case is a listed miss. The plan expected the limiter to clip just above
an amplitude of 0.75, but the shaper first clips at 0.89 (7 words in 32768),
so loop-shaper-above, which asks for clips at 0.76, fails and is printed as a
listed miss by the test run. The 0.75 bound stays as the design margin.
