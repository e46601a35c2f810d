Design notes
============

These notes record how gulrx was sized, the headroom and margins it has at
every locked corner, and each design failure met on the way with its cause
and fix. The core (both TIAs, both shunt branches and the post-amplifier
input pair) is drawn, and unless a section says otherwise its figures come
from its capacitance-only extraction. The other cells are xschem schematics
with the kit's junction areas and estimated wire loads (``cparasitic``). The
benches are in ``benches/``.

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
       slow_cold, following Zt0(R) = (gm R - 1)/(gm + 1/Rout). Cfs moves no
       state's peaking (see "Shunt branch capacitor")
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
   * - VAGC floor
     - 19 kOhm rppd at 5 uA under a copy of the shunt FET at turn-on, a
       follower whose reference diode runs at a quarter of the follower's
       dark density, and 20 kOhm more in test mode
     - 0.11 to 0.19 V under turn-on over twelve corners, PTAT in part, so
       that the shunt FET stays off in the dark at 85 C and 40 uA p-p still
       settles within the run at -20 C

Headroom
--------

The table comes from the ``headroom`` bench, which reads the operating point
in the dark and at 600 uA DC, with the extracted core. It was produced by
``python3 benches/headroom_table.py`` from the logs of the ``signoff run
signoff/gulrx.toml`` named in the README. The rows ``cascode_headroom``,
``bleed_headroom``, ``tail_headroom`` and ``clamp_headroom`` hold the
architecture's DC table at every corner. The input device's Vdsat is read
from a copy of the device in the bench, whose gate and drain follow IN and
DI1, because the extracted core's devices are renumbered.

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
     - 376
     - 339
     - 604
   * - post-amplifier tail, dark
     - mV
     - 153
     - 159
     - 137
     - 153
   * - post-amplifier tail, 600 uA DC
     - mV
     - 143
     - 148
     - 127
     - 144
   * - VAGC in the dark (floor)
     - V
     - 0.865
     - 0.893
     - 0.994
     - 0.859
   * - VAGC at 600 uA DC
     - V
     - 1.246
     - 1.296
     - 1.383
     - 1.196
   * - VAGC clamp over VAGC at 600 uA DC
     - mV
     - 183
     - 193
     - 178
     - 173
   * - VLEV against the replica output
     - mV
     - 13.0
     - 10.7
     - 10.2
     - 12.7

The tightest margins are the input device at 600 uA DC and slow_cold, 15 mV
over its 50 mV limit, and the VAGC clamp at fast_cold, 23 mV over its 150 mV
limit. In test mode, with the DAC toggling code 3 at slow_cold, the input
device keeps 66 mV over its Vdsat (row ``cascode_headroom_toggled``).

Shunt branch capacitor
----------------------

The TIA's closed-loop Q, with R the feedback resistance (Rf in parallel with
the branch), is

   Q = sqrt(R Rout CT Co (1 + A0)) / ((R + Rout) CT + Rout Co)

which is largest where R = Rout (1 + Co/CT), about 1.4 kOhm. The feedback
resistance passes through that value at about 20 uA DC, where the branch is
about 5 kOhm of FET channel, so peaking rises over its idle value there and
falls again as the AGC goes deeper. In that state Rfs (25 Ohm) is half a
percent of the branch, so no capacitor across Rfs can move the branch
impedance by more than that at any frequency. A capacitor that lowers the Q
of that state must sit across the channel, and with the FET off it then sits
across Rf, which is the same as a larger Cf and costs idle bandwidth. A
capacitor across Rfs acts only where Rfs is a large part of the branch. Rfs
must stay under the 120 to 150 Ohm full-depth branch, so that happens only in
the deep states, whose peaking is already under 0.3 dB, and there it needs
about 0.5 pF (a zero near 3 GHz with 100 Ohm) and a wider FET, both of which
load IN and TIA_OUT at idle.

Three attempts were simulated with ``signoff sim signoff/gulrx.toml peaking``
and ``ac`` at the four corners, on copies of the schematic netlists of commit
f586e56 changed as listed (no estimated wire loads in the drawn cells):

1. As built (Cfs 39 fF across Rfs 25 Ohm), with Cfs left out, and with Cfs
   16 times larger. Every state's peaking moves by at most 0.003 dB at every
   corner, and idle bandwidth by under 0.1 MHz.
2. A 14 fF cap_cmim across the channel (drain node to TIA_OUT). Peaking at
   20 uA DC falls by 0.36 to 0.47 dB, but idle bandwidth falls from 903 to
   817 MHz at slow_hot and from 1054 to 967 MHz at typical, so this is a
   larger Cf.
3. Rfs raised to about 90 Ohm, the FET doubled to 128 um to keep the 600 uA
   DC depth, and 600 fF
   across Rfs. Peaking rises in every state (1.28 to 1.50 dB at 20 uA DC,
   typical) and idle bandwidth falls from 903 to 850 MHz at slow_hot, because
   of the wider FET's capacitance at IN and TIA_OUT.

No place in the branch lowers the peaking of an AGC state by 0.1 dB at every
corner without costing idle bandwidth. The branch is kept as built, in the
form that the specification describes, and peaking is held by Cf (14 fF
across each Rf). No fault with Cfs left out is planted, because no row
depends on Cfs. The table gives each state's peaking in dB, with the built
Cfs and without it, from attempt 1 (states by DC input current in uA).

.. list-table::
   :header-rows: 1

   * - Corner
     - Cfs
     - 0
     - 20
     - 40
     - 60
     - 100
     - 150
     - 200
     - 250
     - 300
     - 400
     - 500
     - 600
   * - typical
     - 39 fF
     - 1.06
     - 1.28
     - 1.06
     - 0.68
     - 0.18
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - typical
     - none
     - 1.06
     - 1.28
     - 1.06
     - 0.68
     - 0.18
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - slow_hot
     - 39 fF
     - 0.59
     - 0.94
     - 0.72
     - 0.41
     - 0.06
     - 0.01
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - slow_hot
     - none
     - 0.59
     - 0.94
     - 0.72
     - 0.41
     - 0.06
     - 0.01
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - slow_cold
     - 39 fF
     - 0.81
     - 1.19
     - 0.90
     - 0.54
     - 0.10
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - slow_cold
     - none
     - 0.81
     - 1.19
     - 0.90
     - 0.54
     - 0.10
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - fast_cold
     - 39 fF
     - 1.43
     - 1.60
     - 1.24
     - 0.78
     - 0.20
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - fast_cold
     - none
     - 1.43
     - 1.60
     - 1.24
     - 0.78
     - 0.20
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00

