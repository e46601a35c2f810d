model power-up: one receiver from a supply ramp in the dark

.include ../spice/gulrx.spice

* supplies ramp from zero
vdd vdd 0 pwl(0 0 10n {vdd})
vddh vddh 0 pwl(0 0 10n {vddh})
vbench vbench 0 pwl(0 0 10n {vdd})
vpdk pdk 0 {vdd}

* TCLK at 50 MHz through a kit inverter, the test line held low by another, DAC code low
vclk clkin 0 pulse(0 {vdd} 12n 100p 100p 9.9n 20n)
xclk tclk clkin vbench 0 sg13g2_inv_1
xtest test vbench vbench 0 sg13g2_inv_1

* receiver with photodiode, pad and CDR load, dark
xdut in outp outn iref tclk test 0 0 0 agc_act vdd 0 vddh receiver
iref vdd iref pwl(0 0 10n 50u)
cpd in pdk 0.3p
cpad in 0 100f
cload1 outp 0 150f
cload2 outn 0 150f
cact agc_act 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.vagc) v(xdut.rep_out)
tran 0.1n 150n 0 0.5n
let vagc = v(xdut.vagc)
let rep = v(xdut.rep_out)
linearize vagc rep
wrdata powerup.dat vagc rep
.endc
.end
