# gulrx

gulrx is a 1.25 Gb/s optical receiver front end for IHP SG13G2, delivered as
analog IP for a fiber-link PHY. A photodiode drives a shunt-feedback
transimpedance amplifier whose gain is held by an automatic gain control: an
NMOS shunt branch across the feedback resistor opens as the mean output level
drops, so the output swing stays within 3 dB from 40 uA to 1.2 mA p-p. An
identical replica TIA gives the dark reference and cancels supply ripple, and
a resistor-loaded post-amplifier removes the slow mean and drives the CDR
input with an eye centred on 0 V. Nothing is trimmed, so the post-amplifier
holds its own offset in a slow output offset loop. The AGC control stage runs from the 3.3 V
I/O supply, and a test DAC with a clocked comparator lets a tester check the
AGC without light.

```
             +--------- agc_branch: MS1 + Rfs, Cfs across Rfs ---------+
 photodiode  |                                                          |
 ---->|------+ IN ---------- tia_core (main), MD1 limiter ----- TIA_OUT -+----+ postamp_pair  +--> OUTP
 0.3 pF      |                                                                |  + postamp    |--> OUTN
 + 100 fF    +-- test_dac (n+ only on IN)                                     |  (mean        |   150 fF each
                                                                              |  subtracted)  |
               tia_core (replica) + its agc_branch, 0.4 pF on RIN --- REP_OUT +-------+-------+
                                                                              |       ^ LPT, LPR
               agc_detector: 30 ns filters, threshold node DREF, OTA and      |       |
               integrator on VDDH, VAGC floor and clamp  --------------------+-------+--> VAGC to both branches
               agc_comparator: StrongARM on TCLK, copy of MS1 against rppd  --> AGC_ACT
               bias: every current mirrored from IREF (50 uA)
```

## Results

