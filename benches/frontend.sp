frontend: whole front end from a supply ramp with PRBS7 light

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

* 40 uA p-p receiver
xdut40 in_40u outp_40u outn_40u iref_40u tclk test_en tdo_40u act_40u vdd 0 vddh gulrx
iref40 vdd iref_40u pwl(0 0 10n 50u)
cpd40 in_40u pdk 0.3p
cpad40 in_40u 0 100f
.include ../tests/cases/prbs7_40u.inc
cload40p outp_40u 0 150f
cload40n outn_40u 0 150f
ctdo40 tdo_40u 0 10f
cact40 act_40u 0 10f

* 1.2 mA p-p receiver
xdut1m2 in_1m2 outp_1m2 outn_1m2 iref_1m2 tclk test_en tdo_1m2 act_1m2 vdd 0 vddh gulrx
iref1m2 vdd iref_1m2 pwl(0 0 10n 50u)
cpd1m2 in_1m2 pdk 0.3p
cpad1m2 in_1m2 0 100f
.include ../tests/cases/prbs7_1m2.inc
cload1m2p outp_1m2 0 150f
cload1m2n outn_1m2 0 150f
ctdo1m2 tdo_1m2 0 10f
cact1m2 act_1m2 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp_40u) v(outn_40u) v(in_40u) v(xdut40.xrx.vagc) v(xdut40.xrx.tia_out) v(xdut40.xrx.rep_out)
save v(outp_1m2) v(outn_1m2) v(in_1m2) v(xdut1m2.xrx.vagc) v(xdut1m2.xrx.tia_out) v(xdut1m2.xrx.rep_out)
* A 40 ps step limit, 20 points a bit, runs in 10 minutes against 17 at 20 ps. At typical the
* eye moved by 0.5 points, the swing span by 0.1 dB and the settling by 1.2 ns between the two.
tran 20p 600n 0 40p
meas tran in_peak_40u_v max v(in_40u)
meas tran in_peak_1m2_v max v(in_1m2)
meas tran vagc_peak_40u_v max v(xdut40.xrx.vagc)
meas tran vagc_peak_1m2_v max v(xdut1m2.xrx.vagc)
meas tran vagc_end_40u_v avg v(xdut40.xrx.vagc) from=498.4n to=600n
meas tran vagc_end_1m2_v avg v(xdut1m2.xrx.vagc) from=498.4n to=600n
let vgs_shunt_40u = v(xdut40.xrx.vagc) - v(xdut40.xrx.tia_out)
let vgs_shunt_1m2 = v(xdut1m2.xrx.vagc) - v(xdut1m2.xrx.tia_out)
meas tran shunt_vgs_peak_40u_v max vgs_shunt_40u
meas tran shunt_vgs_peak_1m2_v max vgs_shunt_1m2
let diff_40u = v(outp_40u) - v(outn_40u)
let diff_1m2 = v(outp_1m2) - v(outn_1m2)
let vagc_40u = v(xdut40.xrx.vagc)
let vagc_1m2 = v(xdut1m2.xrx.vagc)
linearize diff_40u diff_1m2 vagc_40u vagc_1m2
wrdata frontend.dat diff_40u diff_1m2 vagc_40u vagc_1m2
.endc
.end
