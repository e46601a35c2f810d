gulrx datasheet
===============

gulrx is the optical receiver front end of a 1.25 Gb/s fibre-link PHY on
IHP SG13G2. You connect a photodiode to IN and the CDR input to OUTP and
OUTN. A shunt-feedback transimpedance amplifier turns the photocurrent into
a voltage, and an automatic gain control opens an NMOS shunt branch across
its feedback resistor as the light grows, so the differential output swing
stays near 100 mV from 40 uA to 2 mA p-p. An identical replica TIA gives the
dark reference and cancels supply ripple, and a resistor-loaded
post-amplifier removes the slow mean so that the eye is centred on 0 V. The
post-amplifier also holds its own offset in a slow output offset loop,
because nothing in gulrx is trimmed. A
test DAC, a clocked comparator and a test sequencer let a production tester
check the AGC without light.

Block diagram
-------------

::

                 +--------- agc_branch: MS1 + Rfs, Cfs across Rfs ---------+
     photodiode  |                                                          |
     ---->|------+ IN ------------ tia_core (main) ----------------- TIA_OUT -+----+ postamp_pair  +--> OUTP
     0.3 pF      |                                                               |  + postamp    |--> OUTN
     + 100 fF    +-- test_dac: 3 x 100 uA units, n+ only on IN                   |  (mean        |   150 fF each
                                                                                 |  subtracted)  |
                   tia_core (replica) + its agc_branch, 0.4 pF on RIN --- REP_OUT +-------+-------+
                                                                                 |       ^ LPT, LPR
                   agc_detector: 30 ns filters, threshold, OTA and integrator     |       |
                   on VDDH, VAGC floor and clamp ----------------------------------+-------+--> VAGC
                   agc_comparator: StrongARM on TCLK, copy of MS1 ------------------> AGC_ACT
                   test sequencer (kit cells): TEST_EN, TCLK, AGC_ACT -> TEST, code, TDO
                   bias: every current mirrored from IREF (50 uA)

The drawn core holds both TIAs, both shunt branches and the post-amplifier
input pair as one Magic layout (43.9 um by 67.8 um). The other blocks are
schematics, and the sequencer is synthesised from SystemVerilog onto
sg13g2_stdcell.

.. image:: core_layout.png
   :width: 40%

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - IN
     - analog in
     - Photodiode anode. Photocurrent flows into the pin.
   * - OUTP, OUTN
     - analog out
     - Differential output to the CDR, designed for 150 fF a side. OUTP - OUTN is positive with light.
   * - IREF
     - analog in
     - 50 uA reference current, sourced into the pin from VDD
   * - TCLK
     - digital in
     - 50 MHz clock of the comparator and the sequencer. The AGC itself needs no clock.
   * - TEST_EN
     - digital in
     - Test mode enable, asynchronous to TCLK. Low for mission mode.
   * - TDO
     - digital out
     - Serial AGC_ACT signature. Low in mission mode.
   * - AGC_ACT
     - digital out
     - High while the AGC is deeper than its reference, updated on TCLK
   * - VDD, VSS
     - supply
     - 1.14 to 1.32 V, shared with the SerDes logic
   * - VDDH
     - supply
     - 3.0 to 3.6 V I/O supply, for the AGC control stage and the test DAC's gate drive

Supplies and bias
-----------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - VDD
     - 1.14
     - 1.2
     - 1.32
     - V
   * - VDDH
     - 3.0
     - 3.3
     - 3.6
     - V
   * - IREF
     -
     - 50
     -
     - uA
   * - Junction temperature
     - -20
     - 27
     - 85
     - C
   * - Power from VDD and VDDH at AGC idle
     -
     - 8.28
     - 11 (limit)
     - mW

Every bias current is mirrored from IREF, so its accuracy scales every
current in the receiver. The power is from the ``power`` bench at typical
in the run named under Electrical characteristics.

Electrical characteristics
--------------------------