Every figure below is from the `signoff run signoff/gulrx.toml` that
`.ci/run` made in a fresh clone of commit 446dcb2 with an empty HOME,
written out by `python3 benches/results_table.py` from that run's
`spec/values.csv`. The run ended SIGNOFF PASS core and SIGNOFF OPEN gulrx:
43 of 46 rows met, the three missed being the held drop rows in
`signoff/pending`, and the three planted faults caught. The whole `.ci/run`
took 22.9 minutes and 137.7 CPU minutes (user and system time) on 8 cores,
alone on the machine; on 2 cores that would be over an hour, an estimate
from the CPU time that was not run. The same run on commit 9489cc4, before
the sign-off options took `itl1=1000`, printed the same figures in 16.7
minutes and 104.5 CPU minutes; where the difference comes from was not
measured. The latest `.ci/run`, in a fresh clone of commit 07d4398 (the
same circuit, with the model bench's VAGC errors declared as printed in
mV) with an empty HOME, printed the same table, exited 0 and took 24.7
minutes and 149.2 CPU minutes on 8 cores, alone on the machine. The
drawn core (both TIAs, both shunt branches and the post-amplifier input
pair) is simulated from its extracted layout, with
capacitance only, and the other cells as schematics. The worst value over
the corners typical, slow_hot, slow_cold and fast_cold is given, with its
corner. The datasheet gives every corner.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| transimpedance | at least 66 dBOhm | 69.92 dBOhm | fast_cold | extracted core, schematic rest |
| bandwidth | at least 700 MHz | 833 MHz | slow_hot | extracted core, schematic rest |
| bandwidth_stretch (stretch) | at least 900 MHz | 833 MHz | slow_hot | extracted core, schematic rest |
| peaking | at most 2 dB | 1.496 dB | fast_cold | extracted core, schematic rest |
| noise | at most 8 pA/rtHz | 6.032 pA/rtHz | slow_hot | extracted core, schematic rest |
| noise_stretch (stretch) | at most 6 pA/rtHz | 6.032 pA/rtHz | slow_hot | extracted core, schematic rest |
| swing_span | at most 3 dB | 1.104 dB | slow_cold | extracted core, schematic rest |
| psrr | at least 20 dB | 25.56 dB | slow_cold | extracted core, schematic rest |
| psrr_mismatch | at least 20 dB | 22.46 dB | slow_cold sample 27 | extracted core, schematic rest |
| power | at most 11 mW | 8.283 mW | typical | extracted core, schematic rest |
| function_typical | at least 70 % | 81.22 % | typical | extracted core, schematic rest |
| function_corners | at least 50 % | 75.78 % | fast_cold | extracted core, schematic rest |
| tia_stability | at least 45 deg | 54.08 deg | fast_cold | extracted core, schematic rest |
| agc_stability | at least 45 deg | 69.2 deg | typical | extracted core, schematic rest |
| model_agreement | at most 1 dB | 0.309 dB | fast_cold | model against extracted core, schematic rest |
| logic_bench | at most 0  | 0  | typical | RTL and kit-cell netlist in Icarus, around the model |
| logic_reset | at most 0  | 0  | typical | RTL and kit-cell netlist in Icarus |
| flow_violations | at most 0  | 0  | typical | OpenROAD flow, routed sequencer |
| flow_setup | at least 0 ns | 4.9 ns | typical | OpenROAD flow, routed sequencer |
| flow_hold | at least 0 ns | 0.138 ns | typical | OpenROAD flow, routed sequencer |
| peaking_regulation | at most 0  | 0  | typical | extracted core, schematic rest |
| psrr_regulation | at most 0  | 0  | typical | extracted core, schematic rest |
| stability_regulation | at most 0  | 0  | typical | extracted core, schematic rest |
| input_peak_40u | at most 1.6 V | 0.7063 V | slow_cold | extracted core, schematic rest |
| input_peak_1m2 | at most 1.6 V | 0.9726 V | slow_cold | extracted core, schematic rest |
| shunt_gate_peak | at most 1.6 V | 1.393 V | slow_cold | extracted core, schematic rest |
| agc_settling | at most 400 ns | 369.1 ns | slow_hot | extracted core, schematic rest |
| rppd_noise_check | at least 0.9 and at most 1.1  | 1 to 1  | typical, slow_hot | extracted core, schematic rest |
| cascode_headroom | at least 50 mV | 64.77 mV | slow_cold | extracted core, schematic rest |
| bleed_headroom | at least 150 mV | 338.6 mV | slow_cold | extracted core, schematic rest |
| tail_headroom | at least 100 mV | 126.5 mV | slow_cold | extracted core, schematic rest |
| clamp_headroom | at least 150 mV | 172.5 mV | fast_cold | extracted core, schematic rest |
| input_peak_vddh_late | at most 1.6 V | 0.9728 V | slow_cold | extracted core, schematic rest |
| input_peak_vdd_late | at most 1.6 V | 0.9748 V | slow_cold | extracted core, schematic rest |
| trip_measures | at most 0  | 0  | typical | extracted core, schematic rest |
| trip_low_at_code2 | at most 0  | 0  | typical | extracted core, schematic rest |
| trip_high_at_code3 | at least 1  | 1  | typical | extracted core, schematic rest |
| cascode_headroom_toggled | at least 50 mV | 65.97 mV | slow_cold | extracted core, schematic rest |
| model_vagc | at most 20 mV | 4.531 mV | fast_cold | model against extracted core, schematic rest |
| model_settling | at most 20 % | 9.05 % | typical | model against extracted core, schematic rest |
| model_vagc_test | at most 20 mV | 3.699 mV | typical | model against extracted core, schematic rest |
| offset_loop_stability | at least 45 deg | 69.56 deg | fast_cold | extracted core, schematic rest |
| offset_loop_crossover | at most 5.3 MHz | 3.906 MHz | fast_cold | extracted core, schematic rest |
| offset_dark_mismatch | at least -7.5 and at most 7.5 mV | -4.531 to 4.49 mV | slow_cold, 3sigma of 30 samples, fast_cold, 3sigma of 30 samples | extracted core, schematic rest |
| offset_full_mismatch | at least -7.5 and at most 7.5 mV | -4.5 to 4.476 mV | slow_cold, 3sigma of 30 samples, fast_cold, 3sigma of 30 samples | extracted core, schematic rest |
| drop_mismatch_fast_cold | at least 14.7 and at most 29.3 mV | 18.14 to 31.37 mV | fast_cold, 3sigma of 30 samples, fast_cold, 3sigma of 30 samples | extracted core, schematic rest |
| drop_mismatch_slow_cold | at least 21.7 and at most 43.2 mV | 19.15 to 36.86 mV | slow_cold, 3sigma of 30 samples, slow_cold, 3sigma of 30 samples | extracted core, schematic rest |
| drop_20u_mismatch_slow_cold | at least 18.2 and at most 36.2 mV | 14.76 to 34.9 mV | slow_cold, 3sigma of 30 samples, slow_cold, 3sigma of 30 samples | extracted core, schematic rest |

