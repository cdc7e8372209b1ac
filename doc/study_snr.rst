SNR study of the sigma-delta loop
=================================

The behavioural loop rebuilds the system study of the reference paper
("Modeling and simulation of a Sigma-Delta digital to analog converter using
VHDL-AMS", sections II.A, II.B, III.A and IV) in Tcl, and feeds it with the
single-cell currents of the extracted ``dac16``. It answers two questions:
whether the loop reaches the SNR of equation 1 with the drawn cells, and how
much the cells' mismatch costs with each selector. The stretch row snr_gap
allows 3 dB between equation 1 and the loop with DWA and extracted currents.
At every corner the gap is 0.63 dB (57.37 dB against 58.00 dB, ``make
snr-study`` of 2026-12-24).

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

The paper's modulo-nl counters (equation 4) would run modulo 17 here, but
the array has 16 cells, so every pointer runs modulo 16. A pointer modulo 17
leaves one cell out at code 16. DWA moves its pointer by the code, which is
what data-weighted averaging needs, and not by the sum of earlier pointers
that equation 4 prints.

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
and ff (27 C) and draws the spectrum below from the tt run. The figures of
this section and the next come from ``make snr-study`` of 2026-12-24 unless
another run is named.

.. include:: study_snr_tables.rst

.. image:: study_snr.png

With the extracted currents the cells differ by only 0.012 % (sigma, column
"Extracted sigma", 0.0119 to 0.0122 % over the corners), so every selector
gives the loop's own 57.37 dB, the same as 16 equal cells. The 0.63 dB gap
to equation 1 belongs to the loop and the FFT, not to the cells, because
equation 1 assumes white quantization noise of uniform density.

The bench's Monte Carlo set is one draw of 16 cells with a sigma of 0.45 %,
where the kit's law gives 0.336 % at tt, 27 C (``make mc-long N=500`` of
2026-12-23). With it the normal order loses
0.74 dB, and its spectrum shows the harmonics of the static INL and a raised
floor in the band. Barrel shift loses 0.22 dB, and DWA less than 0.01 dB,
because DWA moves the mismatch error out of the band with a first-order
high-pass shape. The draw depends on the order of the devices in the
extracted netlist, so the bias of this release gave a different set of 16
cells from the first one, which lost 1.6 dB in the normal order (``make
snr-study`` of 2026-12-23, with the first bias). One draw
gives no spread, and the drawn sets below do.

Drawn cells
-----------

``make snr-study`` runs the loop again on 200 sets of 16 cells, after the
bench and outside ``signoff run``, with doc/snr_draws.tcl. Each set takes the
corner's extracted currents from the bench's current file and multiplies
each by 1 + sigma g, where g is a standard normal value by Box-Muller from
Tcl's rand() seeded with 1. The seed is the same at every corner, so the
three corners see the same 3200 normal values and differ only in their
extracted currents.

The sigma is 0.354 %, the pooled unit sigma at tt, 27 C of ``make mc-long
N=500`` of 2026-12-23 (500 samples of 16 cells), which the script reads from
the Monte Carlo report. That run is the only one at 27 C, the temperature of
the snr bench, with more than 40 samples. Its pooled sigma has 7500 degrees
of freedom and is known to about 1 %. The sign-off run gives 0.398 % at tt,
27 C from 40 samples, 21 % above the kit's law like every point of that run,
and the bench's own draw is a single set. The long run has no ss or ff
point, so the tt figure is used at all three corners. In the sign-off run
the ss and ff sigmas at 27 C lie within 1 % of the tt one (0.394 and
0.402 % against 0.398 %). The 200 drawn sets hold a pooled sigma of
0.360 %, 1.3 standard errors above 0.354 % for the 3000 degrees of freedom
of the draws.

The loss of a draw is the SNR with the corner's extracted currents less the
SNR with the drawn set, for the same selector and the same shaper codes,
which are computed once. The extracted currents and 16 equal cells give the
same 57.37 dB, so either reference gives the same losses. The 5 % and 95 %
points are taken linearly between the sorted losses, and a list needs at
least 21 values to give them.

The output is a weighted sum of the cells' on and off records, so its
transform is the same weighted sum of theirs. The script transforms the
record of each cell once for each selector (48 FFTs of 32768 points), and a
draw then costs a weighted sum over the 1820 bins of the band. For the first
draw of each selector at each corner it also transforms the whole output
record, and it stops if the two SNRs differ by more than 1e-6 dB. It also
stops if its SNR with the extracted currents differs from the bench's figure
by more than 0.001 dB. In ``make snr-study`` of 2026-12-24 the cell
transforms took 22 s and a draw of three selectors 45 ms, so the step took
54 s in all. A transform of the whole record took 0.56 s, so the same draws
by direct FFT would take about 17 minutes for three corners. The whole
target took 1 min 56 s, most of it in rebuilding the cells and running the
bench.

.. include:: study_snr_draws.rst

The three corners agree to the last digit, because the extracted cells
differ by 0.012 %, far less than the draws. With the normal order the mean
loss is 0.89 dB with a standard error of 0.04 dB, 90 % of the draws lose
between 0.21 and 1.97 dB, and the worst loses 3.28 dB. The bench's one
draw, at 0.45 %, lies inside that range. Barrel shift loses 0.31 dB on
average (0.05 to 0.74 dB from the 5 % to the 95 % point), and DWA loses
0.003 dB on average and 0.023 dB at worst. The 5 % point of DWA is slightly
negative (-0.003 dB), so some sets give a little more SNR than the extracted
currents. That can happen only if the small error that DWA leaves in the
band is correlated with the quantization noise and takes some of it away.

