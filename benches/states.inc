* Receiver at a DC photocurrent, for the AGC state sweeps
xdut in outp outn iref tclk test_en tdo agc_act vdd 0 vddh gulrx
iref vdd iref 50u
cpd in pdk 0.3p
cpad in 0 100f
iph pdk in dc 0 ac 0
cload1 outp 0 150f
cload2 outn 0 150f
cout1 tdo 0 10f
cout2 agc_act 0 10f