The table holds every row of the sign-off at each locked corner: typical
(tt, 1.2 V, 27 C, VDDH 3.3 V), slow_hot and slow_cold (ss transistors, wcs
passives, 1.14 V, 85 C and -20 C, VDDH 3.0 V) and fast_cold (ff, bcs, 1.32 V,
-20 C, VDDH 3.6 V). The source column says how the run simulated the
receiver. "extracted core, schematic rest" means that the drawn core was
simulated from its capacitance-only extraction and the other cells from
their schematics, with estimated wire loads. The model, logic and flow rows
are judged once, at typical. The supply rejection over mismatch gives the
range over 30 fixed seeds at each locked corner, and the offset and drop
rows over mismatch give mean +- 3 sigma over 30 seeds at the corners they
run at. The figures are from the
``signoff run`` that ``.ci/run`` made in a fresh clone of commit 446dcb2,
which met every row but the three held drop rows listed under Known
limits.

The swing of the swing_span row is the mean of the one levels less the
mean of the zero levels of OUTP - OUTN at the sampling phase, read over the
last PRBS7 period (the last 101.6 ns of a 600 ns run from power-up at
40 uA and at 1.2 mA p-p). The peak-to-peak excursion over the same window
is larger, because it holds the overshoot and, at 40 uA p-p, an AGC that
is still settling, and its span between 40 uA and 1.2 mA p-p fails 3 dB at
slow_cold: 188.5 mV against 127.9 mV, 3.37 dB, with VAGC still moving by
20.4 mV in the window at 40 uA p-p (``signoff sim signoff/gulrx.toml
frontend --corner slow_cold`` on commit 2b04174, extracted core; the
excursion is the largest less the smallest value of ``diff_40u`` and
``diff_1m2`` in its ``frontend.dat`` from 498.4 to 600 ns, read by a short
script not kept in the repository, at this corner alone).

.. include:: electrical.rst

Offsets over mismatch
---------------------

Nothing is trimmed, so every offset must fit its budget at 3 sigma over
mismatch. The output offset of OUTP - OUTN costs eye about 0 V, and the
drop that the AGC holds sets the 1.2 mA p-p swing. The ``offsets`` bench
reads both at DC light over 30 fixed seeds at slow_cold and fast_cold, the
corners with the widest and the narrowest 40 uA p-p swing, with the
extracted core. The output offset loop leaves about 1.4 mV (one sigma) at
the output, against 7.5 to 8.2 mV without it. The drop's spread comes from
the detector and is not yet inside the span budget that its rows assume
(see Known limits).

.. include:: mismatch.rst

The frontend bench, each seed one die at both levels (``signoff sim
benches/crossings.toml frontend`` on the design of commit f7c304d,
extracted core), gave a swing span of 0.48 to 1.12 dB and an eye about
0 V of 71.5 to 76.3 % over 8 seeds at fast_cold, and a span of 0.82 to
1.59 dB and an eye of 78.7 to 82.7 % over 10 seeds at slow_cold, with the
mean output level between -3.4 and +3.8 mV. The 30-seed runs of
``make corners`` were not made on this design.

Typical curves
--------------

Every curve is at typical with the extracted core. The transimpedance,
noise and supply rejection curves are from ``benches/run_plots.py`` on the
design of commit 5e60e01, the eyes from ``make tia`` on commit bd97379 and
the swing against level from ``make sweeps``, named under Long sweeps. At
typical the rms noise over 10 to 700 MHz is 5.57 pA/rtHz, the supply
rejection at 100 MHz is 43.9 dB at AGC idle and 27.0 dB at full, and the
worst peaking over the AGC states is 1.40 dB at 20 uA DC.

.. image:: zt_states_typical.png

.. image:: noise_typical.png

.. image:: eye_40u_typical.png

.. image:: eye_1m2_typical.png

.. image:: swing_vs_level_typical.png

.. image:: psrr_typical.png

AGC loop
--------

The photocurrent's mean lowers the TIA output by the mean current times the
DC transimpedance. With R the feedback resistance, Rf in parallel with the
branch, that transimpedance is Zt0(R) = (gm R - 1)/(gm + 1/Rout). The
detector low-passes TIA_OUT and REP_OUT with 30 ns filters and compares
their difference with a threshold of 30 mV, made by a mirrored current in
an rppd so that it follows the resistor corner. The integrator drives VAGC,
the gate of both shunt FETs, so the loop holds the mean drop at the
threshold, and the output swing near twice the threshold times the
post-amplifier gain. In ``make sweeps`` (named under Long sweeps) VAGC
ends 12 mV above its dark level at 10 uA p-p and 32 mV above it at 20 uA
p-p, both under the shunt FET's turn-on, and the swing at 40 uA p-p is
0.35 dB above its level at 600 uA p-p.

