.. Written by doc/mc_report.tcl from make mc-long N=500 of 2026-12-23, tt at -40,27,85 C; not edited by hand.

.. list-table:: Monte Carlo of ``dac16`` (make mc-long N=500 of 2026-12-23, tt at -40,27,85 C)
   :header-rows: 1

   * - Point
     - Samples
     - Pooled sigma (%)
     - Kit's law (%)
     - Ratio
     - unit_dev_pct sigma (%)
     - INL yield at 0.1 LSB
     - INL yield at 0.05 LSB
     - Worst INL (LSB)
     - Worst sample
     - gm/I (1/V)
   * - tt, -40 C
     - 500
     - 0.393
     - 0.378
     - 1.038
     - 0.382
     - 1.000
     - 1.000
     - 0.0259
     - 335
     - 5.482
   * - tt, 27 C
     - 500
     - 0.354
     - 0.336
     - 1.051
     - 0.344
     - 1.000
     - 1.000
     - 0.0231
     - 335
     - 4.874
   * - tt, 85 C
     - 500
     - 0.329
     - 0.309
     - 1.065
     - 0.321
     - 1.000
     - 1.000
     - 0.0214
     - 335
     - 4.479
