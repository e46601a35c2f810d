.. list-table::
   :header-rows: 1

   * - Run (typical, extracted core)
     - Level (p-p)
     - Swing (mV)
     - Eye about 0 V (%)
     - Mean (mV)
     - VAGC settled (ns)
     - VAGC at the end (V)
     - Peak V(IN) (V)
   * - level
     - 10 uA
     - 30.8
     - 83.8
     - 0.15
     - 124
     - 0.877
     - 0.631
   * - level
     - 20 uA
     - 60.7
     - 84.0
     - 0.36
     - 167
     - 0.897
     - 0.634
   * - level
     - 40 uA
     - 98.2
     - 81.4
     - 1.61
     - 444
     - 0.987
     - 0.640
   * - level
     - 100 uA
     - 96.1
     - 79.9
     - 4.04
     - 329
     - 1.077
     - 0.654
   * - level
     - 300 uA
     - 93.9
     - 80.1
     - 2.41
     - 279
     - 1.148
     - 0.688
   * - level
     - 600 uA
     - 94.3
     - 80.5
     - 2.11
     - 271
     - 1.197
     - 0.754
   * - level
     - 1.2 mA
     - 100.2
     - 81.2
     - 1.83
     - 263
     - 1.250
     - 0.902
   * - level
     - 2 mA
     - 112.0
     - 81.7
     - 1.67
     - 253
     - 1.289
     - 1.060
   * - step after 1 us dark
     - 40 uA
     - 97.5
     - 81.3
     - 2.05
     - 431 after the light
     - 0.990
     - 0.641
   * - step after 1 us dark
     - 1.2 mA
     - 100.6
     - 80.9
     - 1.66
     - 201 after the light
     - 1.250
     - 0.794
   * - step after 1 us dark
     - 2 mA
     - 112.0
     - 81.8
     - 1.68
     - 187 after the light
     - 1.289
     - 0.855

The level runs time VAGC from the supply ramp and read the last PRBS7
period of a 600 ns run; the steps read the last period of a 1.6 us run.
At 10 and 20 uA p-p VAGC ends 12 and 32 mV above its level after 1 us of
dark, 0.865 V (``vagc_dark_v`` in the step runs' logs), still under the
shunt FET's turn-on, so the swing follows the light. The other figures are
those of ``build/sweeps/table.md`` of the run named above, rounded.
