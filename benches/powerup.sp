powerup: each supply late, with 1.2 mA p-p light from the start

.include ../spice/gulrx.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* VDD first: VDD ramps at 0, VDDH at 300 ns
vdd_a vdd_a 0 pwl(0 0 10n {vdd})
vddh_a vddh_a 0 pwl(0 0 300n 0 310n {vddh})

* VDDH first: VDDH ramps at 0, VDD at 300 ns
vdd_b vdd_b 0 pwl(0 0 300n 0 310n {vdd})
vddh_b vddh_b 0 pwl(0 0 10n {vddh})

* bench logic and photodiode bias
vbench vbench 0 {vdd}
vpdk pdk 0 {vdd}
vclk clkin 0 pulse(0 {vdd} 12n 100p 100p 9.9n 20n)
xclk tclk clkin vbench 0 sg13g2_inv_1
xten test_en vbench vbench 0 sg13g2_inv_1

* receiver with VDDH late
xdut_a in_1m2 outp_a outn_a iref_a tclk test_en tdo_a act_a vdd_a 0 vddh_a gulrx
iref_a vdd_a iref_a pwl(0 0 10n 50u)
cpd_a in_1m2 pdk 0.3p
cpad_a in_1m2 0 100f
.include ../tests/cases/prbs7_1m2.inc
cload_ap outp_a 0 150f
cload_an outn_a 0 150f
ctdo_a tdo_a 0 10f
cact_a act_a 0 10f

* receiver with VDD late
xdut_b in_b outp_b outn_b iref_b tclk test_en tdo_b act_b vdd_b 0 vddh_b gulrx
iref_b vdd_b iref_b pwl(0 0 300n 0 310n 50u)
cpd_b in_b pdk 0.3p
cpad_b in_b 0 100f
iph_b pdk in_b pwl(0 0 1n 1.2m)
cload_bp outp_b 0 150f
cload_bn outn_b 0 150f
ctdo_b tdo_b 0 10f
cact_b act_b 0 10f

.control
set num_threads=1
save v(in_1m2) v(in_b) v(xdut_a.xrx.vagc) v(xdut_b.xrx.vagc)
* A 100 ps step limit gave the same peaks as 50 ps at typical, to 0.01 mV
tran 50p 600n 0 100p
meas tran in_peak_vddh_late_v max v(in_1m2)
meas tran in_low_vddh_late_v min v(in_1m2)
meas tran in_peak_vdd_late_v max v(in_b)
meas tran in_low_vdd_late_v min v(in_b)
meas tran vagc_peak_vddh_late_v max v(xdut_a.xrx.vagc)
meas tran vagc_peak_vdd_late_v max v(xdut_b.xrx.vagc)
.endc
.end
