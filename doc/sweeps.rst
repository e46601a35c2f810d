.. list-table::
   :header-rows: 1

   * - Run (typical, extracted core)
     - Level (p-p)
     - Swing (mV)
     - Eye about 0 V (%)
     - Mean (mV)
     - VAGC settled (ns)
     - Peak V(IN) (V)
   * - level
     - 10 uA
     - 31.4
     - 85.0
     - 0.18
     - 119 (floor)
     - 0.631
   * - level
     - 20 uA
     - 58.1
     - 84.3
     - 0.14
     - 148 (floor)
     - 0.634
   * - level
     - 40 uA
     - 88.3
     - 82.2
     - 0.44
     - 294
     - 0.639
   * - level
     - 100 uA
     - 96.5
     - 78.8
     - 1.99
     - 288
     - 0.651
   * - level
     - 300 uA
     - 95.1
     - 80.1
     - 0.77
     - 277
     - 0.682
   * - level
     - 600 uA
     - 95.8
     - 80.8
     - 0.39
     - 273
     - 0.751
   * - level
     - 1.2 mA
     - 101.3
     - 81.1
     - 0.06
     - 265
     - 0.902
   * - level
     - 2 mA
     - 111.6
     - 82.0
     - -0.65
     - 253
     - 1.060
   * - step after 1 us dark
     - 40 uA
     - 88.2
     - 82.2
     - 0.48
     - 244 after the light
     - 0.640
   * - step after 1 us dark
     - 1.2 mA
     - 101.6
     - 80.7
     - -0.12
     - 201 after the light
     - 0.779
   * - step after 1 us dark
     - 2 mA
     - 111.7
     - 81.6
     - -0.83
     - 185 after the light
     - 0.835

The level runs time VAGC from the supply ramp. Below AGC onset (10 and
20 uA p-p) VAGC stays at its floor and the time is that of the bias start.
Typed from ``build/sweeps/table.md`` of the run named above.
