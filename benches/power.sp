power: supply power at AGC idle, from a transient

.include ../spice/gulrx.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include bench_supplies.inc
.include states.inc

.control
set num_threads=1
tran 50p 300n
meas tran vdd_v avg v(vdd) from=200n to=300n
meas tran vddh_v avg v(vddh) from=200n to=300n
meas tran idd avg i(vdd) from=200n to=300n
meas tran iddh avg i(vddh) from=200n to=300n
let power_mw = -(idd * vdd_v + iddh * vddh_v) * 1e3
let vdd_ma = -idd * 1e3
let vddh_ua = -iddh * 1e6
print power_mw vdd_ma vddh_ua
.endc
.end