Loop gain of the TIA
--------------------

The ``stability`` bench measures the loop gain of each shunt-feedback loop
by double injection. It takes the netlist that sign-off gives it, schematic
or extracted, finds every finger of the input device (gate on IN or RIN,
drain on DI1 or DI2, source on VSS), moves their gates to a new node, and
places a voltage probe and a current injector between that node and the
old one. Two AC runs at each AGC state give Middlebrook's voltage loop gain
Tv and current loop gain Ti, combined as T = (Tv Ti - 1)/(Tv + Ti + 2). In
the sign-off run named in the README (extracted core, typical), the loop
gain at 1 MHz is the stage's own gain, about 13.5, on the replica and in the
dark, and 39 to 65 on the main TIA above onset, where the AGC loop still acts
at 1 MHz. Crossover rises from 0.70 GHz in the dark to 2.80 GHz at 600 uA
DC. The least margin is 54.2 degrees, on the main TIA at 40 uA DC and
fast_cold, near onset. The two-pole estimate
from the closed-loop response, which the first cut used, is printed beside
it and reads 2 to 3 degrees lower in the worst state.

Drawn core
----------

``layout/core.tcl`` draws ``core`` with Magic's device generators: the
main and replica input devices and cascodes interleaved with dummies at the
ends, Rf and RL mirrored about the centre with dummies, the bleed sources
interleaved in one well, the post-amplifier pair as ABBA, and each shunt
branch beside its own TIA. Tracks run on Metal3, stubs on Metal2, and the
pieces of IN, RIN, TIA_OUT and REP_OUT are joined on Metal4. The cell is
43.9 um by 67.8 um (2976 um2).

The first drawing lost 15 % of the bandwidth against the schematic (897
against 1054 MHz at typical, 769 against 903 MHz at slow_hot for the whole
receiver). Most of it came from two couplings. Metal1 stripe-to-stripe
coupling inside the bleed, shunt and cascode devices added about 30 fF to
TIA_OUT and REP_OUT, and TIA_OUT coupled 9.5 fF to the branch node, which
sits on IN through Rfs, so that coupling acts as extra Cf (about 4.7 MHz
per fF). Contacting only the middle of each stripe, a floorplan that keeps
the branch node and IN away from TIA_OUT, and Cf placed between its two
joins brought TIA_OUT from 59.7 to 32.2 fF, the TIA_OUT to branch-node
coupling from 9.5 to 1.8 fF and IN from 17.6 to 13.5 fF, and the whole
receiver to 971 MHz at typical and 832 MHz at slow_hot. Drawing Rf in two
halves had added 70 Ohm of head resistance, so Rf and RL are each one piece.
Note that the extraction is capacitance only, so the added source and drain
resistance of the partly contacted stripes is not simulated.

Margins
-------

The first cut met every row on the schematic, but with little room in three
of them. The table compares its figures with those of the extracted core in
the sign-off run on the design of c3cf752 (worst corner in brackets), before
the VAGC floor was raised for the span over mismatch. The README gives the
figures of the present design.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - First cut, schematic
     - Now, extracted core
     - Margin
   * - transimpedance
     - at least 66 dBOhm
     - 69.08 (fast_cold)
     - 69.08 (fast_cold)
     - 3.1 dB
   * - bandwidth
     - at least 700 MHz
     - 930 against 10 MHz, 890 against 100 MHz (slow_hot)
     - 832 (slow_hot)
     - 132 MHz
   * - peaking
     - at most 2 dB
     - 1.63 (fast_cold)
     - 1.67 (fast_cold)
     - 0.33 dB
   * - noise
     - at most 8 pA/rtHz
     - 5.97 (slow_hot)
     - 6.02 (slow_hot)
     - 2.0 pA/rtHz
   * - swing_span
     - at most 3 dB
     - 2.56 (slow_cold)
     - 2.30 (slow_cold)
     - 0.70 dB
   * - psrr
     - at least 20 dB
     - 20.89 (slow_cold)
     - 20.99 (slow_cold)
     - 0.99 dB
   * - psrr_mismatch
     - at least 20 dB
     - 25.58 (typical)
     - 25.74 (typical)
     - 5.7 dB
   * - agc_settling
     - at most 400 ns
     - 361 (slow_hot)
     - 370 (slow_hot)
     - 30 ns

The swing span is set by the 40 uA p-p case. Its mean lies only about 8 mV
past the threshold, so the OTA pushes VAGC up from its floor at about
0.3 mV/ns and VAGC is still climbing at 600 ns. The floor had been set by
rhigh, whose corner and temperature put the gap at about 0.33 V at slow_cold
instead of 0.25 V. With an rppd the gap is near 0.25 V at every corner and
the span at slow_cold fell from 2.47 to 2.11 dB on the schematic and is
2.30 dB extracted. A 1.2 times larger OTA Gm (degeneration 12 to 8 kOhm)
brought the span to 1.75 dB at slow_cold but put settling at 1.2 mA p-p at
409 ns there, so it was not kept.

The supply rejection at full AGC is limited by the bleed sources. VDD ripple
across their source-drain voltage drives the same current into TIA_OUT and
REP_OUT, and with 600 uA in the shunt FET its gate-source voltage follows
TIA_OUT, so the main TIA's output impedance at 100 MHz is about half the
replica's. With the VDD pin of each block on a source of its own (extracted core,
slow_cold, 600 uA DC), the bias block's VDD, through VBP, and the core's
VDD each give about -7 dB alone and leave 0.065 V/V (-24 dB) together, and the post-amplifier's own VDD adds
0.011 V/V whose sign follows the mismatch of the output offset loop: its
correction pair carries the VDD ripple as common mode on both gates, and a
pair unbalanced by the offset it corrects turns part of it into a
difference. That part is the spread of the supply rejection over seeds,
sigma 2.1 dB at slow_cold over the 30 seeds of the ``psrr`` bench in the CI
run on 9489cc4 (22.46 dB at the worst seed). These were simulated
(schematic, slow_cold, 600 uA DC) and not kept:

