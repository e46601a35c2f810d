* Gate-level sequencer, first microsecond at typical

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../build/logic/sequencer.spice
.temp 27

vdd vdd 0 1.2

* TCLK rising at 10 ns and every 20 ns after, TEST_EN rising at 35 ns
vclk clk_n 0 pulse(1.2 0 10n 100p 100p 9.9n 20n)
xclk tclk clk_n vdd 0 sg13g2_inv_1
ven en_n 0 pwl(0 1.2 35n 1.2 35.1n 0)
xen test_en en_n vdd 0 sg13g2_inv_1
vact agc_act 0 0

xdut tclk test_en agc_act test code0 code1 code2 tdo vdd 0 gulrx_sequencer

* Load each output with about one gate
ctest test 0 5f
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ctdo tdo 0 5f

.control
set num_threads=1
option method=gear
save tclk test_en test code0 code1 code2 tdo
tran 0.2n 1u

* Test line after the synchroniser, code 1 toggling from cycle 32, TDO low throughout
meas tran test_rise_ns when v(test)=0.6 rise=1
meas tran code0_first_ns when v(code0)=0.6 rise=1
meas tran code0_seventh_ns when v(code0)=0.6 rise=7
meas tran code1_max_v max v(code1)
meas tran code2_max_v max v(code2)
meas tran tdo_max_v max v(tdo)
let test_rise_ns = test_rise_ns * 1e9
let code0_first_ns = code0_first_ns * 1e9
let code0_seventh_ns = code0_seventh_ns * 1e9
print test_rise_ns code0_first_ns code0_seventh_ns code1_max_v code2_max_v tdo_max_v
.endc

.end
