.. Written by doc/gradient_tables.tcl from the logs of make gradient-study; not edited by hand.

.. list-table:: Endpoint INL of ``dac16`` in mLSB (make gradient-study)
   :header-rows: 1

   * - Point
     - 0 deg
     - 45 deg
     - 90 deg
     - 135 deg
     - Sum, worst
     - No gradient
     - Bowl
     - Bowl, sum
   * - tt, -40 C
     - 0.247
     - 0.217
     - 0.187
     - 0.215
     - 0.247
     - 0.170
     - 23.21
     - 23.21
   * - tt, 27 C
     - 0.215
     - 0.189
     - 0.163
     - 0.188
     - 0.215
     - 0.147
     - 21.02
     - 21.02
   * - tt, 85 C
     - 0.195
     - 0.172
     - 0.148
     - 0.171
     - 0.196
     - 0.134
     - 19.60
     - 19.60
   * - ss, -40 C
     - 0.242
     - 0.215
     - 0.185
     - 0.213
     - 0.243
     - 0.169
     - 22.97
     - 22.97
   * - ss, 27 C
     - 0.212
     - 0.187
     - 0.161
     - 0.185
     - 0.212
     - 0.146
     - 20.81
     - 20.81
   * - ss, 85 C
     - 0.193
     - 0.170
     - 0.147
     - 0.169
     - 0.193
     - 0.133
     - 19.40
     - 19.40
   * - ff, -40 C
     - 0.250
     - 0.220
     - 0.189
     - 0.218
     - 0.250
     - 0.171
     - 23.45
     - 23.45
   * - ff, 27 C
     - 0.218
     - 0.192
     - 0.165
     - 0.190
     - 0.218
     - 0.149
     - 21.23
     - 21.23
   * - ff, 85 C
     - 0.198
     - 0.174
     - 0.150
     - 0.173
     - 0.199
     - 0.135
     - 19.80
     - 19.80

.. list-table:: Endpoint INL of ``dac16_linear`` in mLSB (make gradient-study)
   :header-rows: 1

   * - Point
     - 0 deg
     - 45 deg
     - 90 deg
     - 135 deg
     - Sum, worst
     - No gradient
     - Bowl
     - Bowl, sum
   * - tt, -40 C
     - 31.425
     - 60.419
     - 61.933
     - 43.579
     - 61.934
     - 1.245
     - 26.77
     - 26.77
   * - tt, 27 C
     - 28.462
     - 54.716
     - 56.074
     - 39.457
     - 56.075
     - 1.118
     - 24.24
     - 24.24
   * - tt, 85 C
     - 26.549
     - 51.036
     - 52.295
     - 36.798
     - 52.295
     - 1.036
     - 22.61
     - 22.61
   * - ss, -40 C
     - 31.112
     - 59.818
     - 61.318
     - 43.146
     - 61.318
     - 1.231
     - 26.49
     - 26.49
   * - ss, 27 C
     - 28.182
     - 54.179
     - 55.523
     - 39.069
     - 55.524
     - 1.106
     - 24.00
     - 24.00
   * - ss, 85 C
     - 26.280
     - 50.516
     - 51.763
     - 36.424
     - 51.763
     - 1.024
     - 22.37
     - 22.37
   * - ff, -40 C
     - 31.743
     - 61.032
     - 62.561
     - 44.020
     - 62.561
     - 1.259
     - 27.05
     - 27.04
   * - ff, 27 C
     - 28.742
     - 55.257
     - 56.628
     - 39.846
     - 56.629
     - 1.131
     - 24.49
     - 24.49
   * - ff, 85 C
     - 26.817
     - 51.551
     - 52.822
     - 37.169
     - 52.823
     - 1.047
     - 22.84
     - 22.84

.. list-table:: Hand check of ``dac16`` (make gradient-study)
   :header-rows: 1

   * - Point
     - Span at 0 deg (mV)
     - gm/I, 1 mV step (1/V)
     - gm/Id, op point (1/V)
     - Quarter ratio
     - Order probe (mLSB)
   * - tt, -40 C
     - 10.000
     - 5.617
     - 5.481
     - 0.994
     - 0.244
   * - tt, 27 C
     - 10.000
     - 5.086
     - 4.874
     - 0.994
     - 0.213
   * - tt, 85 C
     - 10.000
     - 4.744
     - 4.479
     - 0.994
     - 0.193
   * - ss, -40 C
     - 10.000
     - 5.561
     - 5.420
     - 0.994
     - 0.240
   * - ss, 27 C
     - 10.000
     - 5.036
     - 4.821
     - 0.994
     - 0.210
   * - ss, 85 C
     - 10.000
     - 4.695
     - 4.429
     - 0.994
     - 0.191
   * - ff, -40 C
     - 10.000
     - 5.674
     - 5.543
     - 0.994
     - 0.247
   * - ff, 27 C
     - 10.000
     - 5.137
     - 4.928
     - 0.994
     - 0.215
   * - ff, 85 C
     - 10.000
     - 4.792
     - 4.530
     - 0.994
     - 0.196