- VBP decoupling to VDD doubled to 6 pF: +0.7 dB, but the slower bias start
  put settling at slow_hot at 420 ns.
- Bleed sources at 0.3 um instead of 0.2 um: +0.5 dB, for a larger device on
  TIA_OUT.
- The shunt FET's gate taken from VAGC through 50 kOhm with 150 fF to its
  source, so that its gate-source voltage holds at 100 MHz: +3.4 dB, but the
  FET's gate-drain overlap then acts as feedback capacitance and idle
  bandwidth fell by 12 %.
- Post-amplifier loads raised to 290 Ohm: transimpedance +0.74 dB and supply
  rejection -0.74 dB, because the ripple comes from the TIA outputs.

The transimpedance at the crossing of ss transistors with bcs resistors at
85 C and 1.14 V is 67.1 dBOhm with the extracted core (``make corners``),
against 66.95 dBOhm on the first cut's schematic, so its margin is 1.1 dB.
It was not raised, because the only cheap lever, the post-amplifier gain,
costs supply rejection one for one.

Corners and crossings
---------------------

``make corners`` runs every bench of the models configuration once at eight
crossings that the specification's ranges allow, then the frontend and
offsets benches over 30 fixed seeds at slow_cold and fast_cold, the trip
bench over 30 seeds at slow_cold and at the corner set in
``benches/run_corners.py`` as the one whose nominal trip lies nearest a
window edge (fast_cold until the trip bench prints its trip current), and
the DAC error bench over 30 seeds at typical, and writes
``build/corners/table.md``. Beside signoff's own rows, that table holds a
seed table for each figure: mean, sigma, worst seed and the 3 sigma figure
against its target, with the seeds off target. A seed that crashed or
printed no figure fails its row. ``benches/mismatch_table.py`` turns
``build/corners/seeds.csv`` into the datasheet's mismatch table. The whole
run was not made on the design with the output offset loop. Its configuration,
``benches/crossings.toml``, adds the crossing corners to
``signoff/gulrx.toml``, so the core is simulated from its extraction.
``signoff sim`` marks its rows "on the schematic" because the kit's
inverter and tie cells stay schematics, and the netlist of each run holds
the extracted core.

Three crossings at 85 C were added after the swing span missed there (see
"Floor follower at the wrong density" under Design failures): ff with bcs
passives at 1.32 V and at 1.14 V, and tt at 1.32 V. The frontend bench
alone, run with ``signoff sim benches/crossings.toml frontend`` on the
design of commit f7c304d (extracted core), gives these swing spans:

.. list-table::
   :header-rows: 1

   * - Corner
     - Span (dB, at most 3)
     - Before the floor follower's fix
   * - typical, slow_hot, slow_cold, fast_cold
     - 0.18, 0.10, 1.10, 0.60
     - 1.21, 1.49, 0.13, 1.88
   * - ff, bcs, 85 C, 1.32 V and 1.14 V
     - 1.94, 1.58
     - 5.02, 3.81
   * - tt, 85 C, 1.32 V
     - 1.04
     - 3.01
   * - ss, bcs, -20 C and 85 C, 1.14 V
     - 0.21, 0.48
     - 1.39, 2.33 (on 0381156)
   * - ff, wcs, 85 C, 1.14 V; sf, 85 C; fs, -20 C
     - 1.07, 0.65, 0.14
     - 2.40, 1.88, 0.81 (on 0381156)

Over 10 seeds at slow_cold the span runs from 0.82 to 1.59 dB and the eye
from 78.7 to 82.7 % (same design and command, ``--samples 10``). The other
benches of the configuration, all but model, sequencer and flow, were run
once at all eight crossings on the same design: every row is met but the
two test-mode rows listed in ``signoff/pending``. AGC_ACT stays low at
code 3 at fs, -20 C, 1.32 V, as before, and the cascode headroom with the
DAC toggling at ff, wcs, 85 C is 30.9 mV, against 33.4 mV before the floor
follower's fix (trip bench on 8464ac4), because the test-mode floor now
sits deeper. The transimpedance is 67.30 dBOhm at worst (ss, bcs, 85 C) and
67.50 dBOhm at ff, bcs, 85 C, 1.14 V. At fs, -20 C, 1.32 V the peaking and
stability benches first failed to find the operating point at 250 uA DC
(see "Stiffer operating point" under Design failures).

The rest of this section is from ``make corners JOBS=8`` on commit
0381156, which ran alone on the machine's 8 cores until its trip seeds and
then shared it with a sign-off run. The crossings took 35 minutes. The runner was stopped during the trip
seeds, so it wrote no ``table.md``, and the figures below were read from
each run's own table. The table gives the worst figure of each bench
against its row. The seeded runs follow it.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, bcs, -20 C, 1.14 V
     - ss, bcs, 85 C, 1.14 V
     - ff, wcs, 85 C, 1.14 V
     - sf, 85 C, 1.14 V
     - fs, -20 C, 1.32 V
   * - transimpedance (dBOhm, at least 66)
     - 68.23
     - 66.76
     - 70.08
     - 68.78
     - 70.64
   * - bandwidth (MHz, at least 700)
     - 994
     - 970
     - 882
     - 927
     - 1030
   * - peaking (dB, at most 2)
     - 1.26
     - 1.00
     - 0.92
     - 1.12
     - 1.68
   * - noise (pA/rtHz, at most 8)
     - 5.45
     - 6.75
     - 6.01
     - 6.30
     - 5.01
   * - psrr (dB, at least 20)
     - 21.78
     - 23.13
     - 27.47
     - 24.35
     - 28.40
   * - power (mW, at most 11)
     - 7.00
     - 7.12
     - 7.79
     - 7.45
     - 9.31
   * - TIA and AGC phase margin (deg, at least 45)
     - 57.0, 72.1
     - 60.0, 75.0
     - 58.6, 69.6
     - 57.9, 72.1
     - 53.3, 68.7
   * - cascode headroom, dark and full (mV, at least 50)
     - 70.5
     - 92.2
     - 106.5
     - 94.1
     - 99.2
   * - V(IN) peak with a supply late (V, at most 1.6)
     - 0.966
     - 0.963
     - 0.858
     - 0.943
     - 0.888
   * - swing span (dB, at most 3)
     - 1.39
     - 2.33
     - 2.40
     - 1.88
     - 0.81
   * - eye opening (%, at least 50)
     - 78.8
     - 79.2
     - 84.0
     - 81.7
     - 81.9
   * - AGC settling at 1.2 mA p-p (ns, at most 400)
     - 241
     - 307
     - 315
     - 304
     - 247
   * - AGC_ACT low at code 2, high at code 3
     - yes
     - yes
     - yes
     - yes
     - high at code 3 missed
   * - cascode headroom, DAC toggling (mV, at least 50)
     - 76.2
     - 89.2
     - 33.4, missed
     - 76.8
     - 87.2

