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
       every corner. Met with the extracted core: eye about 0 V from 78.8 % (fast_cold, 1.2 mA) to 85.0 %, mean output level within 4.7 mV of 0 V at every corner. ``make corners`` runs this bench over 30 seeds at slow_cold (FC-7).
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
       front end at typical with TCLK held low. Met: no state out of regulation at any corner. With TCLK held low at typical the eye was 81.7 % and the swing span 0.06 dB in the first cut (schematic); not run again since.
   * - DR-3
     - The bandwidth budget left out Rout times CT, so slow_hot fell to 0.60 to
       0.70 GHz after extraction.
     - serious
     - Budget with the two-port expression, input device near 14 mS with a
       mirrored PMOS source.
     - ``ac`` at every corner. Met with the extracted core: 832 MHz at slow_hot and 971 MHz at typical, read against 100 MHz (FC-2). The closed form against .ac is not written up yet.
   * - DR-4
     - The AGC law left out the current that flows straight through the
       feedback, so the FET was sized four times too wide and the AGC_ACT
       reference sat at the wrong depth.
     - serious
     - The law Zt0(R) = (gm R - 1)/(gm + 1/Rout) sizes the FET and the
       reference.
     - ``peaking`` prints R and the branch resistance from 0 to 600 uA DC at
       every corner. Met with the extracted core: at 600 uA DC, R is 109 to 134 Ohm and the branch 116 to 143 Ohm, with VAGC from 1.20 V (fast_cold) to 1.38 V (slow_cold).
   * - DR-5
     - A 9 mV detector offset on a 30 mV threshold moves the AGC_ACT trip past
       codes 2 and 3.
     - serious
     - The threshold triples in test mode and the comparator reference follows.
     - ``trip`` at every locked corner with the DAC toggling (FC-8): met.
       Over 30 seeds at slow_cold 8 seeds read the wrong code, so the trip
       does not yet hold within 50 uA over mismatch (``trip_point`` in
       ``signoff/pending``).
   * - DR-6
     - With VAGC parked near 0 V, strong light drives IN toward 2.5 V and the
       gates past their rating, and the 40 uA case stays unregulated.
     - serious
     - VAGC rests at a floor 0.15 V below the shunt FET's turn-on (0.25 V in
       test mode), taken from a copy of the FET. A limiter from IN into the
       input device's drain holds IN with no supply.
     - ``frontend`` prints peak V(IN), peak VAGC and shunt Vgs, and the 40 uA
       engagement time, and ``powerup`` runs each supply late. Met with the extracted core: peak V(IN) 0.97 V, peak VAGC 1.39 V (slow_cold), 40 uA engagement after 120 to 192 ns (engagement measured before the floor was raised, not since). ``make sweeps`` runs 2 mA p-p and dark-to-light steps at typical: peak V(IN) 1.06 V at 2 mA p-p, VAGC settled 187 to 431 ns after the light (datasheet, Long sweeps).
   * - DR-7
     - A rhigh integrator spans 75 to 153 ns and the plant gain spreads 2.6:1,
       so the crossover ranges from 1 to 5 MHz.
     - minor
     - rppd and MIM in the integrator, and a crossover band over corners and
       input levels.
     - ``stability`` prints crossover and phase margin per level, ``frontend``
       prints settle_1m2_ns. With the extracted core, phase margin 69 to 73 degrees at every corner and level. The crossover spans 0.93 to 2.35 MHz, so slow_hot (0.93 to 1.43 MHz) and slow_cold (1.25 to 1.50 MHz) fall below the 1.5 MHz end of the target band at low levels (``agc_crossover`` in ``signoff/pending``). Settling at 1.2 mA is 216 to 370 ns.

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
       TEST_EN. The sequencer's output gate ANDs each of them, and TDO, with
       TEST_EN.
     - Built. The ``sequencer`` bench runs a power-up case with TCLK
       stopped and checks that the outputs are known with the DAC off, and
       the Icarus reset test finds no unknown output bit on the RTL or the
       gate netlist (``logic_bench`` and ``logic_reset`` rows, 0 and 0).
       ``make tclk-stopped`` runs the receiver with TCLK held low.
   * - R2-2
     - TDO is low before the signature, which also starts with zeros, so a
       tester that starts one cycle early reads a bad die as good.
     - serious
     - One high start bit on TDO before the eight signature bits, TDO changed
       on a stated TCLK edge, and a logic bench that decodes from TDO alone
       with TEST_EN at varied phases.
     - Built. The ``sequencer`` bench decodes from TDO alone with TEST_EN
       rising at five phases of TCLK, checks that TDO changes only while
       TCLK is low, and gives 0 failures. The planted fault that registers
       TDO on the rising edge gives 52 failures.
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
     - The DAC error enters the window: the trip bench adds three standard
       deviations of the DAC current to code 2 and takes them from code 3.
       Codes 2 and 3 are simulated on transistors with the DAC toggling,
       requiring AGC_ACT low then high (FC-8).
     - ``trip`` at every locked corner: met. The fs crossing at -20 C misses
       code 3, and 8 of 30 seeds at slow_cold read the wrong code; both stand
       in ``signoff/pending``.

