core_ac: bandwidth of the drawn core alone, AGC idle

.include ../build/netlist/bias.spice
.include ../build/netlist/postamp.spice

* supplies and the photodiode cathode
vdd vdd 0 {vdd}
vpdk pdk 0 {vdd}

* bias from the project's own cell
xbias iref vdd 0 vbp vcas vbt vlev ibh ibc ibd bias
iref vdd iref 50u

* core with photodiode and pad, AGC idle
xdut vbp vcas vagc in tia_out rin rep_out outp outn tail vdd 0 core
vagc vagc 0 0
cpd in pdk 0.3p
cpad in 0 100f
iph pdk in dc 0 ac 1

* post-amplifier load and the CDR input
xpost lpt lpr vbt iref outp outn tail vdd 0 postamp
cload1 outp 0 150f
cload2 outn 0 150f

* hold LPT and LPR at the DC levels of TIA_OUT and REP_OUT
* The 1 Mohm and 1 nF filters stand in for the detector's. They bias the mean-subtraction pair as in the
* receiver but pass nothing above 1 kHz, so the pair subtracts no signal and the core is seen alone.
rlpt tia_out lpt 1meg
clpt lpt 0 1n
rlpr rep_out lpr 1meg
clpr lpr 0 1n

.control
set num_threads=1
op
print v(in) v(tia_out) v(rep_out)
ac dec 100 1e6 10e9
let zt = db(abs(v(outp)-v(outn)))
meas ac zt_dbohm find zt at=10e6

* read the -3 dB point against the flat band at 100 MHz
meas ac flat_dbohm find zt at=100e6
let limit = flat_dbohm - 3
meas ac bw_hz when zt=limit fall=1 from=100e6
let bw_mhz = bw_hz/1e6
print bw_mhz
.endc
.end