Every row is met at every crossing but two, both in test mode: at ff
with wcs resistors at 85 C the input device keeps 33 mV over its Vdsat in
the on half of code 3, and at fs and -20 C AGC_ACT stays low at code 3.
Both are listed in ``signoff/pending``. The transimpedance at ss with bcs
resistors at 85 C is 66.76 dBOhm, 0.76 dB over its row, since the raised
floor lets the branch carry a little current in the dark. With the floor
at 0.15 V under turn-on, 40 uA p-p is in regulation by the end of the run
at most corners, and its swing then comes out 1.4 to 2.4 dB under the
1.2 mA p-p swing at the same threshold. The detector holds the mean drop,
and the ratio of swing to mean drop differs between the two levels, most
likely because the TIA's bandwidth rises with AGC depth; this was not
analysed further.

The frontend bench over 30 seeds at slow_cold (FC-7) took 74 minutes on
8 cores in the same run. The swing span ranges from 0.06 to 4.22 dB and
misses its row in one seed (28), where the 1.2 mA p-p swing is 77 mV
against 125 mV at 40 uA p-p. Over the 30 seeds the 1.2 mA p-p swing ranges
from 77 to 139 mV and the 40 uA p-p swing from 92 to 142 mV, and the two
do not move together. The eye opening is 52.3 % at worst (seed 27, against
the 50 % of the corner row) and the mean output level stays within -20.0
and +11.6 mV. Before the floor was raised, the first 15 seeds of the same
run on c3cf752 put the span over 3 dB in four of them, 5.01 dB at worst.
The span over mismatch therefore stays listed (``swing_span_mismatch`` in
``signoff/pending``). The 1.2 mA p-p swing follows the sum of the detector
offset (3.3 mV of the 30 mV threshold, one standard deviation) and the
offset between the TIA and its replica, so that sum must shrink without
changing how the OTA averages the signal.

The trip bench over seeds at slow_cold was stopped after 23 of its 30
seeds, to free the machine, and the DAC error seeds did not run. All of
these runs used the frontend bench's earlier 20 ps step limit and the top
level before the sequencer's output gate was added; ``make corners`` was not
run again after either change. In those
23 seeds AGC_ACT is high at code 2 in seeds 5 and 8 and low at code 3 in
seeds 4, 6, 7, 11, 17, 18 and 19. The first run of the trip seeds, on
c3cf752 with the same test-mode floor, read 8 of 30 seeds wrong. The next
section gives the analysis.

Output offset loop
------------------

Nothing in gulrx is trimmed, so the offset of OUTP - OUTN must fit the eye
budget at 3 sigma over mismatch. The mean-subtraction pair removes the
data's mean and the TIA to replica offset, because it is fed from the TIA
side, but the post-amplifier's own pairs and loads lie after it. Over 30
seeds (``offsets`` bench, extracted core) their offset had a sigma of 7.5 mV
at fast_cold and 8.2 mV at slow_cold, so mean +- 3 sigma reached 24 mV
against a 40 uA p-p swing of 60 to 81 mV.

The post-amplifier now holds its own offset inside a loop. An OTA senses
OUTP - OUTN through 20 kOhm into its gates and a small MIM on each side (a
sense pole near 20 MHz), and integrates the difference on VCOR. A correction
pair (24 um / 0.13 um a side, 200 uA tail from VBT) compares VCOR with a
reference VREF and steers up to +-50 mV of output. The mean-subtraction
pair stays as it was, so the data's mean is still removed at every level
and the loop only has to carry the offsets. What is left at the output is
the OTA's own offset. Its input pair is 10 um / 4 um (40 um2, weak
inversion at 0.75 uA a side), and its PMOS mirror is 4 um / 4 um, whose gm
is about a third of the pair's. The absolute length mismatch of the kit's
model (2 nm per instance) makes a 0.13 um device carry about 1.5 % of
current mismatch however wide it is, so every matched device of the loop
is long.

The integrating capacitor CINT (0.5 pF) runs from VCOR to VREF, and VREF
is a PMOS diode at the mirror's density, decoupled to VDD by 0.6 pF. VCOR
therefore starts on VREF at power-up and the OTA only walks it through the
offset, and supply ripple reaches both gates of the correction pair alike.
With VREF decoupled to VSS instead, the supply rejection at 600 uA DC and
slow_cold fell to 20.80 dB, and with it decoupled to VDD it is 21.93 dB
(schematic post-amplifier, ``signoff sim`` of ``psrr``).

The loop's crossover is 2.07 MHz at slow_hot, 2.76 MHz at typical and
3.91 MHz at fast_cold with 69.6 to 78.0 degrees of phase margin (row
``offset_loop_stability``), under the 5.3 MHz corner of the mean
subtraction (row ``offset_loop_crossover``). Together with the mean
subtraction the high-pass response now lifts slightly near 10 MHz, so the
transimpedance read at 10 MHz rose from 68.64 to 69.48 dBOhm at fast_cold.