Equation 7 against the loop
---------------------------

Equation 7 gives the sigma of the output error for code K, as a fraction of
full scale, as sigma(cell) times the root of K over 2 root nl. Taken at the
mean code of the record (8.00) with all of the error in the band, it gives
the SNR of the mismatch error alone, and the loss that error adds to the
loop's own 57.37 dB is compared with the mean loss of the draws with the
normal order (second table of the drawn cells). The two factors that
separate the equation from this array are applied one at a time. The full
scale is 16 cells of 1/16 each, so 1 / 16 takes the place of
1 / (2 root 17), which is 5.76 dB less error. The part of each code's error
that grows linearly with the code is a gain error, which costs no SNR, and
the endpoint INL of a random walk at mid-scale has half the variance of the
walk itself, another 3.01 dB.

At 0.354 % equation 7 as printed leaves 46.10 dB for the mismatch error
alone, a loss of 11.59 dB. With the full scale of 16 cells it leaves 51.85
dB (6.59 dB of loss), and with the gain error removed as well 54.87 dB (4.44
dB). The draws lose 0.89 dB on average, which stands for 63.8 dB of mismatch
error alone, so even the third form is 9 dB pessimistic. Most of the rest
comes from the sine, which spans codes 2.46 to 13.54 only. What costs SNR is
the departure of the walk from the straight line that best fits that
stretch. For a random walk over L codes that departure has a mean square of
L / 15 cell variances, taken evenly over the stretch, which is 0.74 for 11.1
codes against 4 at mid-scale in the endpoint form. That is another 7.3 dB,
and the 62.2 dB it gives would predict a loss of 1.24 dB, 0.35 dB above the
draws. The shaped noise moves each code by up to 2 codes around the sine,
which smooths the walk further, and part of the error falls outside the
band. Equation 7 is therefore a pessimistic bound for this array with the
normal order.

The paper's figure 8 plots SNR against cell mismatch with equation 7 as its
theoretical curve, and its figure 7 plots SNR against the op-amp's slew
rate. The copy of the paper holds neither figure's data points, so no point
of either is compared here. The loop models no op-amp, which corresponds to
the high slew-rate end of figure 7, where the paper reports that the system
follows equation 1. The paper's text does not name the selector of its
figure 8.

The limiter
-----------

The fed-back error adds at most 1.5 codes to a word, because the
quantization error is at most half a code while nothing clips, and the two
errors before are fed back with weights of 2 and 1. No word can therefore
clip below an amplitude of 7/8 (0.875). A search from there at steps of
0.000001 (``tclsh doc/clip_search.tcl 0.875 0.9 0.000001`` of 2026-12-24),
with the sine of the bench (32768 clocks, bin 127, 17 levels, 16 bits below
a code), finds the first clip at 0.876194, one word in 32768, and none at
0.876193. That is 0.126 above 0.75, or 1.01 codes at the peak. A coarser
search from 0.693 at steps of 0.0001 (``tclsh doc/clip_search.tcl 0.693 0.9
0.0001`` of 2026-12-24) finds no clip below 0.8789. Above the first clip the
count is irregular, with none at 0.879 and 7 words at 0.89, so the clip
point is held by two tests at 0.876193 and 0.876194. The 0.75 bound stays as
the design margin.

Tests
-----

tests/loop.test holds the selectors against worked sequences (normal,
barrel shift with its wrap, DWA), code 16 giving all 16 cells at every DWA pointer and at every
barrel clock, a constant code 3 using each cell exactly 3 times in 16 clocks
under DWA, the shaper on constant words, zero clips at the chosen amplitude,
clips at 0.93, no clip at 0.876193 and one word at 0.876194, the FFT
against a direct DFT on 16 samples, the SNR of a tone a tenth of the signal
(20 dB), equation 1 solved for 58 dB (OSR 9, 0.6930) and at OSR 8 (0.930),
the 0.53 dB of the textbook form, equation 7 against a worked figure, its
two other forms
(5.76 dB and 3.01 dB above the printed one), the 4.44 dB of loss of the
endpoint form at 0.354 % written out in full, and garbled, short or missing
current files, each of which stops.

For the drawn cells it holds the 5 % and 95 % points of 31 unequal values in
rising and in falling order, the least list that gives them (21 values) and
one value short of it, a value that is not a number, the losses with their
mean, standard error and points, the greatest loss with the SNRs in either
order, a single SNR, which stops, the pooled sigma of 200 drawn sets within
three standard errors of 0.354 %, the same sets from the same seed, the mean
and sigma of the Box-Muller values, the SNR through the cell transforms
against the whole record for every selector, and the study stopping on a
garbled current file. tests/mc.test holds the reader of the Monte Carlo
report on a short report, a point that it lacks, a garbled sigma, a short
row and a missing file.

One case is a listed miss. The limiter was expected to clip just above an
amplitude of 0.75, so loop-shaper-above asks for clips at 0.76, but the
shaper first clips at 0.876194 (see The limiter), and the test run prints
it as a listed miss.
