Design review findings
======================

The plan was reviewed before design work began, and the cases below were later
worked again against the circuit as built. Each row gives the failing case, its
severity, the fix, and the bench or run that covers it with its present result.
Figures are schematic figures from ``signoff run signoff/gulrx.toml`` unless a
row says otherwise, and the corner list is typical, slow_hot, slow_cold and
fast_cold.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, present result
   * - DR-1
     - At 40 uA p-p with the AGC settled, zeros leave TIA_OUT at REP_OUT, so a
       CDR slicing at 0 V has no margin on zeros, and an offset puts them on
       the wrong side. An eye measured over its own swing hides this.
     - serious
     - A second post-amplifier pair subtracts the low-passed TIA and replica
       difference, so the output mean is removed at every level. Eye height is
       measured about 0 V.
     - ``frontend``: eye_height_pct about 0 V and mean_40u_mv, mean_1m2_mv at
       every corner. Met: eye about 0 V from 78.8 % (fast_cold, 1.2 mA) to 85.5 %, mean output level within 4.6 mV of 0 V at every corner. The 30-seed mismatch run of this bench is not built yet (``make corners``, pending).
   * - DR-2
     - With a TCLK charge pump an operating point has no pump action, so full
       AGC at slow_cold is a saturated TIA that AGC-state benches read falsely,
       and the AGC stops with TCLK.
     - serious
     - No pump. The OTA and integrator run from VDDH on sg13_hv devices and
       VAGC is clamped, so every AGC state has an operating point and the AGC
       needs no clock. State benches count states out of regulation.
     - ``peaking``, ``psrr`` and ``stability`` print VAGC, R and the drop per
       state and feed the rows ``*_regulation``. ``make tclk-stopped`` runs the
       front end at typical with TCLK held low. Met: no state out of regulation at any corner. With TCLK held low at typical the eye is 81.7 % and the swing span 0.06 dB.
   * - DR-3
     - The bandwidth budget left out Rout times CT, so slow_hot fell to 0.60 to
       0.70 GHz after extraction.
     - serious
     - Budget with the two-port expression, input device near 14 mS with a
       mirrored PMOS source.
     - ``ac`` at every corner. Met: 930 MHz at slow_hot on the schematic, 1.10 GHz at typical. The extracted run waits for the drawn core, and the closed form against .ac is not written up yet.
   * - DR-4
     - The AGC law left out the current that flows straight through the
       feedback, so the FET was sized four times too wide and the AGC_ACT
       reference sat at the wrong depth.
     - serious
     - The law Zt0(R) = (gm R - 1)/(gm + 1/Rout) sizes the FET and the
       reference.
     - ``peaking`` prints R and the branch resistance from 0 to 600 uA DC at
       every corner. Met: at 600 uA DC, R is 109 to 134 Ohm and the branch 119 to 148 Ohm, with VAGC from 1.20 V (fast_cold) to 1.38 V (slow_cold).
   * - DR-5
     - A 9 mV detector offset on a 30 mV threshold moves the AGC_ACT trip past
       codes 2 and 3.
     - serious
     - The threshold triples in test mode and the comparator reference follows.
     - Not covered yet: the trip-point bench needs the test sequencer and
       stands in ``signoff/pending``.
   * - DR-6
     - With VAGC parked near 0 V, strong light drives IN toward 2.5 V and the
       gates past their rating, and the 40 uA case stays unregulated.
     - serious
     - VAGC rests at a floor 0.25 V below the shunt FET's turn-on, taken from a
       copy of the FET. A limiter from IN into the input device's drain holds
       IN with no supply.
     - ``frontend`` prints peak V(IN), peak VAGC and shunt Vgs, and the 40 uA
       engagement time, and ``powerup`` runs each supply late. Met: peak V(IN) 0.97 V, peak VAGC 1.40 V (slow_cold), 40 uA engagement after 118 to 207 ns. The 2 mA and dark-to-light runs of ``make sweeps`` are not built yet.
   * - DR-7
     - A rhigh integrator spans 75 to 153 ns and the plant gain spreads 2.6:1,
       so the crossover ranges from 1 to 5 MHz.
     - minor
     - rppd and MIM in the integrator, and a crossover band over corners and
       input levels.
     - ``stability`` prints crossover and phase margin per level, ``frontend``
       prints settle_1m2_ns. Phase margin 69 to 73 degrees at every corner and level. The crossover spans 0.95 to 2.4 MHz, so slow_hot (0.95 to 1.44 MHz) and slow_cold (1.27 to 1.51 MHz) fall below the 1.5 MHz end of the target band at low levels. Settling at 1.2 mA is 213 to 361 ns.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, present result
   * - R2-1
     - With TCLK stopped and no reset port, the sequencer's synchroniser and
       threshold select can power up high, so the AGC threshold sits at 90 mV
       in mission mode (8 dB of swing span).
     - serious
     - TEST_EN low must reset the sequencer asynchronously, and the threshold
       select, DAC enable and DAC code must be gated by unsynchronised
       TEST_EN. Until the sequencer exists, the top level drives the threshold
       select and the DAC enable from TEST_EN directly and ties the code low.
     - ``make tclk-stopped`` for the present top level. The sequencer case
       (power-up with TCLK stopped) stands in ``signoff/pending``.
   * - R2-2
     - TDO is low before the signature, which also starts with zeros, so a
       tester that starts one cycle early reads a bad die as good.
     - serious
     - One high start bit on TDO before the eight signature bits, TDO changed
       on a stated TCLK edge, and a logic bench that decodes from TDO alone
       with TEST_EN at varied phases.
     - Not built yet, in ``signoff/pending``.
   * - R2-3
     - With VDD up before VDDH and the fibre lit, VAGC sits at 0 V and IN heads
       for 2.5 V.
     - serious
     - The limiter MD1 from IN into the input device's drain needs no supply or
       bias and holds IN under 1 V. The test DAC touches IN with n+ diffusion
       only.
     - ``powerup``: each supply 300 ns late with 1.2 mA of light, rows
       ``input_peak_vddh_late`` and ``input_peak_vdd_late``. Met: 0.97 V worst in both supply orders at every corner.
   * - R2-4
     - The AGC_ACT trip window of 200 to 300 uA leaves no room for DAC error,
       and no corner or mismatch run checks it.
     - serious
     - The DAC error enters the 50 uA budget. Codes 2 and 3 are simulated on
       transistors at every corner and over mismatch, requiring AGC_ACT low
       then high.
     - Still open, in ``signoff/pending`` with the sequencer. A run at
       DC levels in test mode (front end on transistors, TCLK running, not
       the DAC square wave) puts the trip between 115 and 130 uA DC at
       typical, slow_hot and fast_cold, but above 150 uA DC at slow_cold,
       because the comparator's copy FET sits on VLEV while the shunt FET
       sits on the TIA mean, 90 mV lower in test mode.
