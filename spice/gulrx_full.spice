* gulrx top level with the whole sequencer

.include gulrx.spice
.include ../build/logic/sequencer.spice

* Receiver and the gate-level test sequencer
.subckt gulrx_full IN OUTP OUTN IREF TCLK TEST_EN TDO AGC_ACT VDD VSS VDDH
xrx IN OUTP OUTN IREF TCLK TEST B0 B1 B2 AGC_ACT VDD VSS VDDH receiver
xseq TCLK TEST_EN AGC_ACT TEST B0 B1 B2 TDO VDD VSS gulrx_sequencer
.ends
