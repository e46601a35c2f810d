testmode: the tester sequence on transistors with the gate-level sequencer, in the dark

.include ../spice/gulrx_full.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies ramp from zero, no light
vdd vdd 0 pwl(0 0 10n {vdd})
vddh vddh 0 pwl(0 0 10n {vddh})
vbench vbench 0 pwl(0 0 10n {vdd})
vpdk pdk 0 {vdd}

* TCLK at 50 MHz through a kit inverter, rising at 10 ns and every 20 ns after
vclk clkin 0 pulse({vdd} 0 10n 100p 100p 9.9n 20n)
xclk tclk clkin vbench 0 sg13g2_inv_1

* TEST_EN rises at 607 ns, 3 ns before a TCLK edge, after the bias and AGC have settled in the dark
vten test_n 0 pwl(0 {vdd} 607n {vdd} 607.1n 0)
xten test_en test_n vbench 0 sg13g2_inv_1

* receiver with its sequencer
xdut in outp outn iref tclk test_en tdo act vdd 0 vddh gulrx_full
iref vdd iref pwl(0 0 10n 50u)
cpd in pdk 0.3p
cpad in 0 100f
cloadp outp 0 150f
cloadn outn 0 150f
ctdo tdo 0 10f
cact act 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tclk) v(test_en) v(tdo) v(act) v(xdut.xrx.vagc) v(xdut.test) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(vdd)
tran 0.1n 6000n 0 0.5n
let tclk = v(tclk)
let tdo = v(tdo)
let act = v(act)
let vagc = v(xdut.xrx.vagc)
let test = v(xdut.test)
linearize tclk tdo act vagc test
wrdata testmode.dat tclk tdo act vagc test
.endc
.end
