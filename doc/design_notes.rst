Design notes
============

These notes record how the first cut of gulrx was sized, the headroom it has
at every locked corner, and each design failure met on the way with its cause
and fix. All figures are schematic figures: leaf cells netlisted by xschem
with the kit's junction areas and estimated wire loads (``cparasitic``), run
by the benches in ``benches/``.

Sizing summary
--------------

.. list-table::
   :header-rows: 1

   * - Block
     - Choice
     - Reason
   * - Input device MI1
     - 50 um / 0.13 um, 1.6 mA
     - gm near 14 mS, which keeps f0 near 1.5 GHz with CT near 0.6 pF
   * - Bleed source MB1
     - 96 um / 0.2 um with 60 Ohm degeneration, 1.9 mA
     - carries the input device's current and the load current, so the
       current does not fall with VDD, and passes little VDD ripple on
   * - Loads RL1, Rf
     - 2 kOhm rppd each, RL1 to VSS
     - Rout near 1.2 kOhm sets Q, and a load to VSS injects no VDD ripple
   * - Shunt FET MS1, Rfs, Cfs
     - 64 um / 0.13 um, 25 Ohm, 39 fF
     - about 150 Ohm of branch at 600 uA DC with VAGC under 1.4 V at
       slow_cold, following Zt0(R) = (gm R - 1)/(gm + 1/Rout)
   * - Post-amplifier
     - 140 um pairs, 250 Ohm loads, 1.3 mA tails
     - gain near 2.5 with the load pole near 3 GHz, and over 100 mV across
       the tail at slow_cold
   * - Detector filters
     - 20 kOhm and 1.5 pF (LPT, LPR), 12 kOhm and 2.5 pF (DREF)
     - 30 ns, which removes the data mean without closing the PRBS7 eye and
       keeps the filter pole well above the loop crossover
   * - Threshold
     - 2.5 uA in the 12 kOhm rppd of DREF, 7.5 uA in test mode
     - 30 mV, or 90 mV in test mode, tracking Rf in material
   * - Integrator
     - degenerated OTA with Gm near 95 uS into 2.4 pF on VDDH
     - loop crossover 1 to 2.4 MHz over corners and levels, with settling
       under 400 ns

Headroom
--------

The table comes from the ``headroom`` bench, which reads the operating point
in the dark and at 600 uA DC. It was produced by
``python3 benches/headroom_table.py`` from the logs of the ``signoff run
signoff/gulrx.toml`` named in the README. The rows ``cascode_headroom``,
``bleed_headroom``, ``tail_headroom`` and ``clamp_headroom`` hold the
architecture's DC table at every corner.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Unit
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - TIA input and output level in the dark
     - V
     - 0.628
     - 0.653
     - 0.693
     - 0.604
   * - input device Vds over Vdsat, dark
     - mV
     - 181
     - 153
     - 128
     - 159
   * - input device Vds over Vdsat, 600 uA DC
     - mV
     - 119
     - 86
     - 65
     - 102
   * - cascode Vds, dark
     - mV
     - 239
     - 286
     - 377
     - 239
   * - bleed source Vsd, TIA_OUT at its lowest
     - mV
     - 463
     - 375
     - 338
     - 604
   * - post-amplifier tail, dark
     - mV
     - 155
     - 160
     - 138
     - 155
   * - post-amplifier tail, 600 uA DC
     - mV
     - 144
     - 150
     - 127
     - 145
   * - VAGC in the dark (floor)
     - V
     - 0.836
     - 0.860
     - 0.853
     - 0.855
   * - VAGC at 600 uA DC
     - V
     - 1.246
     - 1.296
     - 1.384
     - 1.196
   * - VAGC clamp over VAGC at 600 uA DC
     - mV
     - 184
     - 193
     - 179
     - 173
   * - VLEV against the replica output
     - mV
     - 13.6
     - 11.4
     - 11.4
     - 13.2

The slow corners show no headroom fault in this run. The tightest margins are
the input device at 600 uA DC and slow_cold, 15 mV over its 50 mV limit, and
the VAGC clamp at fast_cold, 23 mV over its 150 mV limit.

Design failures and their fixes
-------------------------------

Post-amplifier coupling onto the replica output
   The first post-amplifier pair shared one tail, so the signal at TIA_OUT
   reached REP_OUT in anti-phase through the pair's gate-source capacitance
   and added about 1 dB of peaking near 800 MHz. A 14 fF cap_cmim across each
   Rf lowers the TIA's Q to absorb it.

