# gulrx

gulrx is a 1.25 Gb/s optical receiver front end for IHP SG13G2, delivered as
analog IP for a fiber-link PHY. A photodiode drives a shunt-feedback
transimpedance amplifier whose gain is held by an automatic gain control: an
NMOS shunt branch across the feedback resistor opens as the mean output level
drops, so the output swing stays within 3 dB from 40 uA to 1.2 mA p-p. An
identical replica TIA gives the dark reference and cancels supply ripple, and
a resistor-loaded post-amplifier removes the slow mean and drives the CDR
input with an eye centred on 0 V. The AGC control stage runs from the 3.3 V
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

Every figure below is from `signoff run signoff/gulrx.toml` on the
schematic netlists, made on the design of commit 1457693 with signoff 1.6c
and written out by `python3 benches/results_table.py` from that run's
`spec/values.csv`. The worst value over the corners typical, slow_hot,
slow_cold and fast_cold is given, with its corner. No layout is drawn yet, so
nothing here is extracted, and no figure is from a model.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| transimpedance | at least 66 dBOhm | 69.08 dBOhm | fast_cold | schematic |
| bandwidth | at least 700 MHz | 929.7 MHz | slow_hot | schematic |
| bandwidth_stretch (stretch) | at least 900 MHz | 929.7 MHz | slow_hot | schematic |
| peaking | at most 2 dB | 1.63 dB | fast_cold | schematic |
| noise | at most 8 pA/rtHz | 5.974 pA/rtHz | slow_hot | schematic |
| noise_stretch (stretch) | at most 6 pA/rtHz | 5.974 pA/rtHz | slow_hot | schematic |
| swing_span | at most 3 dB | 2.561 dB | slow_cold | schematic |
| psrr | at least 20 dB | 20.89 dB | slow_cold | schematic |
| psrr_mismatch | at least 20 dB | 25.58 dB | typical sample 19 | schematic |
| power | at most 11 mW | 8.029 mW | typical | schematic |
| function_typical | at least 70 % | 81.42 % | typical | schematic |
| function_corners | at least 50 % | 78.78 % | fast_cold | schematic |
| tia_stability | at least 45 deg | 52.1 deg | fast_cold | schematic |
| agc_stability | at least 45 deg | 69.28 deg | typical | schematic |
| model_agreement | at most 1 dB | not measured | | |
| logic_bench | at most 0  | not measured | | |
| logic_reset | at most 0  | not measured | | |
| flow_violations | at most 0  | not measured | | |
| flow_setup | at least 0 ns | not measured | | |
| flow_hold | at least 0 ns | not measured | | |
| peaking_regulation | at most 0  | 0  | typical | schematic |
| psrr_regulation | at most 0  | 0  | typical | schematic |
| stability_regulation | at most 0  | 0  | typical | schematic |
| input_peak_40u | at most 1.6 V | 0.706 V | slow_cold | schematic |
| input_peak_1m2 | at most 1.6 V | 0.971 V | slow_hot | schematic |
| shunt_gate_peak | at most 1.6 V | 1.397 V | slow_cold | schematic |
| agc_settling | at most 400 ns | 361.1 ns | slow_hot | schematic |
| rppd_noise_check | at least 0.9 and at most 1.1  | 1 to 1  | typical, slow_hot | schematic |
| cascode_headroom | at least 50 mV | 64.79 mV | slow_cold | schematic |
| bleed_headroom | at least 150 mV | 338.5 mV | slow_cold | schematic |
| tail_headroom | at least 100 mV | 127.4 mV | slow_cold | schematic |
| clamp_headroom | at least 150 mV | 173 mV | fast_cold | schematic |
| input_peak_vddh_late | at most 1.6 V | 0.9709 V | slow_hot | schematic |
| input_peak_vdd_late | at most 1.6 V | 0.9733 V | slow_cold | schematic |

The rows after `agc_stability` are the project's own: regulation of every AGC state, the input and gate limits, the settling target, the known answer for the noise row and the architecture's DC table. The rows marked not measured belong to parts that are not built yet and stand in `signoff/pending`.

The thinnest margins are supply rejection at slow_cold (0.9 dB), the swing
span at slow_cold (0.4 dB) and peaking at fast_cold (0.4 dB). Extraction will
take some of the bandwidth margin, which the stretch row shows at 930 MHz on
the schematic.

The full table, with every corner, is `build/signoff/gulrx/spec/table.md`
after a run. The eye plot is from `make tia` (schematic, typical, same design), and the transimpedance plot from the `peaking` bench of the run above.

![Eye at typical, 40 uA p-p](doc/eye_typical.png)

![Transimpedance at each AGC state, typical](doc/zt_states_typical.png)

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Python 3 with
numpy, matplotlib and pytest, and the sign-off command `signoff`, which this
project needs and does not contain. Only a run that ends with `SIGNOFF PASS`
is signed off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

```
make tia      # whole front end on transistors at typical, 40 uA and 1.2 mA p-p PRBS7
make check    # netlists, unit tests, signoff run on every configuration, open items
```

`make tia` prints the eye height about 0 V, the swing at both levels, the
swing span and the AGC settling time, and writes `build/tia/eye.png`.
`make tclk-stopped` runs the same with TCLK held low, to show that the AGC
needs no clock. `make check` is what CI runs.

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

The analog blocks are first cuts on transistors and are simulated as
schematics. The test sequencer is not built yet, so the top level ties TDO
low with a kit tie cell, drives the detector's threshold select and the test
DAC's enable from TEST_EN directly, and holds the DAC code at 0. The model,
the sequencer and its flow, the drawn core and the planted layout, logic and
model faults are listed in `signoff/pending`, as is every specification row
that they carry.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf schematics and symbols, one block each |
| `spice/` | hand-written top level `gulrx` |
| `benches/` | ngspice testbenches, their post scripts and runners |
| `python/gulrx_measure/` | eye, swing, peaking and settling measurements |
| `tests/` | unit tests, committed stimuli (`tests/cases/`), planted faults |
| `signoff/` | sign-off configuration, locked limits, open items |
| `doc/` | design notes, design review table, plots |

The PRBS7 stimuli in `tests/cases/` are generated by `make stimuli`
(`benches/stimuli.py`), and a unit test checks that they match it.