Review of the first cut
-----------------------

The first cut was reviewed as built: its netlists and bench logs were read,
its sign-off run repeated, its benches run at six crossing corners and a few
cases simulated by hand. Figures in the last column are from the sign-off
run named in the README unless a row says otherwise, and say whether the
core was simulated from its extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, present result
   * - FC-1
     - At fast_cold, removing both Cfs or making them 16 times larger moves
       every state's peaking by under 0.005 dB. Rfs (25 Ohm) is a tiny part
       of the 5 kOhm branch at 20 uA DC, where peaking rises most.
     - serious
     - Worked out in the design notes (section "Shunt branch capacitor") with
       three simulated attempts: a cap across Rfs acts only where Rfs is a
       large part of the branch, which is only in the deep states, and a cap
       across the channel is a larger Cf that costs 8 to 10 % of idle
       bandwidth. No place in the branch lowers a state's peaking by 0.1 dB
       at every corner without that cost, so the branch is kept as built and
       no Cfs fault is planted.
     - ``peaking`` with Cfs as built, left out and 16 times larger at every
       corner (schematic): every state within 0.003 dB. Extracted peaking,
       worst state and corner: 1.67 dB at fast_cold, 0.33 dB under the row.
   * - FC-2
     - The -3 dB point was read against the 10 MHz value, which the mean
       subtraction lowers by 0.5 to 1.1 dB.
     - serious
     - ``ac`` reads -3 dB against the flat band at 100 MHz on a grid of 100
       points a decade. The transimpedance stays at 10 MHz.
     - ``ac`` at every corner, extracted core: 832 MHz at slow_hot (971 MHz at typical), read against 100 MHz.
   * - FC-3
     - TIA phase margin came from a two-pole fit of the closed loop, which
       the cascode, Cf, the branch and the post-amplifier coupling break.
     - serious
     - ``stability`` is a command bench that cuts the gate of each input
       device (main and replica) from its net in the netlist it is given,
       schematic or extracted, inserts a probe source and an injector
       there, and combines Middlebrook's voltage and current loop gains
       into T = (Tv Ti - 1)/(Tv + Ti + 2). It prints crossover and margin
       for both loops at every AGC state, and the two-pole estimate as
       ``tia_pm_estimate_deg``.
     - ``stability`` at every corner, extracted core: worst 54.2 degrees (main TIA, 40 uA DC, fast_cold), with the two-pole estimate 52.1 degrees there. The
       combination is checked against a nodal solution with a known return
       ratio in the unit tests.
   * - FC-4
     - The regulation check expected 30 mV at every corner, so a loop that
       regulates to the rppd threshold of 20 mV counted as open. The idle R
       came from the 20 uA state.
     - minor
     - Each state is checked against the threshold simulated at that state
       (REP_OUT less DREF). The idle R is the dark state's small-signal
       feedback resistance at 100 kHz.
     - ``peaking``, ``psrr`` and ``stability`` state reports and their
       ``*_regulation`` rows: no state out of regulation at any corner, extracted core. At 600 uA DC the loop regulates to 25.7 to 30.3 mV against thresholds of 27.0 to 33.3 mV.
   * - FC-5
     - Every leaf schematic was a grid of symbols joined by net labels.
     - serious
     - tia_core, agc_branch, postamp_pair and postamp are redrawn with wires,
       signal left to right, supplies top and bottom, main and replica side
       by side. Before anything else changed, the sorted device lines of
       each netlist were compared with the old one and did not differ (25,
       9, 3 and 9 lines). The estimated wire loads then left the three drawn
       cells.
     - The comparison was run once, by hand. bias, agc_detector,
       agc_comparator and test_dac are still grids, listed as ``redraw`` in
       ``signoff/pending``.
   * - FC-6
     - Schematic margins of 0.9 dB (supply rejection, slow_cold), 0.44 dB
       (swing span, slow_cold) and 0.95 dB (transimpedance, ss with bcs
       resistors at 85 C and 1.14 V), before extraction and mismatch.
     - serious
     - The VAGC floor gap is set by an rppd in place of rhigh, so it stays
       near its set value at slow_cold (0.25 V then, 0.15 V since FC-7) and
       the 40 uA p-p case engages sooner. The
       drawn core's wiring was cut until the extracted bandwidth at
       slow_hot rose from 769 to 832 MHz. What was tried and rejected is in
       the design notes (section "Margins").
     - Margins after extraction, in the run named in the README (VAGC floor raised for FC-7): supply rejection 0.97 dB (slow_cold), swing span 0.96 dB (fast_cold), transimpedance 0.76 dB at the ss, bcs, 85 C crossing (``make corners``), bandwidth 139 MHz (slow_hot), peaking 0.34 dB (fast_cold). Over mismatch see FC-7.
   * - FC-7
     - The 40 uA p-p level sits near AGC onset, where the detector offset
       moves the swing, and the swing span over mismatch was never run.
     - serious
     - ``make corners`` runs the ``frontend`` bench over 30 fixed seeds at
       slow_cold and prints the worst span, eye and mean level. The first
       run showed that 40 uA p-p had not settled at 600 ns, so its swing did
       not follow the threshold offsets as the 1.2 mA p-p swing does. The
       VAGC floor was raised to 0.15 V under turn-on (0.25 V kept in test
       mode).
     - Not met. ``make corners`` on commit 0381156: the span misses 3 dB in
       one seed of 30, 4.22 dB in seed 28 (before the floor was raised, 4
       of the first 15 seeds, 5.01 dB at worst). Worst eye 52.3 %, mean
       level within -20.0 and +11.6 mV. Listed as ``swing_span_mismatch``.
       A detector with four times the area was tried and put the nominal
       span at slow_cold at 3.18 dB.
   * - FC-8
     - In test mode the DAC toggles at 25 MHz, so the depth that DC light
       sets says little about the VAGC the comparator reads, and at
       slow_cold the on half left the cascode 10 mV over its Vdsat.
     - serious
     - The ``trip`` bench drives the DAC code pins of the analog ``receiver`` through kit inverters, toggling with TCLK, holds code 2 and then code 3 for 32 cycles each, and samples AGC_ACT at the end of each hold. A bench light source adds the DAC's own error allowance to code 2 and takes it from code 3, in phase with the toggle (three standard deviations of each code's current over 30 seeds of the DAC error testbench). The comparator was re-centred on the depth reached with the DAC toggling. A probe copy of the input device gives the cascode headroom in the on half.
     - Rows ``trip_low_at_code2``, ``trip_high_at_code3`` and ``cascode_headroom_toggled`` at every locked corner in CI: met, with 66 mV of cascode headroom at slow_cold. Not met over mismatch: in 30 seeds at slow_cold (``make corners``, trip only) AGC_ACT is high at code 2 in 2 seeds and low at code 3 in 6. At the crossings AGC_ACT stays low at code 3 at fs, -20 C, and the headroom is 30.9 mV at ff, wcs, 85 C. All three are listed in ``signoff/pending``.
   * - FC-9
     - On a fresh machine ``make tia`` needed packages that only the CI
       script installed.
     - minor
     - ``make tia`` and ``make tclk-stopped`` first run a step that installs
       numpy and matplotlib with pip when either is missing.
     - ``make pydeps`` run with a fresh Python venv that had neither package installed both, from PyPI. The README says so.
   * - FC-10
     - Cells extracted one by one and joined by hand-written SPICE leave the
       wiring between them out of the extracted rows.
     - serious
     - One drawn cell, ``core``, holds both TIAs, both branches and the
       post-amplifier input pair, placed and wired, and is the listed leaf
       of the models configuration, which simulates its extraction.
     - ``signoff run signoff/core.toml``: DRC and LVS pass, the core's own
       bandwidth row (841 MHz at slow_hot, extracted), and the planted layout fault (the replica's
       RIN join left out) fails LVS.
   * - FC-11
     - The AGC pins the settled amplitude near twice the threshold times the
       post-amplifier gain, so a model with R(VAGC), its poles or its loop
       time constant off by a factor of two still agrees within 1 dB on it.
     - serious
     - The model bench also compares, for model and transistors at the same
       corner, VAGC settled at 600 uA p-p, the AGC settling time from
       power-up and VAGC in test mode with code 3 toggling. The planted
       model fault draws the integrator capacitor a tenth of its size.
     - Rows ``model_vagc`` (20 mV), ``model_settling`` (20 %) and
       ``model_vagc_test`` (20 mV) at every locked corner. In ``signoff sim``
       of the model bench at each corner the worst errors were 0.17 dB of
       amplitude, 5.8 mV of VAGC, 5.7 % of settling and 5.0 mV of test-mode
       VAGC. Under the planted fault the model's integrator reads 0.46 pF
       and its loop time constant 14 ns at typical, the transistors' VAGC
       still rings at 600 ns so ``model_settling`` has no figure, and
       ``agc_stability`` falls to 39.1 deg, the row that the fault entry
       names.
   * - FC-12
     - About 25 flip-flops of kit cells add over a thousand transistors, so
       a frontend run with the whole gate-level sequencer would take most of
       an hour and CI several CPU-hours.
     - serious
     - The sequencer is synthesised onto sg13g2_stdcell by the build
       (``make sequencer``, Yosys) and written as SPICE of kit cells. The
       mission top level ``gulrx`` carries only its output gate (five
       and2 cells), through which TEST_EN low holds the DAC off, its code at
       0, the threshold at its mission value and TDO low, with the register
       side tied low as the reset leaves it. ``gulrx_full`` holds the whole
       sequencer (84 cells) and only ``make testmode`` runs it.
     - Every mission bench in CI runs ``gulrx`` with the gate. The
       ``stability`` bench at typical gave the same AGC phase margin with
       the gate as without it (69.42 deg), and ``make tia`` the same eye and
       swing span as the 40 ps frontend run without it. ``make testmode``
       with the whole sequencer read 0b11111000 at every locked corner,
       about 70 CPU minutes a corner. CI time is in the README.