.. list-table::
   :header-rows: 1

   * - Figure, 30 seeds, extracted core
     - slow_cold before
     - slow_cold now
     - fast_cold before
     - fast_cold now
   * - OUTP - OUTN in the dark, sigma (mV)
     - 8.23
     - 1.47
     - 7.53
     - 1.38
   * - OUTP - OUTN in the dark, mean +- 3 sigma (mV)
     - -25.5 to 24.0
     - -4.5 to 4.3
     - -23.2 to 21.9
     - -3.8 to 4.5
   * - OUTP - OUTN at 600 uA DC, mean +- 3 sigma (mV)
     - -24.2 to 22.6
     - -4.5 to 4.2
     - -22.5 to 21.1
     - -3.8 to 4.5

The row limit of +-7.5 mV comes from the eye budget: an offset d costs
2d/swing of eye about 0 V, and 7.5 mV on the least 40 uA p-p swing seen
over seeds (60 mV at fast_cold) takes the nominal eye of 75.9 % to about
50 %. The 3 sigma figures sit at 60 % of it.

The loop holds the time average of OUTP - OUTN at zero, while the eye is
centred on the midpoint of the one and zero levels at the sampling
phase. The two differ where rise and fall are not alike, so the nominal
mean level of the transient is +1.6 to +2.5 mV at most corners and 5.8 mV
at 1.2 mA p-p and slow_cold, against 1.4 mV at fast_cold before (frontend
bench, extracted core). The nominal eye therefore fell by 1 to 2 points:
75.9 % at fast_cold, 78.3 % at slow_cold and 80.4 % at typical.

Trip over mismatch
------------------

In the trip run over 30 seeds at slow_cold (``run_corners.py --only trip``
on commit c3cf752), VAGC at code 2 has a spread of 12.5 mV (one standard
deviation) and its mean is 32 mV below VAGC at code 3, so the comparator
must trip within 16 mV of the midpoint. The spread of VAGC follows the
mean drop that the loop holds, at -3.2 mV of VAGC per mV of drop, and the
drop itself varies by 3.5 mV. That accounts for 11.4 mV of the 12.5 mV. The
rest (5.1 mV) comes from the TIA and replica and from the DAC.

