.. Written by doc/snr_draws.tcl from the currents of make snr-study of 2026-12-24 and the Monte Carlo report of make mc-long N=500 of 2026-12-23, tt at -40,27,85 C; not edited by hand.

The cells are drawn with a unit sigma of 0.354 %, the pooled sigma of tt, 27 C in make mc-long N=500 of 2026-12-23, tt at -40,27,85 C (500 samples), and seed 1.

.. list-table:: SNR loss in dB of 200 drawn sets of 16 cells against the extracted currents (make snr-study of 2026-12-24)
   :header-rows: 1

   * - Corner
     - Selector
     - Extracted (dB)
     - Mean loss
     - Standard error
     - 5 % point
     - 95 % point
     - Worst
   * - tt
     - Normal
     - 57.37
     - 0.886
     - 0.041
     - 0.214
     - 1.966
     - 3.284
   * - tt
     - Barrel shift
     - 57.37
     - 0.307
     - 0.016
     - 0.051
     - 0.741
     - 1.391
   * - tt
     - DWA
     - 57.37
     - 0.003
     - 0.000
     - -0.003
     - 0.010
     - 0.023
   * - ss
     - Normal
     - 57.37
     - 0.886
     - 0.041
     - 0.214
     - 1.966
     - 3.284
   * - ss
     - Barrel shift
     - 57.37
     - 0.307
     - 0.016
     - 0.051
     - 0.741
     - 1.391
   * - ss
     - DWA
     - 57.37
     - 0.003
     - 0.000
     - -0.003
     - 0.010
     - 0.023
   * - ff
     - Normal
     - 57.37
     - 0.886
     - 0.041
     - 0.214
     - 1.966
     - 3.284
   * - ff
     - Barrel shift
     - 57.37
     - 0.307
     - 0.016
     - 0.051
     - 0.741
     - 1.391
   * - ff
     - DWA
     - 57.37
     - 0.003
     - 0.000
     - -0.003
     - 0.010
     - 0.023

.. list-table:: Loss in dB of the normal order, the draws against equation 7 at a mean code of 8.00 (make snr-study of 2026-12-24)
   :header-rows: 1

   * - Corner
     - Drawn sigma (%)
     - Draws, mean
     - Eq. 7 as printed
     - Full scale of 16 cells
     - Gain error removed too
   * - tt
     - 0.360
     - 0.89
     - 11.59
     - 6.59
     - 4.44
   * - ss
     - 0.360
     - 0.89
     - 11.59
     - 6.59
     - 4.44
   * - ff
     - 0.360
     - 0.89
     - 11.59
     - 6.59
     - 4.44