The integrator is a degenerated OTA with a Gm near 95 uS into 2.4 pF,
running on VDDH with HV cascodes, because the shunt FET's gate needs more
than VDD at 1.14 V. A plain RC of 100 ns was tried first and put the loop
crossover at 0.2 to 0.6 MHz, too slow for settling within 400 ns. VAGC has a
floor 0.11 to 0.19 V under the shunt FET's turn-on, deeper at 85 C, so
that the FET stays off in the dark and weak light still engages the loop
within the 600 ns run, and a clamp above its deepest state.

The table gives the loop's crossover and phase margin over the AGC states
from onset to 600 uA DC, from the ``stability`` bench (double injection at
the integrator output, and at each input device for the TIA loops), in the
``signoff run`` that ``.ci/run`` made in a fresh clone of commit 446dcb2.

.. include:: loop.rst

The model bench (``model``) reads the closed-loop time constant as the
integrator's capacitance over the OTA's Gm times the slope of the drop
against VAGC, at 300 uA DC. In the same run it is 81 ns at typical, 120 ns
at slow_hot, 97 ns at slow_cold and 59 ns at fast_cold, and the model
carries it with every other parameter taken at the same corner.

Test mode
---------

A tester drives TCLK at 50 MHz and raises TEST_EN with no light on the
photodiode. TEST_EN passes a two-flop synchroniser, so the sequence starts
three or four TCLK edges later. The sequencer then steps the DAC codes 0 to 7,
each for 32 TCLK cycles. During a code the DAC is on for one cycle and off
for the next, a 25 MHz square wave of the code times 100 uA into IN, and the
detector's threshold is raised to about 90 mV. AGC_ACT is sampled at the last
cycle of each code. After code 7 the sequencer drives one start bit (high)
and then the eight samples, code 0 first, on TDO. TDO changes on the
falling edge of TCLK, so you sample it on the rising edge. After the eighth
bit TDO is low and the DAC is off until TEST_EN falls.

.. list-table::
   :header-rows: 1

   * - Event
     - TCLK rising edges after TEST_EN rises
     - Time at 50 MHz
   * - sequence starts (code 0 driven)
     - 3 to 4
     - 60 to 80 ns
   * - code n held
     - 32 cycles each
     - 640 ns each
   * - start bit on TDO
     - after 256 cycles of codes
     - about 5.2 us
   * - last signature bit on TDO
     - 9 cycles after the start bit
     - 5.34 to 5.36 us

A good die reads 0b11111000 (codes 3 to 7 high, code 7 as the most
significant bit). AGC_ACT is set to trip at the depth reached with 250 uA
p-p, between codes 2 and 3. A unit source stuck on or off of any weight
changes the signature: in the model, stuck on gives 0b11111111 for each
weight, and stuck off gives 0b11110000 for weights 1 and 2 and 0b10001000
for weight 4 (``sequencer`` bench).

``make testmode`` runs the whole tester sequence on transistors, with the
gate-level sequencer (84 kit cells) and the extracted core, in the dark from
a supply ramp, with TEST_EN rising 3 ns before a TCLK edge at 607 ns. The
signature is decoded from TDO on the rising TCLK edges. On commit 0da5df5
every locked corner read the good signature, with the start bit 259 TCLK
edges after TEST_EN rose. Each corner took about 70 CPU minutes. In a
fresh clone of commit 5ce51b6, ``make testmode JOBS=4`` (73.8 minutes) gave
the same signatures and VAGC values at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Signature
     - AGC_ACT, codes 0 to 7
     - VAGC at the end of codes 2 and 3 (V)
   * - typical
     - 0b11111000
     - 00011111
     - 0.944, 0.978
   * - slow_hot
     - 0b11111000
     - 00011111
     - 0.968, 1.005
   * - slow_cold
     - 0b11111000
     - 00011111
     - 1.077, 1.109
   * - fast_cold
     - 0b11111000
     - 00011111
     - 0.917, 0.947

TEST_EN low resets the sequencer asynchronously and holds the DAC off, its
code at 0, the threshold at its mission value and TDO low through gates
that need no clock. With TCLK stopped the receiver works normally, and
AGC_ACT keeps its last value.

Long sweeps
-----------

