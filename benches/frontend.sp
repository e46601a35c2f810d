frontend: whole front end from a supply ramp with PRBS7 light, one level a run

.include ../spice/gulrx.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies ramp from zero with the light already on
vdd vdd 0 pwl(0 0 10n {vdd})
vddh vddh 0 pwl(0 0 10n {vddh})
vbench vbench 0 pwl(0 0 10n {vdd})
vpdk pdk 0 {vdd}

* TCLK at 50 MHz through a kit inverter, TEST_EN held low
vclk clkin 0 pulse(0 {vdd} 12n 100p 100p 9.9n 20n)
xclk tclk clkin vbench 0 sg13g2_inv_1
xten test_en vbench vbench 0 sg13g2_inv_1

* receiver at @LEVEL@ p-p
xdut in_@LEVEL@ outp_@LEVEL@ outn_@LEVEL@ iref tclk test_en tdo act vdd 0 vddh gulrx
iref vdd iref pwl(0 0 10n 50u)
cpd in_@LEVEL@ pdk 0.3p
cpad in_@LEVEL@ 0 100f
.include ../tests/cases/prbs7_@LEVEL@.inc
cloadp outp_@LEVEL@ 0 150f
cloadn outn_@LEVEL@ 0 150f
ctdo tdo 0 10f
cact act 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp_@LEVEL@) v(outn_@LEVEL@) v(in_@LEVEL@) v(xdut.xrx.vagc) v(xdut.xrx.tia_out)
* A 40 ps step limit, 20 points a bit, runs in 10 minutes against 17 at 20 ps. At typical the
* eye moved by 0.5 points, the swing span by 0.1 dB and the settling by 1.2 ns between the two.
tran 20p 600n 0 40p
meas tran in_peak_@LEVEL@_v max v(in_@LEVEL@)
meas tran vagc_peak_@LEVEL@_v max v(xdut.xrx.vagc)
meas tran vagc_end_@LEVEL@_v avg v(xdut.xrx.vagc) from=498.4n to=600n
let vgs_shunt = v(xdut.xrx.vagc) - v(xdut.xrx.tia_out)
meas tran shunt_vgs_peak_@LEVEL@_v max vgs_shunt
let diff_@LEVEL@ = v(outp_@LEVEL@) - v(outn_@LEVEL@)
let vagc_@LEVEL@ = v(xdut.xrx.vagc)
linearize diff_@LEVEL@ vagc_@LEVEL@
wrdata frontend_@LEVEL@.dat diff_@LEVEL@ vagc_@LEVEL@
.endc
.end
