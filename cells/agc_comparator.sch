v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {AGC depth comparator} 0 -1500 0 0 0.5 0.5 {}
T {mission and test bias} 200 -1320 0 0 0.35 0.35 {}
T {test-mode copy and shift} 2550 -1320 0 0 0.35 0.35 {}
T {copy and reference legs} 4700 -1320 0 0 0.35 0.35 {}
T {StrongARM} 6600 -1320 0 0 0.35 0.35 {}
T {SR latch and output} 8000 -1320 0 0 0.35 0.35 {}
N 0 -1200 300 -1200 {lab=VDD}
N 300 -1200 900 -1200 {lab=VDD}
N 900 -1200 1200 -1200 {lab=VDD}
N 1200 -1200 1500 -1200 {lab=VDD}
N 1500 -1200 2200 -1200 {lab=VDD}
N 2200 -1200 2600 -1200 {lab=VDD}
N 2600 -1200 3050 -1200 {lab=VDD}
N 3050 -1200 4600 -1200 {lab=VDD}
N 4600 -1200 4900 -1200 {lab=VDD}
N 4900 -1200 5500 -1200 {lab=VDD}
N 5500 -1200 5900 -1200 {lab=VDD}
N 5900 -1200 6600 -1200 {lab=VDD}
N 6600 -1200 6800 -1200 {lab=VDD}
N 6800 -1200 7000 -1200 {lab=VDD}
N 7000 -1200 7400 -1200 {lab=VDD}
N 7400 -1200 7600 -1200 {lab=VDD}
N 7600 -1200 8100 -1200 {lab=VDD}
N 8100 -1200 8700 -1200 {lab=VDD}
N 8700 -1200 9100 -1200 {lab=VDD}
N 9100 -1200 9600 -1200 {lab=VDD}
N 0 0 1500 0 {lab=VSS}
N 1500 0 1800 0 {lab=VSS}
N 1800 0 2200 0 {lab=VSS}
N 2200 0 3050 0 {lab=VSS}
N 3050 0 3250 0 {lab=VSS}
N 3250 0 4300 0 {lab=VSS}
N 4300 0 4560 0 {lab=VSS}
N 4560 0 5250 0 {lab=VSS}
N 5250 0 8100 0 {lab=VSS}
N 8100 0 9300 0 {lab=VSS}
N 9300 0 9600 0 {lab=VSS}
N 300 -1200 300 -1130 {lab=VDD}
N 300 -1100 300 -1130 {lab=VDD}
N 300 -1070 300 -1040 {lab=diode_top}
N 300 -1040 300 -1010 {lab=diode_top}
N 300 -980 380 -980 {lab=VDD}
N 260 -980 240 -980 {lab=bias_gate}
N 240 -980 240 -920 {lab=bias_gate}
N 240 -920 300 -920 {lab=bias_gate}
N 300 -950 300 -920 {lab=bias_gate}
N 300 -920 300 -880 {lab=bias_gate}
N 300 -880 300 -850 {lab=bias_gate}
N 300 -820 380 -820 {lab=VDD}
N 300 -790 300 -740 {lab=IBIAS}
N 100 -740 300 -740 {lab=IBIAS}
N 300 -740 900 -740 {lab=IBIAS}
N 900 -1200 900 -1130 {lab=VDD}
N 900 -1100 900 -1130 {lab=VDD}
N 900 -1070 900 -1040 {lab=diode_test_top}
N 900 -1040 900 -1010 {lab=diode_test_top}
N 900 -980 980 -980 {lab=VDD}
N 860 -980 840 -980 {lab=test_gate}
N 840 -980 840 -920 {lab=test_gate}
N 840 -920 900 -920 {lab=test_gate}
N 900 -950 900 -920 {lab=test_gate}
N 900 -920 900 -900 {lab=test_gate}
N 900 -900 900 -850 {lab=test_gate}
N 900 -820 820 -820 {lab=VSS}
N 900 -790 900 -740 {lab=IBIAS}
N 1200 -1200 1200 -1130 {lab=VDD}
N 1200 -1100 1200 -1130 {lab=VDD}
N 1200 -1070 1200 -900 {lab=test_gate}
N 1200 -900 1000 -900 {lab=test_gate}
N 1000 -900 900 -900 {lab=test_gate}
N 940 -820 1500 -820 {lab=cascode_gate}
N 1500 -1200 1500 -1130 {lab=VDD}
N 1500 -1100 1500 -1130 {lab=VDD}
N 1500 -1070 1500 -1040 {lab=gate_top}
N 1500 -1040 1500 -1010 {lab=gate_top}
N 1500 -1040 1650 -1040 {lab=gate_top}
N 1650 -1040 1800 -1040 {lab=gate_top}
N 1800 -1040 1800 -1010 {lab=gate_top}
N 1500 -980 1580 -980 {lab=VDD}
N 1500 -950 1500 -900 {lab=cascode_gate}
N 1500 -900 1500 -820 {lab=cascode_gate}
N 1500 -820 1500 -800 {lab=cascode_gate}
N 1500 -800 1500 -770 {lab=cascode_gate}
N 1500 -900 1650 -900 {lab=cascode_gate}
N 1650 -900 1800 -900 {lab=cascode_gate}
N 1500 -740 1580 -740 {lab=VSS}
N 1500 -710 1500 -690 {lab=stack_top}
N 1500 -690 1500 -670 {lab=stack_top}
N 1460 -640 1380 -640 {lab=cascode_gate}
N 1380 -640 1380 -800 {lab=cascode_gate}
N 1380 -800 1500 -800 {lab=cascode_gate}
N 1500 -640 1580 -640 {lab=VSS}
N 1500 -610 1500 -580 {lab=stack_mid}
N 1500 -580 1500 -560 {lab=stack_mid}
N 1500 -560 1500 -530 {lab=stack_mid}
N 1460 -500 1440 -500 {lab=stack_mid}
N 1440 -500 1440 -560 {lab=stack_mid}
N 1440 -560 1500 -560 {lab=stack_mid}
N 1500 -500 1500 -470 {lab=VSS}
N 1500 -470 1500 0 {lab=VSS}
N 1800 -980 1880 -980 {lab=VDD}
N 1800 -950 1800 -900 {lab=cascode_gate}
N 1800 -900 1800 -770 {lab=cascode_gate}
N 1800 -740 1800 -710 {lab=VSS}
N 1800 -710 1800 0 {lab=VSS}
N 2200 -1200 2200 -1030 {lab=VDD}
N 2200 -1000 2200 -1030 {lab=VDD}
N 2200 -860 2200 -830 {lab=VSS}
N 2200 -830 2200 0 {lab=VSS}
N 2160 -1000 2140 -1000 {lab=TEST}
N 2140 -1000 2140 -930 {lab=TEST}
N 2140 -930 2140 -860 {lab=TEST}
N 2140 -860 2160 -860 {lab=TEST}
N 2140 -930 2060 -930 {lab=TEST}
N 2200 -970 2200 -930 {lab=test_n}
N 2200 -930 2200 -890 {lab=test_n}
N 2200 -930 2320 -930 {lab=test_n}
N 2600 -1200 2600 -1130 {lab=VDD}
N 2600 -1100 2600 -1130 {lab=VDD}
N 2600 -1070 2600 -1040 {lab=push_top}
N 2600 -1040 2600 -1010 {lab=push_top}
N 2600 -980 2680 -980 {lab=VDD}
N 2600 -950 2600 -920 {lab=push_drain}
N 2600 -920 2600 -890 {lab=push_drain}
N 2600 -860 2680 -860 {lab=VDD}
N 2600 -830 2600 -800 {lab=VLEV}
N 3050 -1200 3050 -1130 {lab=VDD}
N 3050 -1100 3050 -1130 {lab=VDD}
N 3050 -1070 3050 -1040 {lab=sink_top}
N 3050 -1040 3050 -1010 {lab=sink_top}
N 3050 -980 3130 -980 {lab=VDD}
N 3050 -950 3050 -600 {lab=sink_gate}
N 3050 -600 3050 -130 {lab=sink_gate}
N 3050 -130 3050 -110 {lab=sink_gate}
N 3050 -110 3050 -90 {lab=sink_gate}
N 3010 -60 2990 -60 {lab=sink_gate}
N 2990 -60 2990 -130 {lab=sink_gate}
N 2990 -130 3050 -130 {lab=sink_gate}
N 3050 -60 3050 -30 {lab=VSS}
N 3050 -30 3050 0 {lab=VSS}
N 3050 -110 3250 -110 {lab=sink_gate}
N 3250 -110 4260 -110 {lab=sink_gate}
N 3250 -110 3250 -90 {lab=sink_gate}
N 3250 -60 3250 -30 {lab=VSS}
N 3250 -30 3250 0 {lab=VSS}
N 3900 -610 3900 -640 {lab=VLEV}
N 3900 -640 3980 -640 {lab=VLEV}
N 3980 -640 4060 -640 {lab=VLEV}
N 4060 -640 4060 -610 {lab=VLEV}
N 3980 -640 3980 -670 {lab=VLEV}
N 4060 -550 4060 -520 {lab=shift_bottom}
N 4060 -520 3900 -520 {lab=shift_bottom}
N 3900 -550 3900 -520 {lab=shift_bottom}
N 3900 -520 3900 -460 {lab=shift_bottom}
N 3900 -460 3900 -430 {lab=shift_bottom}
N 3900 -400 3980 -400 {lab=VSS}
N 3900 -370 3900 -270 {lab=shifted}
N 3900 -270 3900 -170 {lab=shifted}
N 3900 -170 4300 -170 {lab=shifted}
N 4900 -480 4300 -480 {lab=copy_drain}
N 4300 -450 4380 -450 {lab=VDD}
N 4300 -420 4300 -400 {lab=copy_test_drain}
N 4300 -400 4300 -370 {lab=copy_test_drain}
N 4300 -340 4380 -340 {lab=VSS}
N 4300 -310 4300 -280 {lab=copy_test_source}
N 4300 -280 4300 -250 {lab=copy_test_source}
N 4300 -280 4380 -280 {lab=copy_test_source}
N 4380 -280 4560 -280 {lab=copy_test_source}
N 4560 -280 4560 -250 {lab=copy_test_source}
N 4300 -220 4380 -220 {lab=VSS}
N 4300 -190 4300 -170 {lab=shifted}
N 4300 -170 4300 -140 {lab=shifted}
N 4300 -110 4300 -80 {lab=VSS}
N 4300 -80 4300 0 {lab=VSS}
N 4560 -220 4560 -190 {lab=VSS}
N 4560 -190 4560 0 {lab=VSS}
N 4600 -1200 4600 -1130 {lab=VDD}
N 4600 -1100 4600 -1130 {lab=VDD}
N 4600 -1070 4600 -1040 {lab=copy_test_top}
N 4600 -1040 4600 -1010 {lab=copy_test_top}
N 4600 -980 4680 -980 {lab=VDD}
N 4600 -950 4600 -920 {lab=copy_test_out}
N 4600 -920 4600 -890 {lab=copy_test_out}
N 4600 -860 4680 -860 {lab=VDD}
N 4600 -830 4600 -810 {lab=copy}
N 4600 -810 4900 -810 {lab=copy}
N 4900 -1200 4900 -1130 {lab=VDD}
N 4900 -1100 4900 -1130 {lab=VDD}
N 4900 -1070 4900 -1040 {lab=copy_mission_top}
N 4900 -1040 4900 -1010 {lab=copy_mission_top}
N 4900 -980 4980 -980 {lab=VDD}
N 4900 -950 4900 -920 {lab=copy}
N 4900 -920 4900 -810 {lab=copy}
N 4900 -810 4900 -800 {lab=copy}
N 4900 -920 5000 -920 {lab=copy}
N 5000 -920 5100 -920 {lab=copy}
N 5100 -920 5100 -120 {lab=copy}
N 4900 -740 4900 -720 {lab=copy_rfs1}
N 4900 -720 4900 -690 {lab=copy_rfs1}
N 4900 -630 4900 -610 {lab=copy_rfs2}
N 4900 -610 4900 -580 {lab=copy_rfs2}
N 4900 -520 4900 -500 {lab=copy_drain}
N 4900 -500 4900 -480 {lab=copy_drain}
N 4900 -480 4900 -450 {lab=copy_drain}
N 4900 -420 4980 -420 {lab=VSS}
N 4900 -390 4900 -370 {lab=VLEV}
N 5100 -120 5250 -120 {lab=copy}
N 5250 -120 7700 -120 {lab=copy}
N 5250 -120 5250 -90 {lab=copy}
N 5250 -30 5250 0 {lab=VSS}
N 7700 -120 7700 -820 {lab=copy}
N 7700 -820 7440 -820 {lab=copy}
N 5500 -1200 5500 -1130 {lab=VDD}
N 5500 -1100 5500 -1130 {lab=VDD}
N 5500 -1070 5500 -1040 {lab=reference_mission_top}
N 5500 -1040 5500 -1010 {lab=reference_mission_top}
N 5500 -980 5580 -980 {lab=VDD}
N 5500 -950 5500 -850 {lab=tap}
N 5500 -850 5500 -760 {lab=tap}
N 5500 -760 5500 -730 {lab=tap}
N 5500 -670 5500 -640 {lab=VLEV}
N 5900 -1200 5900 -1130 {lab=VDD}
N 5900 -1100 5900 -1130 {lab=VDD}
N 5900 -1070 5900 -1040 {lab=reference_test_top}
N 5900 -1040 5900 -1010 {lab=reference_test_top}
N 5900 -980 5980 -980 {lab=VDD}
N 5900 -950 5900 -900 {lab=reference}
N 5900 -900 5900 -850 {lab=reference}
N 5900 -790 5900 -760 {lab=tap}
N 5900 -760 5500 -760 {lab=tap}
N 5900 -900 6100 -900 {lab=reference}
N 6100 -900 6500 -900 {lab=reference}
N 6500 -900 6500 -820 {lab=reference}
N 6500 -820 6700 -820 {lab=reference}
N 6700 -820 6960 -820 {lab=reference}
N 6700 -820 6700 -790 {lab=reference}
N 6700 -730 6700 -710 {lab=VSS}
N 6600 -1200 6600 -1010 {lab=VDD}
N 6600 -980 6600 -1010 {lab=VDD}
N 6600 -950 6600 -890 {lab=drain_reference}
N 6600 -890 6800 -890 {lab=drain_reference}
N 6800 -890 7000 -890 {lab=drain_reference}
N 6800 -1200 6800 -1130 {lab=VDD}
N 6800 -1100 6800 -1130 {lab=VDD}
N 6800 -1070 6800 -1030 {lab=deep_n}
N 6800 -1030 7000 -1030 {lab=deep_n}
N 7000 -1200 7000 -1130 {lab=VDD}
N 7000 -1100 7000 -1130 {lab=VDD}
N 7000 -1070 7000 -1050 {lab=deep_n}
N 7000 -1050 7000 -1030 {lab=deep_n}
N 7000 -1030 7000 -990 {lab=deep_n}
N 7000 -960 6920 -960 {lab=VSS}
N 7000 -930 7000 -890 {lab=drain_reference}
N 7000 -890 7000 -850 {lab=drain_reference}
N 7000 -820 7080 -820 {lab=VSS}
N 7000 -790 7000 -740 {lab=tail}
N 7000 -740 7100 -740 {lab=tail}
N 7100 -740 7200 -740 {lab=tail}
N 7040 -1100 7060 -1100 {lab=shallow_n}
N 7060 -1100 7060 -1010 {lab=shallow_n}
N 7060 -1010 7060 -960 {lab=shallow_n}
N 7060 -960 7040 -960 {lab=shallow_n}
N 7060 -1010 7400 -1010 {lab=shallow_n}
N 7400 -1200 7400 -1130 {lab=VDD}
N 7400 -1100 7400 -1130 {lab=VDD}
N 7400 -1070 7400 -1030 {lab=shallow_n}
N 7400 -1030 7400 -1010 {lab=shallow_n}
N 7400 -1010 7400 -990 {lab=shallow_n}
N 7400 -960 7480 -960 {lab=VSS}
N 7400 -930 7400 -890 {lab=drain_copy}
N 7400 -890 7400 -850 {lab=drain_copy}
N 7400 -820 7320 -820 {lab=VSS}
N 7400 -790 7400 -740 {lab=tail}
N 7400 -740 7200 -740 {lab=tail}
N 7360 -1100 7340 -1100 {lab=deep_n}
N 7340 -1100 7340 -1050 {lab=deep_n}
N 7340 -1050 7340 -1000 {lab=deep_n}
N 7340 -1000 7340 -960 {lab=deep_n}
N 7340 -960 7360 -960 {lab=deep_n}
N 7340 -1050 7000 -1050 {lab=deep_n}
N 7200 -740 7200 -710 {lab=tail}
N 7200 -680 7200 -650 {lab=VSS}
N 7200 -650 7200 -630 {lab=VSS}
N 7600 -1200 7600 -1130 {lab=VDD}
N 7600 -1100 7600 -1130 {lab=VDD}
N 7600 -1070 7600 -1030 {lab=shallow_n}
N 7600 -1030 7400 -1030 {lab=shallow_n}
N 7600 -1030 7800 -1030 {lab=shallow_n}
N 7800 -1030 8040 -1030 {lab=shallow_n}
N 7800 -920 7800 -950 {lab=VDD}
N 7800 -950 7800 -970 {lab=VDD}
N 7800 -890 7600 -890 {lab=drain_copy}
N 7600 -890 7400 -890 {lab=drain_copy}
N 7340 -1000 7500 -1000 {lab=deep_n}
N 7500 -1000 7900 -1000 {lab=deep_n}
N 7900 -1000 7900 -700 {lab=deep_n}
N 7900 -700 8040 -700 {lab=deep_n}
N 8100 -1200 8100 -1130 {lab=VDD}
N 8100 -1100 8100 -1130 {lab=VDD}
N 8060 -1100 8040 -1100 {lab=shallow_n}
N 8040 -1100 8040 -1030 {lab=shallow_n}
N 8040 -1030 8040 -960 {lab=shallow_n}
N 8040 -960 8060 -960 {lab=shallow_n}
N 8100 -1070 8100 -1030 {lab=shallow}
N 8100 -1030 8100 -990 {lab=shallow}
N 8100 -960 8100 -930 {lab=VSS}
N 8100 -930 8100 -910 {lab=VSS}
N 8100 -1030 8280 -1030 {lab=shallow}
N 8280 -1030 8280 -960 {lab=shallow}
N 8280 -960 8280 -900 {lab=shallow}
N 8280 -900 8460 -900 {lab=shallow}
N 8100 -760 8100 -790 {lab=VDD}
N 8100 -790 8100 -810 {lab=VDD}
N 8060 -760 8040 -760 {lab=deep_n}
N 8040 -760 8040 -700 {lab=deep_n}
N 8040 -700 8040 -620 {lab=deep_n}
N 8040 -620 8060 -620 {lab=deep_n}
N 8100 -730 8100 -700 {lab=deep}
N 8100 -700 8100 -650 {lab=deep}
N 8100 -620 8100 -590 {lab=VSS}
N 8100 -590 8100 0 {lab=VSS}
N 8100 -700 8300 -700 {lab=deep}
N 8300 -700 9260 -700 {lab=deep}
N 8500 -900 8500 -870 {lab=VSS}
N 8500 -870 8500 -850 {lab=VSS}
N 8500 -930 8500 -1010 {lab=q}
N 8500 -1010 8600 -1010 {lab=q}
N 8600 -1010 8700 -1010 {lab=q}
N 8700 -1200 8700 -1130 {lab=VDD}
N 8700 -1100 8700 -1130 {lab=VDD}
N 8700 -1070 8700 -1030 {lab=q}
N 8700 -1030 8700 -1010 {lab=q}
N 8700 -1010 8700 -990 {lab=q}
N 8700 -960 8700 -930 {lab=VSS}
N 8700 -930 8700 -910 {lab=VSS}
N 8740 -1100 8760 -1100 {lab=qb}
N 8760 -1100 8760 -1050 {lab=qb}
N 8760 -1050 8760 -960 {lab=qb}
N 8760 -960 8740 -960 {lab=qb}
N 8700 -1030 9040 -1030 {lab=q}
N 9100 -1050 8760 -1050 {lab=qb}
N 9100 -1200 9100 -1130 {lab=VDD}
N 9100 -1100 9100 -1130 {lab=VDD}
N 9100 -1070 9100 -1050 {lab=qb}
N 9100 -1050 9100 -1030 {lab=qb}
N 9100 -1030 9100 -990 {lab=qb}
N 9100 -960 9100 -930 {lab=VSS}
N 9100 -930 9100 -910 {lab=VSS}
N 9060 -1100 9040 -1100 {lab=q}
N 9040 -1100 9040 -1030 {lab=q}
N 9040 -1030 9040 -960 {lab=q}
N 9040 -960 9060 -960 {lab=q}
N 9300 -1030 9200 -1030 {lab=qb}
N 9200 -1030 9100 -1030 {lab=qb}
N 9300 -700 9300 -670 {lab=VSS}
N 9300 -670 9300 0 {lab=VSS}
N 9300 -730 9300 -900 {lab=qb}
N 9300 -900 9300 -1030 {lab=qb}
N 9600 -1200 9600 -1000 {lab=VDD}
N 9600 -970 9600 -1000 {lab=VDD}
N 9600 -830 9600 -800 {lab=VSS}
N 9600 -800 9600 0 {lab=VSS}
N 9560 -970 9540 -970 {lab=qb}
N 9540 -970 9540 -900 {lab=qb}
N 9540 -900 9540 -830 {lab=qb}
N 9540 -830 9560 -830 {lab=qb}
N 9300 -900 9540 -900 {lab=qb}
N 9600 -940 9600 -900 {lab=AGC_ACT}
N 9600 -900 9600 -860 {lab=AGC_ACT}
N 9600 -900 9760 -900 {lab=AGC_ACT}
C {ipin.sym} 0 -560 0 0 {name=p1 lab=VAGC}
C {ipin.sym} 0 -520 0 0 {name=p2 lab=VLEV}
C {ipin.sym} 0 -480 0 0 {name=p3 lab=TCLK}
C {ipin.sym} 0 -440 0 0 {name=p4 lab=TEST}
C {ipin.sym} 100 -740 0 0 {name=p5 lab=IBIAS}
C {opin.sym} 9760 -900 0 0 {name=p6 lab=AGC_ACT}
C {iopin.sym} 0 -1200 0 1 {name=p7 lab=VDD}
C {iopin.sym} 0 0 0 1 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -1100 0 0 {name=MSWD l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -1100 0 0 {name=l1 lab=VSS}
T {always on, copies the
leg switch drop} 400 -1140 0 0 0.2 0.2 {}
C {lab_wire.sym} 300 -1040 0 0 {name=l2 lab=diode_top}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -980 0 0 {name=MDIODE l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -980 0 1 {name=l3 lab=VDD}
T {four 5u fingers take
the 10 uA input} 430 -1030 0 0 0.2 0.2 {}
C {lab_wire.sym} 300 -880 0 0 {name=l4 lab=bias_gate}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -820 0 0 {name=MBYP l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -820 0 0 {name=l5 lab=TEST}
C {lab_pin.sym} 380 -820 0 1 {name=l6 lab=VDD}
T {passes the input to MDIODE
in mission mode, a few mV
at 10 uA} 430 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -1100 0 0 {name=MSWDT l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -1100 0 0 {name=l7 lab=VSS}
T {matches MSWD} 990 -1140 0 0 0.2 0.2 {}
C {lab_wire.sym} 900 -1040 0 0 {name=l8 lab=diode_test_top}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -980 0 0 {name=MDIODET l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -980 0 1 {name=l9 lab=VDD}
T {diode of the test legs,
matches MDIODE. The test
legs hang on their own
gate line, because their
gate load on MDIODE let
supply ripple through
the mission legs.} 920 -700 0 0 0.2 0.2 {}
C {lab_wire.sym} 1000 -900 0 0 {name=l10 lab=test_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -820 0 1 {name=MCAS l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -820 0 0 {name=l11 lab=VSS}
T {passes the input to MDIODET in
test mode, holds IBIAS near the
bias diode's level, so the 10 uA
keeps its ratio at 1.32 V} 960 -885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -1100 0 0 {name=MPTG l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -1100 0 0 {name=l12 lab=TEST}
T {parks the test legs off
in mission mode} 1290 -1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -1100 0 0 {name=MSWG l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -1100 0 0 {name=l13 lab=test_n}
T {scaled with MG} 1600 -1140 0 0 0.2 0.2 {}
C {lab_wire.sym} 1650 -1040 0 0 {name=l14 lab=gate_top}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -980 0 0 {name=MG l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -980 0 0 {name=l15 lab=test_gate}
C {lab_pin.sym} 1580 -980 0 1 {name=l16 lab=VDD}
T {5 uA into the gate stack} 1600 -1030 0 0 0.2 0.2 {}
C {lab_wire.sym} 1650 -900 0 0 {name=l17 lab=cascode_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -740 0 0 {name=MNSWG l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -740 0 0 {name=l18 lab=TEST}
C {lab_pin.sym} 1580 -740 0 1 {name=l19 lab=VSS}
T {opens the stack in
mission mode} 1370 -770 0 1 0.2 0.2 {}
C {lab_wire.sym} 1500 -690 0 0 {name=l20 lab=stack_top}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -640 0 0 {name=MNG1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -640 0 1 {name=l21 lab=VSS}
T {copies the Vgs of MCAS
at a like density} 1370 -650 0 1 0.2 0.2 {}
C {lab_wire.sym} 1500 -580 0 0 {name=l22 lab=stack_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -500 0 0 {name=MNG2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one unit of the bias NMOS
mirror at its density, so
IBIAS sits at that mirror's
diode voltage} 1420 -540 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -980 0 0 {name=MSTART l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 -980 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1880 -980 0 1 {name=l24 lab=VDD}
T {starts the stack at power-up
in test mode, because MG
carries no current until
MCAS conducts} 1930 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -740 0 0 {name=MNCO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 -740 0 0 {name=l25 lab=test_n}
T {holds MCAS off in
mission mode} 1900 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -1000 0 0 {name=MPT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives switch gates only} 2300 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -860 0 0 {name=MNT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives switch gates only} 2300 -880 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 -930 0 0 {name=l26 lab=TEST}
C {lab_pin.sym} 2320 -930 0 1 {name=l27 lab=test_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 -1100 0 0 {name=MSWP l=0.13u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2560 -1100 0 0 {name=l28 lab=test_n}
T {scaled with MPUSH} 2700 -1140 0 0 0.2 0.2 {}
C {lab_wire.sym} 2600 -1040 0 0 {name=l29 lab=push_top}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 -980 0 0 {name=MPUSH l=1u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2560 -980 0 0 {name=l30 lab=test_gate}
C {lab_pin.sym} 2680 -980 0 1 {name=l31 lab=VDD}
T {returns the 25 uA that
RSHIFT draws from VLEV, so
VLEV, and with it the VAGC
floor and clamp, stays
where it was} 2740 -1030 0 0 0.2 0.2 {}
C {lab_wire.sym} 2600 -920 0 0 {name=l32 lab=push_drain}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 -860 0 0 {name=MSWV l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2560 -860 0 0 {name=l33 lab=test_n}
C {lab_pin.sym} 2680 -860 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 2600 -800 0 1 {name=l35 lab=VLEV}
T {small switch between MPUSH
and VLEV, keeps the large
drain of MPUSH and its
supply ripple off VLEV in
mission mode} 2740 -890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3030 -1100 0 0 {name=MSWSK l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3010 -1100 0 0 {name=l36 lab=test_n}
T {scaled with MSK} 3150 -1140 0 0 0.2 0.2 {}
C {lab_wire.sym} 3050 -1040 0 0 {name=l37 lab=sink_top}
C {sg13g2_pr/sg13_lv_pmos.sym} 3030 -980 0 0 {name=MSK l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3010 -980 0 0 {name=l38 lab=test_gate}
C {lab_pin.sym} 3130 -980 0 1 {name=l39 lab=VDD}
T {10 uA into the sink diode} 3180 -1030 0 0 0.2 0.2 {}
C {lab_wire.sym} 3050 -600 0 0 {name=l40 lab=sink_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 3030 -60 0 0 {name=MNSD l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two 2u fingers,
a ninth of MNSK} 2970 -90 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3230 -60 0 0 {name=MNSO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3210 -60 0 0 {name=l41 lab=test_n}
T {holds the sink off
in mission mode} 3330 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3900 -580 0 1 {name=RSHIFT1 w=0.5u l=23.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {cut as the detector's threshold
resistor, two in parallel, so
the shift tracks the threshold} 3860 -720 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4060 -580 0 0 {name=RSHIFT2 w=0.5u l=23.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {matches RSHIFT1} 4080 -700 0 0 0.2 0.2 {}
C {lab_pin.sym} 3980 -670 0 1 {name=l42 lab=VLEV}
C {lab_wire.sym} 3900 -460 0 0 {name=l43 lab=shift_bottom}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 -400 0 0 {name=MSWR l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 -400 0 0 {name=l44 lab=TEST}
C {lab_pin.sym} 3980 -400 0 1 {name=l45 lab=VSS}
T {MSWS scaled to the 25 uA of
RSHIFT, so the two switch
drops cancel on the copy's
source} 4030 -440 0 0 0.2 0.2 {}
C {lab_wire.sym} 3900 -270 0 0 {name=l46 lab=shifted}
C {sg13g2_pr/sg13_lv_pmos.sym} 4280 -450 0 0 {name=MSWT l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4260 -450 0 0 {name=l47 lab=test_n}
C {lab_pin.sym} 4380 -450 0 1 {name=l48 lab=VDD}
T {connects the test copy
in test mode only} 4430 -440 0 0 0.2 0.2 {}
C {lab_wire.sym} 4300 -400 0 1 {name=l49 lab=copy_test_drain}
C {sg13g2_pr/sg13_lv_nmos.sym} 4280 -340 0 0 {name=MCOPYT l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4260 -340 0 0 {name=l50 lab=VAGC}
C {lab_pin.sym} 4380 -340 0 1 {name=l51 lab=VSS}
T {four 4u fingers of the shunt
FET. Its source sits where
TIA_OUT sits in the on half,
so it sees the shunt FET's
own Vgs and body bias at
the trip.} 4430 -390 0 0 0.2 0.2 {}
C {lab_wire.sym} 4380 -280 0 1 {name=l52 lab=copy_test_source}
C {sg13g2_pr/sg13_lv_nmos.sym} 4280 -220 0 0 {name=MSWS l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4260 -220 0 0 {name=l53 lab=TEST}
C {lab_pin.sym} 4380 -220 0 1 {name=l54 lab=VSS}
T {its drop at 20 uA, up to
20 mV at slow_cold, is
cancelled by MSWR at the
same current density} 3930 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4280 -110 0 0 {name=MNSK l=2u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
T {45 uA takes the 20 uA copy
current and draws 25 uA
through RSHIFT, which puts
shifted near 160 mV under
VLEV at typical} 4380 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4540 -220 0 0 {name=MNPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -220 0 0 {name=l55 lab=test_n}
T {grounds the test copy's
channel in mission mode, so
its gate loads VAGC to VSS
and couples nothing onto
VLEV} 4650 -268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4580 -1100 0 0 {name=MSWCT l=0.13u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4560 -1100 0 0 {name=l56 lab=test_n}
T {scaled with MCT} 4700 -1140 0 0 0.2 0.2 {}
C {lab_wire.sym} 4600 -1040 0 0 {name=l57 lab=copy_test_top}
C {sg13g2_pr/sg13_lv_pmos.sym} 4580 -980 0 0 {name=MCT l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4560 -980 0 0 {name=l58 lab=test_gate}
C {lab_pin.sym} 4680 -980 0 1 {name=l59 lab=VDD}
T {20 uA, the shunt FET's density
at the trip in the on half,
on a quarter of its width} 4480 -1060 0 1 0.2 0.2 {}
C {lab_wire.sym} 4600 -920 0 0 {name=l60 lab=copy_test_out}
C {sg13g2_pr/sg13_lv_pmos.sym} 4580 -860 0 0 {name=MSWCD l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4560 -860 0 0 {name=l61 lab=test_n}
C {lab_pin.sym} 4680 -860 0 1 {name=l62 lab=VDD}
T {keeps the large drain of MCT
off the mission copy} 4480 -900 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4880 -1100 0 0 {name=MSWCM l=0.13u w=2.4u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4860 -1100 0 0 {name=l63 lab=TEST}
T {width scaled with current to
copy the diode switch drop} 5000 -1150 0 0 0.2 0.2 {}
C {lab_wire.sym} 4900 -1040 0 0 {name=l64 lab=copy_mission_top}
C {sg13g2_pr/sg13_lv_pmos.sym} 4880 -980 0 0 {name=MCM l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4860 -980 0 0 {name=l65 lab=bias_gate}
C {lab_pin.sym} 4980 -980 0 1 {name=l66 lab=VDD}
T {6 uA sets about 100 mV
on the copy} 5030 -1010 0 0 0.2 0.2 {}
C {lab_wire.sym} 5000 -920 0 0 {name=l67 lab=copy}
C {sg13g2_pr/rppd.sym} 4900 -770 0 1 {name=RFS1 w=3u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {three in series
give 8 x Rfs} 4930 -790 0 0 0.2 0.2 {}
C {lab_wire.sym} 4900 -720 0 1 {name=l68 lab=copy_rfs1}
C {sg13g2_pr/rppd.sym} 4900 -660 0 1 {name=RFS2 w=3u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {three in series
give 8 x Rfs} 4930 -680 0 0 0.2 0.2 {}
C {lab_wire.sym} 4900 -610 0 1 {name=l69 lab=copy_rfs2}
C {sg13g2_pr/rppd.sym} 4900 -550 0 1 {name=RFS3 w=3u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {three in series
give 8 x Rfs} 4930 -570 0 0 0.2 0.2 {}
C {lab_wire.sym} 4900 -500 0 1 {name=l70 lab=copy_drain}
C {sg13g2_pr/sg13_lv_nmos.sym} 4880 -420 0 0 {name=MCOPY l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4860 -420 0 0 {name=l71 lab=VAGC}
C {lab_pin.sym} 4980 -420 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 4900 -370 0 1 {name=l73 lab=VLEV}
T {two 4u fingers of the shunt
FET, an eighth of it} 4840 -470 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5250 -60 0 0 {name=CCOPY model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {150 fF damps latch kickback} 5340 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5480 -1100 0 0 {name=MSWRM l=0.13u w=2.4u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5460 -1100 0 0 {name=l74 lab=TEST}
T {matches MSWCM} 5600 -1150 0 0 0.2 0.2 {}
C {lab_wire.sym} 5500 -1040 0 0 {name=l75 lab=reference_mission_top}
C {sg13g2_pr/sg13_lv_pmos.sym} 5480 -980 0 0 {name=MRM l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5460 -980 0 0 {name=l76 lab=bias_gate}
C {lab_pin.sym} 5580 -980 0 1 {name=l77 lab=VDD}
T {matches MCM} 5630 -1010 0 0 0.2 0.2 {}
C {lab_wire.sym} 5500 -850 0 0 {name=l78 lab=tap}
C {sg13g2_pr/rppd.sym} 5500 -700 0 0 {name=RMISSION w=1u l=64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5500 -640 0 1 {name=l79 lab=VLEV}
T {length sets the mission trip,
125 uA DC at typical} 5560 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5880 -1100 0 0 {name=MSWRT l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5860 -1100 0 0 {name=l80 lab=test_n}
T {fifth of a switch finger} 6000 -1150 0 0 0.2 0.2 {}
C {lab_wire.sym} 5900 -1040 0 0 {name=l81 lab=reference_test_top}
C {sg13g2_pr/sg13_lv_pmos.sym} 5880 -980 0 0 {name=MRT l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5860 -980 0 0 {name=l82 lab=test_gate}
C {lab_pin.sym} 5980 -980 0 1 {name=l83 lab=VDD}
T {fifth of a finger,
about 0.5 uA} 6030 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5900 -820 0 0 {name=RTEST w=0.5u l=64u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {sets the test copy's drain
near the shunt FET's} 6020 -880 0 0 0.2 0.2 {}
C {lab_wire.sym} 6100 -900 0 0 {name=l84 lab=reference}
C {sg13g2_pr/cap_cmim.sym} 6700 -760 0 0 {name=CREF model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 6700 -710 0 1 {name=l85 lab=VSS}
T {matches CCOPY} 6720 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6580 -980 0 0 {name=MRST3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6560 -980 0 0 {name=l86 lab=TCLK}
T {precharge needs only
a small device} 6620 -940 0 0 0.2 0.2 {}
C {lab_wire.sym} 6800 -890 0 0 {name=l87 lab=drain_reference}
C {sg13g2_pr/sg13_lv_pmos.sym} 6780 -1100 0 0 {name=MRST1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6760 -1100 0 0 {name=l88 lab=TCLK}
T {precharge needs only
a small device} 6830 -1185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7020 -1100 0 1 {name=MPR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum length for
fast regeneration} 7080 -1185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7020 -960 0 1 {name=MNR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6920 -960 0 0 {name=l89 lab=VSS}
T {minimum length for
fast regeneration} 7075 -945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6980 -820 0 0 {name=MINR l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7080 -820 0 1 {name=l90 lab=VSS}
T {area for low offset} 6940 -870 0 1 0.2 0.2 {}
C {lab_wire.sym} 7100 -740 0 0 {name=l91 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 7380 -1100 0 0 {name=MPC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPR} 7210 -1185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7380 -960 0 0 {name=MNC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7480 -960 0 1 {name=l92 lab=VSS}
T {matches MNR} 7200 -945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7420 -820 0 1 {name=MINC l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7320 -820 0 0 {name=l93 lab=VSS}
T {matches MINR} 7460 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7180 -680 0 0 {name=MTAIL l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7160 -680 0 0 {name=l94 lab=TCLK}
C {lab_pin.sym} 7200 -630 0 1 {name=l95 lab=VSS}
T {decides well inside 5 ns} 7280 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7580 -1100 0 0 {name=MRST2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7560 -1100 0 0 {name=l96 lab=TCLK}
T {precharge needs only
a small device} 7680 -1185 0 0 0.2 0.2 {}
C {lab_wire.sym} 7800 -1030 0 0 {name=l97 lab=shallow_n}
C {lab_wire.sym} 7500 -1000 0 0 {name=l98 lab=deep_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 7780 -920 0 0 {name=MRST4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7760 -920 0 0 {name=l99 lab=TCLK}
C {lab_pin.sym} 7800 -970 0 1 {name=l100 lab=VDD}
T {precharge needs only
a small device} 7740 -965 0 1 0.2 0.2 {}
C {lab_wire.sym} 7600 -890 0 0 {name=l101 lab=drain_copy}
C {sg13g2_pr/sg13_lv_pmos.sym} 8080 -1100 0 0 {name=MPSI l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPDI} 8180 -1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8080 -960 0 0 {name=MNSI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8100 -910 0 1 {name=l102 lab=VSS}
T {matches MNDI} 8180 -985 0 0 0.2 0.2 {}
C {lab_wire.sym} 8280 -960 0 1 {name=l103 lab=shallow}
C {sg13g2_pr/sg13_lv_pmos.sym} 8080 -760 0 0 {name=MPDI l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8100 -810 0 1 {name=l104 lab=VDD}
T {weak pull-up ignores the
common-mode dip} 8200 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8080 -620 0 0 {name=MNDI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong pull-down keeps
the threshold low} 8180 -650 0 0 0.2 0.2 {}
C {lab_wire.sym} 8300 -700 0 0 {name=l105 lab=deep}
C {sg13g2_pr/sg13_lv_nmos.sym} 8480 -900 0 0 {name=MRESET l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8500 -850 0 1 {name=l106 lab=VSS}
T {overpowers the keeper} 8520 -830 0 0 0.2 0.2 {}
C {lab_wire.sym} 8600 -1010 0 0 {name=l107 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 8720 -1100 0 1 {name=MPKQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak so the set
devices win} 8630 -1185 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8720 -960 0 1 {name=MNKQ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8700 -910 0 0 {name=l108 lab=VSS}
T {weak so the set
devices win} 8630 -995 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9080 -1100 0 0 {name=MPKQB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak so the set
devices win} 9170 -1185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9080 -960 0 0 {name=MNKQB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9100 -910 0 1 {name=l109 lab=VSS}
T {weak so the set
devices win} 9170 -985 0 0 0.2 0.2 {}
C {lab_wire.sym} 9200 -1030 0 0 {name=l110 lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} 9280 -700 0 0 {name=MSET l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {overpowers the keeper} 9370 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9580 -970 0 0 {name=MPO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the output wire} 9630 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9580 -830 0 0 {name=MNO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the output wire} 9680 -840 0 0 0.2 0.2 {}