Mean subtraction at 10 MHz
   The transimpedance row is read at 10 MHz, where the 30 ns mean-subtraction
   filter still takes 1.1 dB. The post-amplifier loads were raised from 200 to
   250 Ohm, which restores the margin at fast_cold.

Integrator too slow for the plant
   With an RC of 100 ns and a plant slope of 0.13 to 0.4 V of drop per V of
   VAGC, the loop crossover came out at 0.2 to 0.6 MHz and settling would have
   missed 400 ns. The integrator is a degenerated OTA with Gm near 95 uS into
   2.4 pF, which puts the crossover at 0.95 to 2.4 MHz with 69 degrees or more
   of phase margin. The low end, at slow_hot near onset, is still below the
   1.5 MHz aimed for, and settling at 1.2 mA takes up to 361 ns there.

Threshold drift from body effect
   The threshold was first made by an extra tail current in the OTA's
   degeneration resistor. The two input devices then sat 30 mV apart in
   source voltage, and their body effect added up to 11 mV of threshold at the
   slow corners, so the loop regulated to 41 mV there. The threshold now sits
   in a separate filter node (DREF) with its own current in an rppd, and the
   OTA is balanced.

Input overdrive during the supply ramp
   With 1.2 mA of light from the start and a 10 ns supply ramp, V(IN) reached
   2.1 V, because the cascode bias lags the ramp and TIA_OUT is held at
   VDD + 0.6 V by the bleed source's drain junction. A limiter across Rf still
   left 1.63 V. The limiter MD1 from IN into the drain of the input device
   needs no supply or bias, because MI1's gate is IN itself, and holds IN
   under 1 V in every ramp and supply order tried.

Starved bleed sources
   The bleed sources were first drawn at 40 um / 0.3 um, which needed about
   1 V of Vsg for their current. The bias diode's sink then fell into triode,
   VBP tracked only half of the VDD ripple and the cascode stack source had
   no headroom. The sources are now 96 um / 0.2 um at 20 uA/um, and the
   cascode stack has its own weak-inversion source.

Supply rejection at full AGC
   At 600 uA DC the main TIA's output impedance at 100 MHz was a third of the
   replica's (32 against 71 Ohm at slow_cold), because the DC photocurrent in
   the VAGC-controlled FET turns any move of TIA_OUT into a larger move of
   IN. Ripple current common to both TIAs then reached the output. The loads
   moved to VSS, VBP is tied to VDD by 3 pF, the bleed sources are degenerated
   and the cascode and stack-source gates are decoupled. This raised the row
   from 17.8 dB to 20.8 dB at slow_cold, the corner that still has the least
   margin.

Cascode bias against process
   A resistor in the cascode stack left the input device 7 mV above its Vdsat
   at slow_hot and 600 uA DC. A triode copy of the input device in the stack
   now sets VCAS, which stays near 1.0 to 1.07 V at every corner.

Level copy too narrow
   VLEV, the TIA output level that the floor, clamp and comparator copies sit
   on, came out 90 mV high from a 1 um copy of the input device, because of its
   narrow-width threshold shift. A 2 um copy at a matched current density holds
   it within 10 mV of REP_OUT.

Test DAC junction on IN
   The first test DAC steered its units onto IN through PMOS switches in the
   VDD n-well, so with VDD at 0 V and light on, IN forward-biased that
   junction from 0.5 V. The DAC now touches IN with n+ diffusion only.

AGC_ACT trip at the wrong depth
   The comparator was first sized against an estimate of VAGC at the trip
   that predates the final branch, and in test mode it tripped near 200 uA DC
   instead of 125 uA DC. Its copy FET was doubled to two fingers, the mission
   legs cut to 6 uA and both reference resistors re-cut, which puts the trip
   between 115 and 130 uA DC in both modes at typical. At slow_cold the trip
   in test mode is still above 150 uA DC, because the copy sits on VLEV while
   the shunt FET sits on the TIA mean, 90 mV lower in test mode. This is open
   and listed under ``trip_point`` in ``signoff/pending``.

VLEV loaded by the comparator
   The comparator pushes its copy and reference currents into VLEV, 16 uA in
   mission mode in its first version, which lifted VLEV by 25 mV and with it
   the VAGC floor and clamp. With 6 uA legs VLEV sits 11 to 14 mV above the
   replica output in mission mode.
