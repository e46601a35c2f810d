sweep_step: dark-to-light step after 1 us of dark

.include ../spice/gulrx.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param ipp=1.2m

* supplies ramp from zero in the dark
vdd vdd 0 pwl(0 0 10n {vdd})
vddh vddh 0 pwl(0 0 10n {vddh})
vbench vbench 0 pwl(0 0 10n {vdd})
vpdk pdk 0 {vdd}

* TCLK at 50 MHz through a kit inverter, TEST_EN held low
vclk clkin 0 pulse(0 {vdd} 12n 100p 100p 9.9n 20n)
xclk tclk clkin vbench 0 sg13g2_inv_1
xten test_en vbench vbench 0 sg13g2_inv_1

* photocurrent from 1 us on: the unit pattern in 1 Ohm, scaled to ipp
.include ../tests/cases/prbs7_step_unit.inc
vunit unit_ref 0 0
runit step_unit unit_ref 1
gph pdk in step_unit unit_ref {ipp}

* receiver
xdut in outp outn iref tclk test_en tdo act vdd 0 vddh gulrx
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
save v(outp) v(outn) v(in) v(xdut.xrx.vagc)
tran 20p 1600n 0 40p
meas tran in_peak_v max v(in) from=1u
meas tran vagc_dark_v avg v(xdut.xrx.vagc) from=900n to=1u
meas tran vagc_end_v avg v(xdut.xrx.vagc) from=1498.4n to=1600n
let diff = v(outp) - v(outn)
let vagc = v(xdut.xrx.vagc)
linearize diff vagc
wrdata sweep.dat diff vagc
.endc
.end