The swing of `swing_span` is the eye amplitude: the mean of the one levels
less the mean of the zero levels of OUTP - OUTN at the sampling phase over
the last PRBS7 period. The peak-to-peak excursion is larger, and its span
fails 3 dB at slow_cold (the datasheet, Electrical characteristics, gives
the run).

The rows after `flow_hold` are the project's own: regulation of every AGC
state, the input and gate limits, the settling target, the known answer for
the noise row, the architecture's DC table, the AGC_ACT trip with the test
DAC toggling, and the model's agreement with the transistors on VAGC,
settling and test-mode VAGC.

The core also has a configuration of its own, `signoff/core.toml`, which
runs the kit's DRC deck, LVS with Magic and netgen, the extraction, and one
row on the core alone: its bandwidth in a bench that drives it as the
photodiode does and loads it as the post-amplifier does (at least 700 MHz;
843 MHz at slow_hot and 979 MHz at typical in the same CI run, which ended
SIGNOFF PASS core).

After extraction the thinnest margins are the cascode headroom at
slow_cold (14.8 mV over its row, 16.0 mV with the DAC toggling), the clamp
headroom at fast_cold (22.5 mV), the peaking at fast_cold (0.50 dB under),
the AGC settling at slow_hot (31 ns) and the supply rejection over
mismatch at slow_cold (2.46 dB over at the worst of 30 seeds). Two faults
found at further corners and seeds were mended in this design. The
detector OTA's cascode gates now come from VDD through an RC, which took
the supply rejection at slow_cold from 21.93 to 25.56 dB nominal and from
19.46 dB (`signoff sim` of the psrr bench on 2fd4874) to 22.46 dB at the
worst seed. The floor follower's reference now
runs at a quarter of the follower's density, which keeps the shunt FET off
in the dark at 85 C: the swing span at ff, bcs, 1.32 V, 85 C fell from
5.02 to 1.94 dB, and over every crossing of `benches/crossings.toml` the
span is 1.94 dB at most (`signoff sim` of the frontend bench on the
design of f7c304d, extracted core). Over 30
seeds the output offset stays within -4.5 to +4.5 mV at 3 sigma against
its 7.5 mV row, and the drop that the AGC holds spreads by 2.2 to 3.4 mV
(one sigma), wider than its rows allow; those three rows and the other
open items stand in `signoff/pending`. The frontend bench runs each light
level on its own receiver, so that a seed is one die at both levels: the
span stays within 0.48 to 1.12 dB over 8 seeds at fast_cold and 0.82 to
1.59 dB over 10 seeds at slow_cold (same design and command). The design notes give each margin,
what was tried to raise it, and the seeded runs.

The full table, with every corner, is `build/signoff/gulrx/spec/table.md`
after a run, and the datasheet (`doc/datasheet.rst`) gives every corner. The
eyes below are from `make tia` on commit bd97379, before the output offset
loop (extracted core, typical: eye
82.2 % at 40 uA and 81.1 % at 1.2 mA p-p about 0 V, swing span 1.19 dB,
settling 265 ns). The transimpedance, noise and supply rejection curves are
from `benches/run_plots.py` on the design of commit 5e60e01, before the
output offset loop, at typical with the extracted core.

![Eye at typical, 40 uA p-p](doc/eye_40u_typical.png)

![Eye at typical, 1.2 mA p-p](doc/eye_1m2_typical.png)

![Transimpedance at each AGC state, typical](doc/zt_states_typical.png)

![Drawn core, 43.9 um by 67.8 um](doc/core_layout.png)

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Magic,
netgen, KLayout with its Python module, Icarus Verilog, Yosys with its
built-in slang front end, OpenROAD-flow-scripts under `$FLOW_HOME`,
Python 3 with numpy, matplotlib and pytest, and the sign-off command `signoff`, which this
project needs and does not contain. Only a run that ends with `SIGNOFF PASS`
is signed off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

```
make tia      # whole front end on transistors at typical, 40 uA and 1.2 mA p-p PRBS7
make check    # netlists, unit tests, signoff run on every configuration, open items
```