The two blocks were then taken apart in DC Monte Carlo runs at slow_cold
(30 seeds each, the kit's mismatch models). Each run held the loop with a
linear stand-in for the TIA and read the drop, or swept VAGC into the
comparator and read where the copy and reference nodes cross. The mismatch
of every device but one group was switched off with ``mm_ok=0``. These
decks were scratch runs and are not kept in the project.

.. list-table::
   :header-rows: 1

   * - Device group
     - Spread (mV, one standard deviation)
   * - detector input pair MP1, MP2
     - 1.8 of drop
   * - detector mirror load ML1, ML2
     - 2.0 of drop
   * - detector tails MT1, MT2
     - 1.1 of drop
   * - threshold sinks MTA, MTB, MTT
     - 1.0 of drop
   * - threshold and degeneration resistors
     - 0.6 of drop
   * - bias cell
     - 0.7 of drop
   * - whole detector and bias, test mode
     - 4.0 of drop (94.5 mV mean)
   * - whole detector and bias, mission mode
     - 3.3 of drop (29.7 mV mean)
   * - comparator shift sink MNSD, MNSK
     - 5.7 of trip VAGC
   * - level copy MLV and bias mirrors (bias cell)
     - 6.3 of trip VAGC
   * - comparator test copy MCOPYT
     - 3.5 of trip VAGC
   * - comparator shift source MSK
     - 2.6 of trip VAGC
   * - comparator switches, copy source MCT, diode MDIODET
     - 1.3, 1.3 and 0.9 of trip VAGC
   * - whole comparator, detector and bias
     - 13.0 of trip VAGC (1.092 V mean, the midpoint)

The comparator's static trip spreads by 13 mV, as much as VAGC itself. The
StrongARM pair adds 3.9 mV at its input, which the copy's slope of 2.3 mV
per mV of VAGC divides to 1.7 mV. Both spreads must fall to about a third
before 30 seeds hold within the 16 mV half window. The sink mirror of the
shift runs at a gm/I of 11.7 per V on 8 um2 devices and the level copy MLV
has 0.26 um2, so those are the first to enlarge, and VLEV, the trip centre
and the test-mode window must then be set again at every corner. The mean
drop in test mode is the other half, and the next note shows that the
detector cannot simply be made larger.

A current-sensing test copy was then tried in scratch runs at slow_cold
(30 seeds, the kit's mismatch models, the receiver's own netlists, the DAC
toggling). The copy is a quarter of the shunt branch, FET, Rfs and a 4 Rf
copy of the feedback resistor, gated by VAGC, with its source held at the
low-passed TIA_OUT by an OTA buffer and its drain at the low-passed
REP_OUT. Its current is compared with a 12.5 uA mirror of IREF, so the
detector offset drops out: its correlation with the trip fell to zero,
where it accounts for 25 uA of the present scheme's trip. Expressed as the
input current at which AGC_ACT trips, against the window of 213 to 281 uA
p-p left after the DAC allowance:

.. list-table::
   :header-rows: 1

   * - Scheme, slow_cold, 30 seeds, DAC toggling
     - Mean (uA p-p)
     - Sigma (uA p-p)
     - Seeds in the window
   * - present comparator, static trip
     - 227
     - 54
     - 10
   * - current-sensing copy, reference re-centred, static trip
     - 247
     - 26
     - 24
   * - the same with the StrongARM's 3.9 mV offset added
     -
     - 39
     - about 19, estimated

It was not built. At slow_cold the shunt FET conducts only in the on half
of the toggle and only just above threshold (about 25 mV of overdrive, 8 mV
with DC light), so a copy held at the mean filter levels sits below
threshold and reads 9 to 22 % of the shunt FET's mean current, and most of
what it reads is the Rf copy's share. The rest of its spread comes from the
offset between IN and RIN (3.3 mV, one sigma), which the drain on the
low-passed REP_OUT does not see. With one reference, the nominal trip moves
from 239 to 289 uA p-p over the locked corners, outside the window at
slow_cold. The buffer adds about 35 uA in test mode and an estimated
1500 um2, and loads LPT with 40 to 100 fF that LPR would need matched. The
trip over mismatch stays listed. The scratch decks are not kept in the
project.

Real-number model
-----------------

The model (``model/gulrx_model.sv``) steps the TIA as two nodes every
10 ps, with the input device's gm, the output resistance, Rf and three
fitted capacitances, so Zt0(R) follows from the same law as the circuit.
The shunt branch is Rfs in series with a FET whose law runs smoothly from
weak to strong inversion, with its source on TIA_OUT. The detector filters,
both thresholds, the OTA's Gm and its saturation, the integrator, the floor
and clamp, the post-amplifier with its mean subtraction, the test DAC and
the comparator's trip VAGC are carried as well. The model bench fits every
parameter from DC, AC and a short power-up run of the receiver at the
corner, fitting the input device and the shunt FET together to the DC drop
and holding them to the small-signal transimpedance of the light states.

Because the AGC pins the amplitude, the bench also compares VAGC, the
settling time and the test-mode VAGC. A first slow_cold run, with the
threshold's drift taken at fixed VAGC levels, missed the test-mode VAGC by
28.6 mV. The drift caused by the floor and clamp leakage is now taken as a
straight line near each mode's own working VAGC. Two parts are estimates,
not fits: the DAC's edge time constant is fixed at 0.3 ns, and the power-up
holds the TIA until the replica is half up and lets the floor follow the
dark VAGC trajectory.

Test sequencer
--------------

TEST_EN low resets all 25 registers asynchronously, and a separate output
gate ANDs the test line, the three code bits and TDO with TEST_EN, so they
fall with TEST_EN and need no clock. The code bits are driven on even
cycles only, and the test line is high only while codes step, so the DAC is
off once the frame is out. TEST_EN paths into the registers are bounded by
a 10 ns maximum delay with no hold check, because TEST_EN is asynchronous
and passes the synchroniser. In the stock flow (``flow/run.sh``, slow
1.08 V, 125 C and fast 1.32 V, -40 C Liberty of the kit, 5 % derate, one
parasitic extraction for both) the sequencer routes with no violation,
4.9 ns of setup slack and 0.138 ns of hold slack, in about 2 minutes.

The testbench misses two slips. A sample taken one cycle early passes,
because AGC_ACT has long settled by then. Removing the output gate passes
the RTL testbench, because the reset registers drop too; the reset test
catches it with 22 unknown bits.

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
   the shunt FET sits on the TIA mean, 90 mV lower in test mode. The next
   note gives the fix.

AGC_ACT trip with the DAC toggling
   In test mode the DAC toggles at 25 MHz, so TIA_OUT spends half of each
   cycle at dark and half about 180 mV lower, and the shunt FET reaches its
   depth at another VAGC than with DC light. With the copy on VLEV, AGC_ACT
   stayed low at both codes at every corner. The comparator now has a
   test-mode copy of the shunt FET (16 um, a quarter of MS1, at 20 uA) whose
   source sits 160 to 180 mV below VLEV, on a node set by 25 uA in two
   resistors cut like the detector's threshold resistor. The 25 uA is
   returned to VLEV so that VLEV does not move, and an identical switch in
   the shift path cancels the 20 mV drop of the copy's source switch at
   slow_cold.

DAC and comparator bias inputs ran high
   The bias mirror outputs that feed the DAC and the comparator had their
   drains at VDD less a PMOS diode drop, so the DAC gave 334 uA at code 3
   and fast_cold. An input cascode in the DAC, and in the comparator in test
   mode only, holds each pin at the bias diode's voltage.

Cascode headroom with the DAC toggling
   With 0.1 ns DAC current edges the TIA overshot, and the input device kept
   only 36 mV over its Vdsat at slow_cold in the on half. A 1 pF capacitor
   on the DAC's sum node, switched in only while the DAC is enabled, slows
   the edges to about 0.4 ns, which leaves 66 mV.

Test-mode parts on the mission lines
   The first test-mode parts moved the mission supply rejection by up to
   0.14 dB, because the copy's gate coupled VAGC onto VLEV and large PMOS
   drains and gates hung on the mission lines. Isolation switches and a
   separate gate line and diode for the test legs leave it within 0.02 dB.

Probe on a renamed node
   After the core became one extracted cell, an E source in a bench that
   still named ``xdut.xtia.di1`` made a new floating node, and the
   operating point failed as a singular matrix. Benches name the extracted
   nets (``xdut.xcore.xtia_di1``).

VLEV loaded by the comparator
   The comparator pushes its copy and reference currents into VLEV, 16 uA in
   mission mode in its first version, which lifted VLEV by 25 mV and with it
   the VAGC floor and clamp. With 6 uA legs VLEV sits 11 to 14 mV above the
   replica output in mission mode.

Bandwidth lost in the first drawing
   The first drawing of the core lost 15 % of the bandwidth against its
   schematic, 769 MHz at slow_hot against 903 MHz. Metal1 stripes coupled
   TIA_OUT and REP_OUT to their neighbours inside the bleed, shunt and
   cascode devices, and TIA_OUT coupled 9.5 fF to the shunt branch node,
   which acts as feedback capacitance because that node sits on IN through
   Rfs. Contacting only the middle of each stripe and a floorplan that keeps
   the branch node and IN away from TIA_OUT brought the receiver back to
   832 MHz at slow_hot. Drawing Rf in two halves had added 70 Ohm of head
   resistance, so Rf and RL are each one piece.

VAGC floor gap at slow_cold
   The floor resistor was rhigh. Its wcs corner and its temperature
   coefficient put the floor 0.33 V under turn-on at slow_cold instead of
   0.25 V, so the 40 uA p-p case took longest to engage at the corner with
   the least span margin. An rppd of the same 50 kOhm holds the gap near
   0.25 V at every corner, and the idle branch still stays above 200 times
   Rf at fast_cold.

VBP decoupling slowed the start-up
   Doubling the capacitor from VBP to VDD to 6 pF raised the supply
   rejection at slow_cold by 0.7 dB, but VBP then took longer to leave VDD
   after the supply ramp, and AGC settling at 1.2 mA p-p and slow_hot rose
   from 362 to 420 ns, past the 400 ns target. The capacitor is back at
   3 pF.

Device probes in the extracted core
   The headroom bench read the input device's Vdsat as
   ``@n.xdut...xmi1.nsg13_lv_nmos[vdss]``, which does not exist once the
   core is extracted, because Magic renumbers the devices and splits them
   into fingers. The bench now reads it from a copy of the device whose gate
   and drain follow IN and DI1 through bench E sources. Inner nets of the
   extracted core are named as Magic flattens them (``xcore.xtia_di1`` for
   ``xcore.xtia.di1``), and the benches use those names.

Core netlist under another PDK setting
   With the environment variable PDK set to another kit, the kit's xschemrc
   stopped before the project's cell folder was added to the symbol path, so
   the core's netlist came out with its three children missing. The
   project's xschemrc sets PDK itself, and the netlist rule fails on a
   missing symbol.

Larger detector for offset
   To cut the spread of the drop, the detector's input pair, tails and
   mirror load were each given four times the area at the same W/L. In the
   DC Monte Carlo run the spread fell from 4.0 to 2.9 mV in test mode and
   from 3.3 to 1.85 mV in mission mode. In the whole front end at slow_cold
   (``signoff sim`` of ``frontend``, extracted core) the swing span then rose
   from 2.30 to 3.18 dB, past its row, with 96.6 mV of swing at 1.2 mA
   against 139.2 mV at 40 uA. In the trip bench the VAGC step from code 2 to
   code 3 shrank from 32 to 21 mV, and the AGC phase margin at typical fell
   from 69.4 to 66.1 degrees. The larger pair puts 163 fF more on LPT and
   the longer tails give 20 % more current against their 2 um diode, and
   the loop's averaging of the signal changed with them. The detector was
   left as it was, and the trip over mismatch stays listed.

   That rejection rested on a design from before the VAGC floor was
   raised, so the same four-times detector was run again on the design of
   commit 331ca88 (``signoff sim`` of ``frontend`` and ``offsets``, extracted
   core, the frontend deck of that commit with both levels in one deck).
   The swing span came out 0.15 dB at slow_cold against 0.26 dB for the
   detector as built, and 1.97 against 1.90 dB at fast_cold, both under
   their row, with 101.0 and 102.7 mV of swing at slow_cold against 111.1
   and 114.4 mV. Settling at 1.2 mA p-p rose from 318 to 337 ns at
   slow_cold and from 218 to 272 ns at fast_cold, and the AGC phase
   margin at typical fell from 69.4 to 66.0 degrees. Over 30 seeds the
   drop at 600 uA DC fell from 2.65 to 1.59 mV (sigma) at fast_cold but
   rose from 3.62 to 4.18 mV at slow_cold, where one seed held only 8.2 mV
   at 20 uA DC. The span no longer rules it out, but the slow_cold spread
   was not explained in the runs made, so it was not built.

Integrator Gm rerun
   The 1.2 times integrator Gm (degeneration from 12 to 8 kOhm) was run
   again on the design of commit 331ca88 for the same reason. Settling at
   1.2 mA p-p came out 380 ns at slow_cold against 318 ns, and 264 against
   218 ns at fast_cold, within the 400 ns target, and the swing span
   0.27 dB at slow_cold and 1.75 dB at fast_cold. The AGC crossover rose
   from 0.94 to 1.43 MHz to 1.11 to 1.64 MHz at slow_hot and reached 1.52
   to 1.79 MHz at slow_cold, with 70.4 and 67.6 degrees of phase margin.
   Settling at slow_hot, the corner with the slowest settling (370 ns as
   built), was not run with it, so it was not built, and the crossover
   stays listed.

Swing span over mismatch
   The first frontend run over seeds at slow_cold (``make corners`` on the
   design of commit c3cf752, stopped after 15 of its 30 seeds) put the swing
   span over 3 dB in 4 of the 15 seeds, 5.01 dB at worst. The 40 uA p-p case
   had not settled at 600 ns. Its VAGC was still climbing from the floor, so
   its swing was the unregulated 133 to 150 mV, while the 1.2 mA p-p swing,
   which the threshold holds, ranged from 83 to 160 mV with the detector and
   TIA offsets. The floor now sits 0.15 V under turn-on instead of 0.25 V
   (floor rppd 57 um long instead of 95 um), so 40 uA p-p regulates to the
   same threshold within the run and both swings follow the offsets
   together. The nominal span at slow_cold fell from 2.30 to 0.15 dB. The
   small current that the branch now carries in the dark costs 0.4 to
   0.5 dB of idle transimpedance.

Raised floor in test mode
   With the floor 0.15 V under turn-on, the sign-off run put AGC_ACT high at
   code 2 at typical and fast_cold. In test mode TIA_OUT sits about 90 mV
   under the dark level that the floor copy follows, so the floor held VAGC
   above the depth that code 2 needs, and the drop at code 2 came out at
   69 to 81 mV against the 90 mV threshold. A 20 kOhm rppd now follows the
   floor resistor, and a PMOS switch gated by TEST shorts it in mission
   mode, so test mode keeps the 0.25 V gap with which the trip was set.


CI over its 20 minutes
   The CI run on commit c13543d took 22.1 minutes on 8 cores (147 CPU
   minutes). Its longest runs were the frontend bench, 16 to 17 minutes a
   corner, and the powerup bench, 10 minutes a corner. The frontend's step
   limit is now 40 ps, 20 points a bit, instead of 20 ps. Both limits were
   run side by side on the same deck at typical: the 40 ps run took 10
   minutes against 17, the eye moved from 81.65 to 81.13 %, the swing span from 1.09 to
   1.19 dB and the settling from 264.0 to 265.2 ns. A 10 ps limit stopped
   with a time step too small at 42 ns. The powerup bench's limit went from
   50 to 100 ps, which left both input peaks within 0.01 mV at typical. It
   took 8 minutes on a busy machine, against 9.6 in the CI run.

Offset loop reference on VSS
   The first output offset loop decoupled VREF to VSS. VREF is a PMOS diode
   from VDD, whose gate-source capacitance then carried part of the supply
   ripple onto VREF but not onto VCOR, and the correction pair turned the
   difference into output ripple. The supply rejection at 600 uA DC and
   slow_cold fell from 21.05 to 20.80 dB against the same loop with its
   tail off. VREF is now decoupled to VDD, and CINT ties VCOR to VREF, so
   the ripple is common mode on the pair (21.93 dB).

Model fit with the offset loop closed
   The model bench fits the post-amplifier's gains from DC sweeps of
   TIA_OUT and LPT. With the output offset loop closed, the integrator
   nulled the output in those sweeps, and the fit would have read a gain
   near zero. The block runs now hold VCOR on VREF through a forcing
   resistor during the post-amplifier sweeps, read the OTA current there,
   and sweep VCOR for the correction gain, from which the loop's rate is
   fitted.

Frontend seeds compared two dies
   The frontend bench ran its 40 uA and 1.2 mA p-p receivers side by side
   in one deck. The kit draws mismatch for each device instance, so in a
   seeded run the two receivers were two different dies, and the swing
   span over seeds divided the 1.2 mA p-p swing of one die by the 40 uA
   p-p swing of another. That is why the two swings did not move together
   over seeds (see "Corners and crossings"), and why the detector offset
   seemed to move the span directly. The bench now runs each level on a
   receiver of its own deck. Both decks carry the same netlist ahead of
   the stimulus, so a seed draws the same die at both levels, and the same
   die as the ``offsets`` bench (the dark drop and output offset of seed 3
   at fast_cold agree to every printed digit in all three).

Floor follower at the wrong density
   The swing span missed 3 dB with ff transistors and bcs passives at
   85 C: 5.02 dB at 1.32 V and 3.81 dB at 1.14 V, and 3.01 dB at tt,
   1.32 V, 85 C (frontend bench, extracted core). None of the locked
   corners or earlier crossings ran fast or typical transistors at 85 C.
   The floor follower MFL carries only the OTA's sink current in the dark,
   0.9 to 2.2 uA in 8 um, while its reference diode MFR carried 5 uA in
   2 um, 11 to 20 times that density. VAGC therefore sat 62 to 123 mV above
   FX, most with hot and fast transistors, and ate the gap that RSH sets
   under the turn-on copy. At ff, bcs, 1.32 V, 85 C the shunt FET sat
   12 mV under its turn-on density in the dark, with 174 uS across Rf
   (idle transimpedance 66.28 dBOhm at 50 MHz against 70.22 at typical),
   and at 20 uA DC the held drop was 15.4 mV against a 27.6 mV threshold,
   so the 40 uA p-p swing was compressed far under the 1.2 mA p-p swing.
   The DC states of the schematic at twelve corners gave these figures;
   the threshold's level copy does follow the FET, since the turn-on copy
   MCP is itself a shunt-FET copy. MFR is now 80 um, a quarter of MFL's
   dark density, so the follower's step lowers the floor by a PTAT 40 to
   55 mV, and RSH is 19 kOhm instead of 30 kOhm. The floor sits 0.11 to
   0.19 V under turn-on over the twelve corners instead of 0.01 to
   0.14 V. MFR at 20 um with RSH kept gave about the same spans at the hot
   corners, but 1.59 dB at slow_cold, where the 40 uA p-p swing now lies
   over the 1.2 mA p-p swing, against 1.10 dB with the chosen sizes.

Stiffer operating point
   After the floor follower's fix the peaking and stability benches at
   fs, -20 C, 1.32 V stopped at the operating point of 250 uA DC, after
   gmin and source stepping. The floor follower now leaks less current
   onto VAGC above the floor, so the AGC loop's DC gain is higher (the
   model fit's threshold slope at typical fell from 35 to 7 mV/V) and the
   operating point stiffer. The solution exists and lies between its
   neighbours (VAGC 1.186 V against 1.179 V at 225 uA): Newton converges
   to it with 1000 direct iterations instead of 100. The sign-off options
   now carry ``itl1=1000``; runs that converged before follow the same
   path and print the same figures.

Detector cascodes gated from VDD
   The supply rejection over 30 seeds at 600 uA DC and slow_cold missed
   its 20 dB row at two seeds (19.46 dB at the worst), with 21.93 dB at
   the nominal die. The detector OTA's output cascodes MK1 and MK2 had
   their gates on VDD, so their sources followed the VDD ripple, and the
   gate-drain capacitance of the input device MP2 coupled it onto LPT:
   1.2 % of the ripple there, against 0.05 % on LPR. The mean-subtraction
   pair turned the difference into 0.024 V/V at the output, in phase with
   the bias block and core's residue. The cascode gates now come from VDD
   through 20 kOhm and 1 pF (RKG, CKG), the same DC voltage and 22 dB less
   ripple at 100 MHz. The nominal rejection at slow_cold rose to 25.48 dB
   and the worst of 30 seeds over the locked corners to 22.38 dB
   (``signoff sim`` of ``psrr`` on 8464ac4; 25.56 and 22.46 dB in the CI
   run on 9489cc4, after the floor follower's fix redrew the seeds).

Threshold re-centred at 27 mV
   The mission threshold was lowered from 30 to 27 mV (threshold sinks
   1.8 um instead of 2 um, the test-mode sink 2.1 um so that the test
   threshold stayed at 90 mV), on the assumption that 40 uA p-p lies below
   AGC onset at fast_cold and that only the 1.2 mA p-p swing follows the
   threshold there. The frontend bench at fast_cold showed otherwise: the
   40 uA p-p swing fell with the 1.2 mA p-p swing (69.2 and 85.6 mV against
   75.6 and 93.8 mV), the swing span stayed at 1.85 dB, and the clamp
   margin at fast_cold fell from 172 to 166 mV. The threshold is back at
   30 mV.
