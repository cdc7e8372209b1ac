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
     - 0.242
     - 0.214
     - 0.187
     - 0.218
     - 0.242
     - 0.170
     - 23.21
     - 23.21
   * - tt, 27 C
     - 0.211
     - 0.187
     - 0.163
     - 0.190
     - 0.212
     - 0.147
     - 21.02
     - 21.02
   * - tt, 85 C
     - 0.192
     - 0.170
     - 0.148
     - 0.173
     - 0.193
     - 0.134
     - 19.60
     - 19.60
   * - ss, -40 C
     - 0.239
     - 0.211
     - 0.185
     - 0.215
     - 0.239
     - 0.169
     - 22.97
     - 22.97
   * - ss, 27 C
     - 0.209
     - 0.184
     - 0.161
     - 0.187
     - 0.209
     - 0.146
     - 20.81
     - 20.81
   * - ss, 85 C
     - 0.190
     - 0.167
     - 0.146
     - 0.171
     - 0.190
     - 0.133
     - 19.40
     - 19.40
   * - ff, -40 C
     - 0.245
     - 0.216
     - 0.189
     - 0.221
     - 0.246
     - 0.171
     - 23.45
     - 23.45
   * - ff, 27 C
     - 0.214
     - 0.189
     - 0.165
     - 0.192
     - 0.215
     - 0.149
     - 21.23
     - 21.23
   * - ff, 85 C
     - 0.195
     - 0.172
     - 0.150
     - 0.175
     - 0.196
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
     - 31.424
     - 60.418
     - 61.933
     - 43.577
     - 61.933
     - 1.245
     - 26.77
     - 26.77
   * - tt, 27 C
     - 28.461
     - 54.716
     - 56.074
     - 39.455
     - 56.074
     - 1.118
     - 24.25
     - 24.24
   * - tt, 85 C
     - 26.549
     - 51.035
     - 52.294
     - 36.797
     - 52.295
     - 1.036
     - 22.61
     - 22.61
   * - ss, -40 C
     - 31.111
     - 59.817
     - 61.317
     - 43.144
     - 61.317
     - 1.231
     - 26.49
     - 26.49
   * - ss, 27 C
     - 28.182
     - 54.178
     - 55.523
     - 39.068
     - 55.523
     - 1.106
     - 24.00
     - 24.00
   * - ss, 85 C
     - 26.279
     - 50.516
     - 51.762
     - 36.422
     - 51.763
     - 1.024
     - 22.37
     - 22.37
   * - ff, -40 C
     - 31.743
     - 61.031
     - 62.560
     - 44.018
     - 62.561
     - 1.259
     - 27.05
     - 27.04
   * - ff, 27 C
     - 28.742
     - 55.257
     - 56.627
     - 39.845
     - 56.628
     - 1.131
     - 24.49
     - 24.49
   * - ff, 85 C
     - 26.817
     - 51.550
     - 52.822
     - 37.168
     - 52.822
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
     - Other cells, worst (%)
   * - tt, -40 C
     - 10.000
     - 5.617
     - 5.479
     - 0.995
     - 0.0022
   * - tt, 27 C
     - 10.000
     - 5.086
     - 4.873
     - 0.995
     - 0.0020
   * - tt, 85 C
     - 10.000
     - 4.744
     - 4.478
     - 0.995
     - 0.0018
   * - ss, -40 C
     - 10.000
     - 5.561
     - 5.418
     - 0.995
     - 0.0165
   * - ss, 27 C
     - 10.000
     - 5.036
     - 4.819
     - 0.995
     - 0.0019
   * - ss, 85 C
     - 10.000
     - 4.695
     - 4.428
     - 0.995
     - 0.0018
   * - ff, -40 C
     - 10.000
     - 5.674
     - 5.541
     - 0.994
     - 0.0022
   * - ff, 27 C
     - 10.000
     - 5.137
     - 4.926
     - 0.994
     - 0.0020
   * - ff, 85 C
     - 10.000
     - 4.792
     - 4.528
     - 0.995
     - 0.0018

