.. Written by doc/snr_tables.tcl from the logs of make snr-study of 2026-12-24; not edited by hand.

.. list-table:: SNR in dB of the loop with the currents of ``dac16`` (make snr-study of 2026-12-24)
   :header-rows: 1

   * - Corner
     - Normal
     - Barrel shift
     - DWA
     - Normal, MC
     - Barrel shift, MC
     - DWA, MC
     - Equal cells
     - Eq. 1
     - Gap, DWA
     - Extracted sigma (%)
     - MC sigma (%)
     - Eq. 1 with eq. 7, MC
   * - tt
     - 57.37
     - 57.37
     - 57.37
     - 56.63
     - 57.15
     - 57.37
     - 57.37
     - 58.00
     - 0.63
     - 0.0121
     - 0.449
     - 43.86
   * - ss
     - 57.37
     - 57.37
     - 57.37
     - 56.65
     - 57.16
     - 57.37
     - 57.37
     - 58.00
     - 0.63
     - 0.0119
     - 0.445
     - 43.94
   * - ff
     - 57.37
     - 57.37
     - 57.37
     - 56.62
     - 57.15
     - 57.37
     - 57.37
     - 58.00
     - 0.63
     - 0.0122
     - 0.454
     - 43.78
