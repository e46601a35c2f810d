* gulrx top level

.include ../build/netlist/bias.spice
.include ../build/netlist/core.spice
.include ../build/netlist/postamp.spice
.include ../build/netlist/agc_detector.spice
.include ../build/netlist/agc_comparator.spice
.include ../build/netlist/test_dac.spice
.include ../build/logic/test_gate.spice

* Analog receiver, with the test line and DAC code pins that the sequencer drives
.subckt receiver IN OUTP OUTN IREF TCLK TEST B0 B1 B2 AGC_ACT VDD VSS VDDH

* bias, then the drawn core: TIA pair, shunt branches and post-amplifier input pair
xbias IREF VDD VSS VBP VCAS VBT VLEV IBH IBC IBD bias
xcore VBP VCAS VAGC IN TIA_OUT RIN REP_OUT OUTP OUTN TAIL VDD VSS core

* post-amplifier loads, tail and mean subtraction
xpost LPT LPR VBT IREF OUTP OUTN TAIL VDD VSS postamp

* AGC loop and its monitor
xdet TIA_OUT REP_OUT TEST VLEV IREF IBH VDD VDDH VSS LPT LPR VAGC agc_detector
xcmp VAGC VLEV TCLK TEST IBC AGC_ACT VDD VSS agc_comparator

* test DAC
xdac IN B0 B1 B2 TEST IBD VDD VSS VDDH test_dac

.ends

* Mission top level
* TEST_EN low holds every register of the sequencer in reset, so the mission benches carry only its
* output gate, with the register side tied low as the reset leaves it. gulrx_full holds the whole sequencer.
.subckt gulrx IN OUTP OUTN IREF TCLK TEST_EN TDO AGC_ACT VDD VSS VDDH
xrx IN OUTP OUTN IREF TCLK TEST B0 B1 B2 AGC_ACT VDD VSS VDDH receiver
xgate TEST_EN RESET_Q RESET_Q RESET_Q RESET_Q RESET_Q TEST B0 B1 B2 TDO VDD VSS gulrx_test_gate
xreset RESET_Q VDD VSS sg13g2_tielo
.ends