``make sweeps`` runs the receiver on transistors at typical with the
extracted core, one 600 ns run from power-up a level, a dark-to-light step
after 1 us of dark at three levels, and 2 mA p-p of overload with the peak
stress of every gate. It then runs the model, with the model bench's
parameters at typical, on a finer grid of levels and over a 12 us record
that is too long for the transistors. The figures below are from
``make sweeps JOBS=3`` in a fresh clone of commit d6c8a6b, whose circuit is
that of the sign-off run named under Electrical characteristics (13.7
minutes, 37.8 CPU minutes on 8 cores, exit 0).

.. include:: sweeps.rst

.. image:: step_typical.png

.. image:: model_long_typical.png

The swing is regulated near 94 to 112 mV from 40 uA to 2 mA p-p. Below
that it follows the light, 3.0 to 3.1 mV per uA p-p at 10 and 20 uA p-p,
which reaches the regulated 95 mV near 31 uA p-p. At 40 uA p-p the AGC is
the slowest to settle: 444 ns from power-up and 431 ns after a dark-to-light
step, against 187 to 271 ns at 600 uA to 2 mA p-p (the settling row of
the specification is at 1.2 mA p-p). Under 2 mA p-p the
input peaks at 1.06 V. The highest stress on a thin-oxide device is
1.31 V (gate to drain of the inverter after the comparator's StrongARM
latch, whose input rises 0.11 V above the 1.2 V supply at some instant of
the run; the cause was not traced) and on a thick-oxide device 3.31 V (a
test DAC switch at VDDH 3.3 V). In the model's long record, VAGC settles
214 ns after 1.2 mA p-p arrives, returns to its floor 511 ns after the
light goes, and settles 749 ns after 40 uA p-p arrives.

Application notes
-----------------

VDDH
   The AGC control stage runs from the 3.3 V I/O supply, because at 1.14 V
   the shunt FET's gate needs more than VDD. Either supply may come up first with light on the photodiode: with either one
   300 ns late, IN stays under 1 V (``powerup`` bench, every corner).

IREF
   Source 50 uA into IREF from VDD. Every bias current is mirrored from it,
   so an error in IREF scales the TIA and post-amplifier currents and the
   detector threshold with it.

Photodiode
   Connect the anode to IN and the cathode to a bias that carries none of
   the VDD ripple, such as a filtered supply. The benches hold the cathode
   on a quiet source at the VDD voltage. With the cathode on VDD, the supply
   rejection fails its 20 dB row.
   The design assumes 0.3 pF of diode and 100 fF of pad. The replica carries
   0.4 pF on its input to match them, so a diode of a very different
   capacitance costs supply rejection and peaking. A limiter from IN into
   the input device's drain holds IN under about 1.1 V at 2 mA p-p, with no
   supply or bias needed.

Outputs
   OUTP and OUTN are designed for the CDR input, 150 fF a side. The mean of
   the data is removed, so the eye is centred on 0 V and you can slice at
   0 V. The output offset loop holds the time average of OUTP - OUTN at
   zero with a crossover of 2 to 4 MHz, and leaves a mean level of about
   +2 mV at the sampling phase, because the one and zero edges are not
   alike.

Known limits
------------

These are listed in ``signoff/pending`` and are not met.

- The AGC_ACT trip over mismatch. The trip holds at every locked corner,
  but over seeds at slow_cold 9 of 23 read code 2 or code 3 wrongly, and at the crossing of fs transistors at -20 C and 1.32 V
  AGC_ACT stays low at code 3. A good die can therefore fail the test-mode
  signature.
- The swing span over mismatch has been run over 8 seeds at fast_cold and
  10 at slow_cold (1.59 dB at worst), not over the 30 seeds of
  ``make corners``.
- The drop that the AGC holds over 30 seeds at slow_cold and fast_cold
  spreads by 2.2 to 3.4 mV (one sigma), wider than the span budget of its
  rows, which assume that the 40 uA p-p swing does not follow it.
- Cascode headroom in test mode at the crossing of ff transistors with wcs
  resistors at 85 C and 1.14 V: 30.9 mV over Vdsat against 50 mV, in the on
  half of code 3.
- The AGC loop crossover falls under the 1.5 to 3 MHz band aimed for in
  part of the states at the slow corners, to 0.93 MHz at slow_hot. Phase
  margin and settling are met.
