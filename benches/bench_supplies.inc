* Bench supplies, clock and reference

* supplies
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vbench vbench 0 {vdd}

* photodiode cathode, a clean bias node
vpdk pdk 0 {vdd}

* TCLK at 50 MHz through a kit inverter
vclk clkin 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
xclk tclk clkin vbench 0 sg13g2_inv_1

* TEST_EN held low by a kit inverter
xten test_en vbench vbench 0 sg13g2_inv_1