Review of the signed-off design
-------------------------------

The design as signed off was reviewed again: ``.ci/run`` repeated on a
clean clone, the netlists, benches, layout script and run logs read, and
the frontend bench run at fast_cold over 8 seeds with the extracted core.
A later review read the plan for the work after sign-off (PR rows). The
offsets work answers RS-1, RS-2 and RS-5 with PR-1, PR-2 and PR-5. RS-3,
RS-4, PR-3 and PR-4 belong to later work and are not answered here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, present result
   * - RS-1
     - Fast_cold, 8 seeds, extracted core: eye about 0 V from 44.7 to
       78.7 %, swing span from 0.39 to 3.40 dB, mean level at 40 uA p-p
       from -12.2 to +8.0 mV. The post-amplifier's own pair and load
       mismatch lies after the mean subtraction.
     - serious
     - The post-amplifier holds its own offset inside an output offset
       loop: an OTA with 40 um2, 4 um long input devices senses OUTP -
       OUTN and integrates it on VCOR, which steers a correction pair
       (section "Output offset loop" of the design notes). The frontend
       bench runs each level on its own receiver, so that a seed is one
       die at both levels.
     - Rows ``offset_dark_mismatch`` and ``offset_full_mismatch`` (30
       seeds at slow_cold and fast_cold, mean +- 3 sigma within +-7.5 mV):
       mean +- 3 sigma -4.53 to +4.49 mV in the dark and -4.49 to +4.48 mV at 600 uA DC, met (before the loop, -25.5 to +24.0 mV). Frontend at fast_cold over 8 seeds: eye 72.9 to 75.9 %, swing span 1.77 to 3.20 dB, one seed over 3 dB, which stays listed (``signoff sim`` on commit 9ef7426).
   * - RS-2
     - Slow_cold, 30 seeds, DAC toggling: AGC_ACT reads the wrong code in
       8 seeds. The trip current spreads by 54 uA (sigma) against a 34 uA
       half window.
     - serious
     - Not built yet. The trip path is unchanged in this design; the budget by device group and a rebuilt reference path are open work.
     - ``trip`` rows met at every locked corner; over seeds the trip stays listed as ``trip_point`` with the figures of the earlier seeded runs.
   * - RS-5
     - The four-times detector and the 1.2 times integrator Gm were
       rejected on runs of a design that predates the raised VAGC floor.
     - serious
     - Both were run again on the present design at slow_cold and
       fast_cold (design notes, "Larger detector for offset" and
       "Integrator Gm rerun").
     - Four-times detector on 331ca88: span 0.15 dB at slow_cold and 1.97 dB at fast_cold, so the span no longer rules it out, but the drop's sigma rose at slow_cold (3.62 to 4.18 mV) and it is not built. 1.2 times Gm: settling 380 ns at slow_cold, crossover 1.11 to 1.64 MHz at slow_hot, settling at slow_hot not run, not built.
   * - PR-1
     - Cutting only the detector and the comparator leaves the TIA to
       replica offset (2.2 mV sigma from MI1 and MI2) in the trip, about
       45 uA at 3 sigma against a 34 uA half window.
     - serious
     - The offset is a device group of the trip's error budget.
     - Not built yet. The dark drop over 30 seeds, which is this offset, has a sigma of 2.1 to 2.2 mV (``offsets`` bench); ``trip_point`` stays listed.
   * - PR-2
     - An output-sensing correction is a feedback loop: proportional gain
       leaves the data's mean divided by 1 + G and moves the high-pass
       corner up.
     - serious
     - The output offset loop is an integrator with its crossover under
       the 5.3 MHz corner of the mean subtraction and its sense pole near
       20 MHz. The mean subtraction stays, so the loop carries only the
       offsets.
     - Rows ``offset_loop_stability`` and ``offset_loop_crossover`` in the
       ``stability`` bench: crossover 2.07 MHz (slow_hot) to 3.91 MHz (fast_cold), phase margin 69.6 deg or more, met at every locked corner. The transimpedance read at
       10 MHz rose at fast_cold (68.64 to 69.48 dBOhm), because the combined
       high-pass response lifts slightly near 10 MHz.
   * - PR-5
     - Fixed seeds are redrawn when the netlist changes, and 3 sigma from
       30 samples has about 13 % error, so a row designed to 90 % of its
       limit fails a redraw one time in five.
     - serious
     - Each mismatch row is aimed at about three quarters of its limit and
       says so in its ``about``. Redraws are recorded.
     - The output offset rows sit at about 60 % of their limit. The
       post-amplifier's new devices redrew every seed: the detector's
       drop at 600 uA DC moved from sigma 3.62 to 3.00 mV at slow_cold
       and from 2.65 to 2.28 mV at fast_cold with no change to the
       detector.

Faults found at further corners and seeds
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, present result
   * - PS-1
     - Slow_cold, 30 seeds, 600 uA DC: supply rejection 19.46 dB.
     - minor
     - Detector cascode gates filtered from VDD (RKG, CKG).
     - ``psrr_mismatch`` at every locked corner: 22.46 dB at the worst seed, met.
   * - FH-1
     - Ff, bcs, 1.32 V, 85 C: span 5.02 dB; floor follower reference at 11 to 20 times its density.
     - serious
     - Reference at a quarter of that density; RSH 19 kOhm.
     - ``make corners`` crossings: 1.94 dB there, met.
