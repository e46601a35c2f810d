v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test current DAC} 0 -1320 0 0 0.5 0.5 {}
T {cascode gate} 0 -1200 0 0 0.35 0.35 {}
T {bias mirror} 880 -1200 0 0 0.35 0.35 {}
T {enable} 1700 -1200 0 0 0.35 0.35 {}
T {bit 0} 2600 -1200 0 0 0.35 0.35 {}
T {bit 1} 4600 -1200 0 0 0.35 0.35 {}
T {bit 2} 6600 -1200 0 0 0.35 0.35 {}
T {output} 8300 -1200 0 0 0.35 0.35 {}
T {level shifter} 9300 -1200 0 0 0.35 0.35 {}
N 0 -1080 9500 -1080 {lab=VDDH}
N 9500 -1080 9800 -1080 {lab=VDDH}
N 9800 -1080 10000 -1080 {lab=VDDH}
N 0 -1000 200 -1000 {lab=VDD}
N 200 -1000 1000 -1000 {lab=VDD}
N 1000 -1000 1300 -1000 {lab=VDD}
N 1300 -1000 1860 -1000 {lab=VDD}
N 1860 -1000 2260 -1000 {lab=VDD}
N 2260 -1000 2780 -1000 {lab=VDD}
N 2780 -1000 3160 -1000 {lab=VDD}
N 3160 -1000 3560 -1000 {lab=VDD}
N 3560 -1000 3960 -1000 {lab=VDD}
N 3960 -1000 4780 -1000 {lab=VDD}
N 4780 -1000 5160 -1000 {lab=VDD}
N 5160 -1000 5560 -1000 {lab=VDD}
N 5560 -1000 5960 -1000 {lab=VDD}
N 5960 -1000 6780 -1000 {lab=VDD}
N 6780 -1000 7160 -1000 {lab=VDD}
N 7160 -1000 7560 -1000 {lab=VDD}
N 7560 -1000 7960 -1000 {lab=VDD}
N 0 -160 200 -160 {lab=VSS}
N 200 -160 500 -160 {lab=VSS}
N 500 -160 1440 -160 {lab=VSS}
N 1440 -160 1860 -160 {lab=VSS}
N 1860 -160 2260 -160 {lab=VSS}
N 2260 -160 8360 -160 {lab=VSS}
N 8360 -160 8840 -160 {lab=VSS}
N 8840 -160 9500 -160 {lab=VSS}
N 9500 -160 9800 -160 {lab=VSS}
N 200 -1000 200 -960 {lab=VDD}
N 200 -930 200 -960 {lab=VDD}
N 200 -900 200 -860 {lab=cascode_gate}
N 200 -860 200 -830 {lab=cascode_gate}
N 200 -830 200 -810 {lab=cascode_gate}
N 160 -780 140 -780 {lab=cascode_gate}
N 140 -780 140 -830 {lab=cascode_gate}
N 140 -830 200 -830 {lab=cascode_gate}
N 200 -780 280 -780 {lab=VSS}
N 200 -750 200 -730 {lab=stack_mid}
N 200 -730 200 -710 {lab=stack_mid}
N 200 -710 200 -690 {lab=stack_mid}
N 160 -660 140 -660 {lab=stack_mid}
N 140 -660 140 -710 {lab=stack_mid}
N 140 -710 200 -710 {lab=stack_mid}
N 200 -660 200 -630 {lab=VSS}
N 200 -630 200 -160 {lab=VSS}
N 200 -860 350 -860 {lab=cascode_gate}
N 350 -860 500 -860 {lab=cascode_gate}
N 500 -860 760 -860 {lab=cascode_gate}
N 760 -860 960 -860 {lab=cascode_gate}
N 960 -860 960 -800 {lab=cascode_gate}
N 500 -860 500 -830 {lab=cascode_gate}
N 500 -800 500 -770 {lab=VSS}
N 500 -770 500 -160 {lab=VSS}
N 760 -900 760 -860 {lab=cascode_gate}
N 760 -930 840 -930 {lab=VDD}
N 760 -960 760 -980 {lab=en_buf}
N 1000 -1000 1000 -960 {lab=VDD}
N 1000 -930 1000 -960 {lab=VDD}
N 960 -930 940 -930 {lab=pbias}
N 940 -930 940 -880 {lab=pbias}
N 940 -880 1000 -880 {lab=pbias}
N 1000 -900 1000 -880 {lab=pbias}
N 1000 -880 1000 -850 {lab=pbias}
N 1000 -850 1000 -830 {lab=pbias}
N 1000 -800 1080 -800 {lab=VSS}
N 1000 -770 1000 -620 {lab=IBIAS}
N 1000 -620 880 -620 {lab=IBIAS}
N 1000 -850 1150 -850 {lab=pbias}
N 1150 -850 1300 -850 {lab=pbias}
N 1300 -850 1440 -850 {lab=pbias}
N 1440 -850 1440 -820 {lab=pbias}
N 1440 -760 1440 -160 {lab=VSS}
N 1300 -1000 1300 -960 {lab=VDD}
N 1300 -930 1300 -960 {lab=VDD}
N 1300 -900 1300 -850 {lab=pbias}
N 1700 -800 1800 -800 {lab=EN}
N 1820 -930 1800 -930 {lab=EN}
N 1800 -930 1800 -800 {lab=EN}
N 1800 -800 1800 -700 {lab=EN}
N 1800 -700 1820 -700 {lab=EN}
N 1860 -1000 1860 -960 {lab=VDD}
N 1860 -930 1860 -960 {lab=VDD}
N 1860 -900 1860 -800 {lab=en_b}
N 1860 -800 1860 -730 {lab=en_b}
N 1860 -700 1860 -670 {lab=VSS}
N 1860 -670 1860 -160 {lab=VSS}
N 1860 -800 2030 -800 {lab=en_b}
N 2030 -800 2200 -800 {lab=en_b}
N 2220 -930 2200 -930 {lab=en_b}
N 2200 -930 2200 -800 {lab=en_b}
N 2200 -800 2200 -700 {lab=en_b}
N 2200 -700 2220 -700 {lab=en_b}
N 2260 -1000 2260 -960 {lab=VDD}
N 2260 -930 2260 -960 {lab=VDD}
N 2260 -900 2260 -800 {lab=en_buf}
N 2260 -800 2260 -730 {lab=en_buf}
N 2260 -700 2260 -670 {lab=VSS}
N 2260 -670 2260 -160 {lab=VSS}
N 2260 -800 2380 -800 {lab=en_buf}
N 2640 -800 2720 -800 {lab=B0}
N 2740 -930 2720 -930 {lab=B0}
N 2720 -930 2720 -800 {lab=B0}
N 2720 -800 2720 -700 {lab=B0}
N 2720 -700 2740 -700 {lab=B0}
N 2780 -1000 2780 -960 {lab=VDD}
N 2780 -930 2780 -960 {lab=VDD}
N 2780 -900 2780 -820 {lab=gate_in0}
N 2780 -820 2780 -780 {lab=gate_in0}
N 2780 -780 2780 -730 {lab=gate_in0}
N 2780 -700 2860 -700 {lab=VSS}
N 2780 -670 2780 -640 {lab=stack0}
N 2780 -640 2780 -610 {lab=stack0}
N 2780 -580 2780 -550 {lab=VSS}
N 2780 -550 2780 -520 {lab=VSS}
N 3160 -1000 3160 -960 {lab=VDD}
N 3160 -930 3160 -960 {lab=VDD}
N 3160 -900 3160 -820 {lab=gate_in0}
N 3160 -820 2780 -820 {lab=gate_in0}
N 2780 -780 3300 -780 {lab=gate_in0}
N 3300 -780 3500 -780 {lab=gate_in0}
N 3520 -930 3500 -930 {lab=gate_in0}
N 3500 -930 3500 -780 {lab=gate_in0}
N 3500 -780 3500 -700 {lab=gate_in0}
N 3500 -700 3520 -700 {lab=gate_in0}
N 3500 -700 3500 -620 {lab=gate_in0}
N 3500 -620 4160 -620 {lab=gate_in0}
N 4160 -620 4160 -800 {lab=gate_in0}
N 4160 -800 4220 -800 {lab=gate_in0}
N 3560 -1000 3560 -960 {lab=VDD}
N 3560 -930 3560 -960 {lab=VDD}
N 3560 -900 3560 -800 {lab=gate_dump0}
N 3560 -800 3560 -730 {lab=gate_dump0}
N 3560 -700 3560 -670 {lab=VSS}
N 3560 -670 3560 -640 {lab=VSS}
N 3560 -800 3740 -800 {lab=gate_dump0}
N 3740 -800 3920 -800 {lab=gate_dump0}
N 3960 -1000 3960 -960 {lab=VDD}
N 3960 -930 3960 -960 {lab=VDD}
N 3960 -900 3960 -860 {lab=tail0}
N 3960 -860 3960 -830 {lab=tail0}
N 3960 -860 4110 -860 {lab=tail0}
N 4110 -860 4260 -860 {lab=tail0}
N 4260 -860 4260 -830 {lab=tail0}
N 3960 -800 4040 -800 {lab=VDD}
N 3960 -770 3960 -730 {lab=VSS}
N 4260 -800 4340 -800 {lab=VDD}
N 4260 -770 4260 -460 {lab=sum}
N 4640 -800 4720 -800 {lab=B1}
N 4740 -930 4720 -930 {lab=B1}
N 4720 -930 4720 -800 {lab=B1}
N 4720 -800 4720 -700 {lab=B1}
N 4720 -700 4740 -700 {lab=B1}
N 4780 -1000 4780 -960 {lab=VDD}
N 4780 -930 4780 -960 {lab=VDD}
N 4780 -900 4780 -820 {lab=gate_in1}
N 4780 -820 4780 -780 {lab=gate_in1}
N 4780 -780 4780 -730 {lab=gate_in1}
N 4780 -700 4860 -700 {lab=VSS}
N 4780 -670 4780 -640 {lab=stack1}
N 4780 -640 4780 -610 {lab=stack1}
N 4780 -580 4780 -550 {lab=VSS}
N 4780 -550 4780 -520 {lab=VSS}
N 5160 -1000 5160 -960 {lab=VDD}
N 5160 -930 5160 -960 {lab=VDD}
N 5160 -900 5160 -820 {lab=gate_in1}
N 5160 -820 4780 -820 {lab=gate_in1}
N 4780 -780 5300 -780 {lab=gate_in1}
N 5300 -780 5500 -780 {lab=gate_in1}
N 5520 -930 5500 -930 {lab=gate_in1}
N 5500 -930 5500 -780 {lab=gate_in1}
N 5500 -780 5500 -700 {lab=gate_in1}
N 5500 -700 5520 -700 {lab=gate_in1}
N 5500 -700 5500 -620 {lab=gate_in1}
N 5500 -620 6160 -620 {lab=gate_in1}
N 6160 -620 6160 -800 {lab=gate_in1}
N 6160 -800 6220 -800 {lab=gate_in1}
N 5560 -1000 5560 -960 {lab=VDD}
N 5560 -930 5560 -960 {lab=VDD}
N 5560 -900 5560 -800 {lab=gate_dump1}
N 5560 -800 5560 -730 {lab=gate_dump1}
N 5560 -700 5560 -670 {lab=VSS}
N 5560 -670 5560 -640 {lab=VSS}
N 5560 -800 5740 -800 {lab=gate_dump1}
N 5740 -800 5920 -800 {lab=gate_dump1}
N 5960 -1000 5960 -960 {lab=VDD}
N 5960 -930 5960 -960 {lab=VDD}
N 5960 -900 5960 -860 {lab=tail1}
N 5960 -860 5960 -830 {lab=tail1}
N 5960 -860 6110 -860 {lab=tail1}
N 6110 -860 6260 -860 {lab=tail1}
N 6260 -860 6260 -830 {lab=tail1}
N 5960 -800 6040 -800 {lab=VDD}
N 5960 -770 5960 -730 {lab=VSS}
N 6260 -800 6340 -800 {lab=VDD}
N 6260 -770 6260 -460 {lab=sum}
N 6640 -800 6720 -800 {lab=B2}
N 6740 -930 6720 -930 {lab=B2}
N 6720 -930 6720 -800 {lab=B2}
N 6720 -800 6720 -700 {lab=B2}
N 6720 -700 6740 -700 {lab=B2}
N 6780 -1000 6780 -960 {lab=VDD}
N 6780 -930 6780 -960 {lab=VDD}
N 6780 -900 6780 -820 {lab=gate_in2}
N 6780 -820 6780 -780 {lab=gate_in2}
N 6780 -780 6780 -730 {lab=gate_in2}
N 6780 -700 6860 -700 {lab=VSS}
N 6780 -670 6780 -640 {lab=stack2}
N 6780 -640 6780 -610 {lab=stack2}
N 6780 -580 6780 -550 {lab=VSS}
N 6780 -550 6780 -520 {lab=VSS}
N 7160 -1000 7160 -960 {lab=VDD}
N 7160 -930 7160 -960 {lab=VDD}
N 7160 -900 7160 -820 {lab=gate_in2}
N 7160 -820 6780 -820 {lab=gate_in2}
N 6780 -780 7300 -780 {lab=gate_in2}
N 7300 -780 7500 -780 {lab=gate_in2}
N 7520 -930 7500 -930 {lab=gate_in2}
N 7500 -930 7500 -780 {lab=gate_in2}
N 7500 -780 7500 -700 {lab=gate_in2}
N 7500 -700 7520 -700 {lab=gate_in2}
N 7500 -700 7500 -620 {lab=gate_in2}
N 7500 -620 8160 -620 {lab=gate_in2}
N 8160 -620 8160 -800 {lab=gate_in2}
N 8160 -800 8220 -800 {lab=gate_in2}
N 7560 -1000 7560 -960 {lab=VDD}
N 7560 -930 7560 -960 {lab=VDD}
N 7560 -900 7560 -800 {lab=gate_dump2}
N 7560 -800 7560 -730 {lab=gate_dump2}
N 7560 -700 7560 -670 {lab=VSS}
N 7560 -670 7560 -640 {lab=VSS}
N 7560 -800 7740 -800 {lab=gate_dump2}
N 7740 -800 7920 -800 {lab=gate_dump2}
N 7960 -1000 7960 -960 {lab=VDD}
N 7960 -930 7960 -960 {lab=VDD}
N 7960 -900 7960 -860 {lab=tail2}
N 7960 -860 7960 -830 {lab=tail2}
N 7960 -860 8110 -860 {lab=tail2}
N 8110 -860 8260 -860 {lab=tail2}
N 8260 -860 8260 -830 {lab=tail2}
N 7960 -800 8040 -800 {lab=VDD}
N 7960 -770 7960 -730 {lab=VSS}
N 8260 -800 8340 -800 {lab=VDD}
N 8260 -770 8260 -460 {lab=sum}
N 4260 -460 5260 -460 {lab=sum}
N 5260 -460 6260 -460 {lab=sum}
N 6260 -460 8260 -460 {lab=sum}
N 8260 -460 8360 -460 {lab=sum}
N 8360 -460 8840 -460 {lab=sum}
N 8840 -460 9100 -460 {lab=sum}
N 8360 -460 8360 -430 {lab=sum}
N 8360 -370 8360 -160 {lab=VSS}
N 8840 -460 8840 -430 {lab=sum}
N 8840 -370 8840 -350 {lab=slow_bottom}
N 8840 -350 8840 -330 {lab=slow_bottom}
N 8840 -300 8840 -270 {lab=VSS}
N 8840 -270 8840 -160 {lab=VSS}
N 9100 -460 9100 -500 {lab=sum}
N 9100 -530 9020 -530 {lab=VSS}
N 9100 -560 9100 -700 {lab=IN}
N 9100 -700 9100 -960 {lab=IN}
N 9100 -960 9200 -960 {lab=IN}
N 9100 -700 9000 -700 {lab=IN}
N 9000 -700 9000 -670 {lab=IN}
N 9000 -610 9000 -590 {lab=VSS}
N 9140 -530 9300 -530 {lab=pass_gate}
N 9300 -530 9300 -890 {lab=pass_gate}
N 9300 -890 9400 -890 {lab=pass_gate}
N 9400 -890 9500 -890 {lab=pass_gate}
N 9500 -1080 9500 -990 {lab=VDDH}
N 9500 -960 9500 -990 {lab=VDDH}
N 9500 -930 9500 -890 {lab=pass_gate}
N 9500 -890 9500 -850 {lab=pass_gate}
N 9500 -820 9500 -790 {lab=VSS}
N 9500 -790 9500 -160 {lab=VSS}
N 9540 -960 9560 -960 {lab=shift}
N 9560 -960 9560 -890 {lab=shift}
N 9560 -890 9560 -820 {lab=shift}
N 9560 -820 9540 -820 {lab=shift}
N 9560 -890 9680 -890 {lab=shift}
N 9680 -890 9800 -890 {lab=shift}
N 9800 -1080 9800 -990 {lab=VDDH}
N 9800 -960 9800 -990 {lab=VDDH}
N 9800 -930 9800 -910 {lab=shift}
N 9800 -910 9800 -890 {lab=shift}
N 9800 -890 9800 -850 {lab=shift}
N 9800 -820 9800 -790 {lab=VSS}
N 9800 -790 9800 -160 {lab=VSS}
N 10000 -1080 10000 -990 {lab=VDDH}
N 10000 -930 10000 -910 {lab=shift}
N 10000 -910 9800 -910 {lab=shift}
C {opin.sym} 9200 -960 0 0 {name=p1 lab=IN}
C {ipin.sym} 2640 -800 0 0 {name=p2 lab=B0}
C {ipin.sym} 4640 -800 0 0 {name=p3 lab=B1}
C {ipin.sym} 6640 -800 0 0 {name=p4 lab=B2}
C {ipin.sym} 1700 -800 0 0 {name=p5 lab=EN}
C {ipin.sym} 880 -620 0 0 {name=p6 lab=IBIAS}
C {iopin.sym} 0 -1000 0 1 {name=p7 lab=VDD}
C {iopin.sym} 0 -160 0 1 {name=p8 lab=VSS}
C {iopin.sym} 0 -1080 0 1 {name=p9 lab=VDDH}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -930 0 0 {name=MG l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -930 0 0 {name=l1 lab=pbias}
T {half of MREF, 5 uA
into the gate stack} 290 -960 0 0 0.2 0.2 {}
C {lab_wire.sym} 350 -860 0 0 {name=l2 lab=cascode_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -780 0 0 {name=MNG1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -780 0 1 {name=l3 lab=VSS}
T {copies the Vgs of MEN
at a like density} 300 -750 0 0 0.2 0.2 {}
C {lab_wire.sym} 200 -730 0 0 {name=l4 lab=stack_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -660 0 0 {name=MNG2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one unit of the bias NMOS
mirror at its density} 290 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -800 0 0 {name=MNGO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -800 0 0 {name=l5 lab=en_b}
T {holds MEN off when EN is low} 610 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -930 0 0 {name=MSTART l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -980 0 1 {name=l6 lab=en_buf}
C {lab_pin.sym} 720 -930 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 840 -930 0 1 {name=l8 lab=VDD}
T {starts the stack when EN
rises, because MG carries no
current until MEN conducts} 690 -990 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -930 0 0 {name=MREF l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one unit finger, so the
mirror is exactly 1:10} 1090 -985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -800 0 0 {name=MEN l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -800 0 1 {name=l9 lab=VSS}
T {cascode on the bias input, off
when EN is low. With its drain
at pbias the input current ran
11 % high at 1.32 V.} 1020 -750 0 0 0.2 0.2 {}
C {lab_wire.sym} 1150 -850 0 0 {name=l10 lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -930 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -930 0 0 {name=l11 lab=en_buf}
T {parks pbias at VDD so every
unit is off, small as it
only holds a gate} 1410 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 -790 0 0 {name=CPB model=cparasitic C=5f spiceprefix=X}
T {estimate, pbias runs the
length of the unit array} 1460 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -930 0 0 {name=MPEI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input inverter,
same size as MNEI} 1970 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 -700 0 0 {name=MNEI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input inverter, small as it
only drives the buffer. Every
enable gate hangs on en_buf,
so an EN a little above VSS
still reads low.} 1880 -650 0 0 0.2 0.2 {}
C {lab_wire.sym} 2030 -800 0 0 {name=l12 lab=en_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -930 0 0 {name=MPEB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {buffer, twice MNEB
for even edges} 2370 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -700 0 0 {name=MNEB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {buffer, 2 um for the NAND,
bias and shifter gates
it drives} 2280 -650 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 -800 0 1 {name=l13 lab=en_buf}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -930 0 0 {name=MPB0 l=0.13u w=1.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND pull-up, weaker so the
IN switch turns off late, yet
strong enough to settle
in 0.5 ns} 2860 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 -700 0 0 {name=MNB0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 -700 0 1 {name=l14 lab=VSS}
T {NAND pull-down, stronger
than the pull-up, so the
IN switch turns on early} 2920 -740 0 0 0.2 0.2 {}
C {lab_wire.sym} 2780 -640 0 0 {name=l15 lab=stack0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 -580 0 0 {name=MNE0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 -580 0 0 {name=l16 lab=en_buf}
C {lab_pin.sym} 2780 -520 0 1 {name=l17 lab=VSS}
T {NAND pull-down, same width
as MNB0 in the stack} 2880 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 -930 0 0 {name=MPE0 l=0.13u w=1.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -930 0 0 {name=l18 lab=en_buf}
T {NAND pull-up, same as MPB0} 3240 -960 0 0 0.2 0.2 {}
C {lab_wire.sym} 3300 -780 0 0 {name=l19 lab=gate_in0}
C {sg13g2_pr/sg13_lv_pmos.sym} 3540 -930 0 0 {name=MPI0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter pull-up, weak so the
dump turns off after the IN
switch is on} 3670 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 -700 0 0 {name=MNI0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3560 -640 0 1 {name=l20 lab=VSS}
T {inverter pull-down, strong
so the dump turns on early} 3660 -730 0 0 0.2 0.2 {}
C {lab_wire.sym} 3740 -800 0 0 {name=l21 lab=gate_dump0}
C {sg13g2_pr/sg13_lv_pmos.sym} 3940 -930 0 0 {name=MU0 l=2u w=80u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -930 0 0 {name=l22 lab=pbias}
T {one unit of ten 8 um
fingers, long L for
matching and output
resistance} 4070 -990 0 0 0.2 0.2 {}
C {lab_wire.sym} 4110 -860 0 0 {name=l23 lab=tail0}
C {sg13g2_pr/sg13_lv_pmos.sym} 3940 -800 0 0 {name=MD0 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4040 -800 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 3960 -730 0 1 {name=l25 lab=VSS}
T {same size as MI0. Steering
keeps MU0 saturated,
so pbias stays quiet} 3980 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4240 -800 0 0 {name=MI0 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 -800 0 1 {name=l26 lab=VDD}
T {steers to sum, 8 um per unit
at minimum L leaves
headroom for MPASS} 4390 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4760 -930 0 0 {name=MPB1 l=0.13u w=3u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND pull-up, weaker so the
IN switch turns off late,
x2 for the larger switch} 4860 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4760 -700 0 0 {name=MNB1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4860 -700 0 1 {name=l27 lab=VSS}
T {NAND pull-down, stronger
than the pull-up, so the
IN switch turns on early,
x2 for the larger switch} 4920 -740 0 0 0.2 0.2 {}
C {lab_wire.sym} 4780 -640 0 0 {name=l28 lab=stack1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4760 -580 0 0 {name=MNE1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4740 -580 0 0 {name=l29 lab=en_buf}
C {lab_pin.sym} 4780 -520 0 1 {name=l30 lab=VSS}
T {NAND pull-down, same width
as MNB1 in the stack,
x2 for the larger switch} 4880 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5140 -930 0 0 {name=MPE1 l=0.13u w=3u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 -930 0 0 {name=l31 lab=en_buf}
T {NAND pull-up, same as MPB1,
x2 for the larger switch} 5240 -960 0 0 0.2 0.2 {}
C {lab_wire.sym} 5300 -780 0 0 {name=l32 lab=gate_in1}
C {sg13g2_pr/sg13_lv_pmos.sym} 5540 -930 0 0 {name=MPI1 l=0.13u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter pull-up, weak so the
dump turns off after the IN
switch is on, x2 for the
larger switch} 5670 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5540 -700 0 0 {name=MNI1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5560 -640 0 1 {name=l33 lab=VSS}
T {inverter pull-down, strong
so the dump turns on early,
x2 for the larger switch} 5660 -730 0 0 0.2 0.2 {}
C {lab_wire.sym} 5740 -800 0 0 {name=l34 lab=gate_dump1}
C {sg13g2_pr/sg13_lv_pmos.sym} 5940 -930 0 0 {name=MU1 l=2u w=160u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5920 -930 0 0 {name=l35 lab=pbias}
T {two units of ten 8 um
fingers, long L for
matching and output
resistance} 6070 -990 0 0 0.2 0.2 {}
C {lab_wire.sym} 6110 -860 0 0 {name=l36 lab=tail1}
C {sg13g2_pr/sg13_lv_pmos.sym} 5940 -800 0 0 {name=MD1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6040 -800 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 5960 -730 0 1 {name=l38 lab=VSS}
T {same size as MI1,
so tail1 barely moves} 5980 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6240 -800 0 0 {name=MI1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6340 -800 0 1 {name=l39 lab=VDD}
T {steers to sum, 8 um
per unit like MI0} 6390 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6760 -930 0 0 {name=MPB2 l=0.13u w=6u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND pull-up, weaker so the
IN switch turns off late,
x4 for the larger switch} 6860 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6760 -700 0 0 {name=MNB2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6860 -700 0 1 {name=l40 lab=VSS}
T {NAND pull-down, stronger
than the pull-up, so the
IN switch turns on early,
x4 for the larger switch} 6920 -740 0 0 0.2 0.2 {}
C {lab_wire.sym} 6780 -640 0 0 {name=l41 lab=stack2}
C {sg13g2_pr/sg13_lv_nmos.sym} 6760 -580 0 0 {name=MNE2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6740 -580 0 0 {name=l42 lab=en_buf}
C {lab_pin.sym} 6780 -520 0 1 {name=l43 lab=VSS}
T {NAND pull-down, same width
as MNB2 in the stack,
x4 for the larger switch} 6880 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7140 -930 0 0 {name=MPE2 l=0.13u w=6u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7120 -930 0 0 {name=l44 lab=en_buf}
T {NAND pull-up, same as MPB2,
x4 for the larger switch} 7240 -960 0 0 0.2 0.2 {}
C {lab_wire.sym} 7300 -780 0 0 {name=l45 lab=gate_in2}
C {sg13g2_pr/sg13_lv_pmos.sym} 7540 -930 0 0 {name=MPI2 l=0.13u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter pull-up, weak so the
dump turns off after the IN
switch is on, x4 for the
larger switch} 7670 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7540 -700 0 0 {name=MNI2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7560 -640 0 1 {name=l46 lab=VSS}
T {inverter pull-down, strong
so the dump turns on early,
x4 for the larger switch} 7660 -730 0 0 0.2 0.2 {}
C {lab_wire.sym} 7740 -800 0 0 {name=l47 lab=gate_dump2}
C {sg13g2_pr/sg13_lv_pmos.sym} 7940 -930 0 0 {name=MU2 l=2u w=320u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7920 -930 0 0 {name=l48 lab=pbias}
T {four units of ten 8 um
fingers, long L for
matching and output
resistance} 8070 -990 0 0 0.2 0.2 {}
C {lab_wire.sym} 8110 -860 0 0 {name=l49 lab=tail2}
C {sg13g2_pr/sg13_lv_pmos.sym} 7940 -800 0 0 {name=MD2 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8040 -800 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 7960 -730 0 1 {name=l51 lab=VSS}
T {same size as MI2,
so tail2 barely moves} 7980 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8240 -800 0 0 {name=MI2 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8340 -800 0 1 {name=l52 lab=VDD}
T {steers to sum, 8 um
per unit like MI0} 8390 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 8360 -400 0 0 {name=CSUM model=cparasitic C=3f spiceprefix=X}
T {estimate, sum wire past
the three switches} 8380 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 8840 -400 0 0 {name=CSLOW model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
T {1 pF with MPASS gives the IN
current edges about 0.4 ns, so
the TIA does not overshoot into
its input device's triode region
at each toggle} 8940 -440 0 0 0.2 0.2 {}
C {lab_wire.sym} 8840 -350 0 0 {name=l53 lab=slow_bottom}
C {sg13g2_pr/sg13_lv_nmos.sym} 8820 -300 0 0 {name=MSLOW l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8800 -300 0 0 {name=l54 lab=en_buf}
T {grounds CSLOW only when
enabled. Left on sum with
EN low, it changed the
supply rejection of
mission mode.} 8960 -320 0 0 0.2 0.2 {}
C {lab_wire.sym} 5260 -460 0 0 {name=l61 lab=sum}
C {sg13g2_pr/sg13_hv_nmos.sym} 9120 -530 0 1 {name=MPASS l=0.45u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9020 -530 0 0 {name=l55 lab=VSS}
T {the only device on IN, so IN
sees n+ diffusion alone. 32 um
drops about 50 mV at 700 uA
and ss, and adds 14 fF at IN
when off. Even fingers put
the shared drain on IN.} 9160 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 9000 -640 0 0 {name=CIN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 9000 -590 0 0 {name=l56 lab=VSS}
T {estimate, IN wire
to MPASS} 8980 -760 0 1 0.2 0.2 {}
C {lab_wire.sym} 9400 -890 0 0 {name=l57 lab=pass_gate}
C {sg13g2_pr/sg13_hv_pmos.sym} 9520 -960 0 1 {name=MGP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {lifts the MPASS gate to
VDDH, small as the gate
only moves with EN} 9580 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9520 -820 0 1 {name=MGN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds the MPASS gate
at VSS, twice MGP so
it turns MPASS off
early} 9580 -800 0 0 0.2 0.2 {}
C {lab_wire.sym} 9680 -890 0 0 {name=l58 lab=shift}
C {sg13g2_pr/sg13_hv_pmos.sym} 9780 -960 0 0 {name=MLP l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9760 -960 0 0 {name=l59 lab=VSS}
T {long enough to hold the
enabled shifter near 6 uA
from VDDH, short enough to
release MPASS within 20 ns
when VDD is lost with EN high} 10320 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9780 -820 0 0 {name=MLN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9760 -820 0 0 {name=l60 lab=en_buf}
T {pulls shift low, 1 um
overrides MLP by far
at 1.14 V} 9910 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 10000 -960 2 0 {name=CBOOT model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {holds shift at VDDH while
VDDH ramps with VDD still
off, so MPASS cannot turn
on. 5 um square is several
times the rest of the node.} 10320 -940 0 0 0.2 0.2 {}