`make tia` installs numpy and matplotlib with pip when either is missing,
draws and extracts the core, and then runs the whole front end with the
extracted core. It prints the eye height about 0 V, the swing at both
levels, the swing span and the AGC settling time, and writes
`build/tia/eye.png`. `make tclk-stopped` runs the same with TCLK held low,
to show that the AGC needs no clock. `make check` is what CI runs.

| Target | What it does |
|---|---|
| `make core` | draws the core with `layout/core.tcl` in Magic into `build/core/core.gds` |
| `make lvs` | matches the drawn core with its schematic and writes `build/extracted/core.spice` |
| `make corners` | runs the benches once at the crossing corners, the frontend and offsets benches over 30 seeds at slow_cold and fast_cold, the trip bench over 30 seeds at slow_cold and `TRIP_CORNER` of `benches/run_corners.py`, and the DAC error bench over 30 seeds at typical, into `build/corners/table.md`, with a table of each seeded figure's mean, sigma, worst seed and 3 sigma against its target, and `build/corners/seeds.csv`, from which `benches/mismatch_table.py` writes the datasheet's mismatch table (about three and a half hours on 8 cores, estimated from the bench run times) |
| `make model` | runs the model bench at typical: block simulations, the model in Icarus and the transistors at 600 uA p-p |
| `make testmode` | runs the tester sequence on transistors with the gate-level sequencer at every locked corner, into `build/testmode/table.md` |
| `make sweeps` | swing against level, dark-to-light steps and 2 mA p-p overload on transistors at typical, and the model's longer records, into `build/sweeps/table.md` |
| `make plots` | the datasheet's curves at typical, into `doc/` |
| `make sequencer` | synthesises the sequencer and its output gate to kit cells in `build/logic/` |

## Ports

| Port | Direction | Description |
|---|---|---|
| IN | analog in | Photodiode anode, photocurrent flows in |
| OUTP, OUTN | analog out | Differential output to the CDR, 150 fF a side, positive with light |
| IREF | analog in | 50 uA reference current into the pin |
| TCLK | digital in | 50 MHz clock of the comparator and sequencer |
| TEST_EN | digital in | Test mode enable, asynchronous |
| TDO | digital out | Serial AGC_ACT signature |
| AGC_ACT | digital out | High while the AGC is deeper than its reference |
| VDD, VSS | supply | 1.14 to 1.32 V |
| VDDH | supply | 3.0 to 3.6 V, AGC control stage and test DAC gate drive |

## Present state

Every block of the specification is built. The analog blocks are on
transistors, the core is drawn and simulated from its extraction, and the
other cells are schematics. The test sequencer is SystemVerilog, synthesised
onto sg13g2_stdcell for the transistor runs and taken through the stock
OpenROAD flow. The mission benches carry only the sequencer's output gate,
through which TEST_EN low holds the test parts off, and `make testmode`
runs the whole gate-level sequencer. The real-number model takes its
parameters from block simulations at each corner. What is not met is listed
in `signoff/pending`: the AGC_ACT trip and the held drop over mismatch, the
swing span over the 30 seeds of `make corners` (not yet run), the cascode
headroom in test mode at one crossing, and the AGC crossover band.
The datasheet is `doc/datasheet.rst`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf schematics and symbols, one block each |
| `spice/` | hand-written top levels `gulrx` (mission benches) and `gulrx_full` (with the whole sequencer), and the analog `receiver` |
| `rtl/` | test sequencer and its output gate, SystemVerilog |
| `model/` | real-number model of the front end and its Icarus testbench |
| `flow/` | synthesis to kit cells, SPICE writer and the OpenROAD flow script |
| `layout/` | Magic Tcl script that draws the core |
| `benches/` | ngspice testbenches, their post scripts and runners |
| `python/gulrx_measure/` | eye, swing, peaking and settling measurements |
| `tests/` | unit tests, sequencer testbench and reset test (`tests/logic/`), committed stimuli (`tests/cases/`), planted faults |
| `signoff/` | sign-off configuration, locked limits, open items |
| `doc/` | design notes, design review table, plots |

The PRBS7 stimuli in `tests/cases/` are generated by `make stimuli`
(`benches/stimuli.py`), and a unit test checks that they match it.
