model test mode: one receiver from a supply ramp with the DAC toggling code 3

.include ../spice/gulrx.spice

* supplies ramp from zero
vdd vdd 0 pwl(0 0 10n {vdd})
vddh vddh 0 pwl(0 0 10n {vddh})
vbench vbench 0 pwl(0 0 10n {vdd})
vpdk pdk 0 {vdd}

* TCLK rising at 10 ns and every 20 ns after, the test line high
vclk clkin 0 pulse({vdd} 0 10n 100p 100p 9.9n 20n)
xclk tclk clkin vbench 0 sg13g2_inv_1
vtest test_n 0 0
xtest test test_n vbench 0 sg13g2_inv_1

* Code 3 from the ramp, one TCLK cycle on and one off, for 48 cycles
vcode code_n 0 pulse({vdd} 0 10n 100p 100p 19.9n 40n)
xb0 b0 code_n vbench 0 sg13g2_inv_1
xb1 b1 code_n vbench 0 sg13g2_inv_1

* receiver with photodiode, pad and CDR load, dark
xdut in outp outn iref tclk test b0 b1 0 agc_act vdd 0 vddh receiver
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
save v(agc_act) v(xdut.vagc)
tran 0.1n 970n 0 0.5n
let vagc = v(xdut.vagc)
let act = v(agc_act)
linearize vagc act
wrdata testmode.dat vagc act
.endc
.end
