v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test current DAC} 0 -120 0 0 0.5 0.5 {}
C {opin.sym} -300 0 0 0 {name=p1 lab=IN}
C {ipin.sym} -300 40 0 0 {name=p2 lab=B0}
C {ipin.sym} -300 80 0 0 {name=p3 lab=B1}
C {ipin.sym} -300 120 0 0 {name=p4 lab=B2}
C {ipin.sym} -300 160 0 0 {name=p5 lab=EN}
C {ipin.sym} -300 200 0 0 {name=p6 lab=IBIAS}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 280 0 0 {name=p8 lab=VSS}
T {Bias} -300 340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MREF l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=lMREFD lab=pbias}
C {lab_pin.sym} -20 400 0 1 {name=lMREFG lab=pbias}
C {lab_pin.sym} 20 370 0 0 {name=lMREFS lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=lMREFB lab=VDD}
T {one unit finger, so the mirror is exactly 1:10} 140 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MEN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=lMEND lab=pbias}
C {lab_pin.sym} 680 400 0 1 {name=lMENG lab=EN}
C {lab_pin.sym} 720 430 0 0 {name=lMENS lab=IBIAS}
C {lab_pin.sym} 720 400 0 0 {name=lMENB lab=VSS}
T {breaks the 10 uA path when EN is low, 2 um keeps its
drop small} 840 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 430 0 0 {name=lMOFFD lab=pbias}
C {lab_pin.sym} 1380 400 0 1 {name=lMOFFG lab=EN}
C {lab_pin.sym} 1420 370 0 0 {name=lMOFFS lab=VDD}
C {lab_pin.sym} 1420 400 0 0 {name=lMOFFB lab=VDD}
T {parks pbias at VDD so every unit is off, small as it
only holds a gate} 1540 380 0 0 0.25 0.25 {}
T {Bit 0} -300 560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 620 0 0 {name=MU0 l=2u w=80u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 0 {name=lMU0D lab=tail0}
C {lab_pin.sym} -20 620 0 1 {name=lMU0G lab=pbias}
C {lab_pin.sym} 20 590 0 0 {name=lMU0S lab=VDD}
C {lab_pin.sym} 20 620 0 0 {name=lMU0B lab=VDD}
T {one unit of ten 8 um fingers, long L for matching
and output resistance} 140 600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 620 0 0 {name=MI0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 650 0 0 {name=lMI0D lab=IN}
C {lab_pin.sym} 680 620 0 1 {name=lMI0G lab=gate_in0}
C {lab_pin.sym} 720 590 0 0 {name=lMI0S lab=tail0}
C {lab_pin.sym} 720 620 0 0 {name=lMI0B lab=VDD}
T {steers to IN, 4 um per unit at minimum L, even
fingers share the drain to keep IN light} 840 600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 620 0 0 {name=MD0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 650 0 0 {name=lMD0D lab=VSS}
C {lab_pin.sym} 1380 620 0 1 {name=lMD0G lab=gate_dump0}
C {lab_pin.sym} 1420 590 0 0 {name=lMD0S lab=tail0}
C {lab_pin.sym} 1420 620 0 0 {name=lMD0B lab=VDD}
T {Same size as MI0. Steering the current instead of
switching the gate keeps MU0 saturated, so pbias
stays quiet.} 1540 600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MNB0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=lMNB0D lab=gate_in0}
C {lab_pin.sym} -20 840 0 1 {name=lMNB0G lab=B0}
C {lab_pin.sym} 20 870 0 0 {name=lMNB0S lab=stack0}
C {lab_pin.sym} 20 840 0 0 {name=lMNB0B lab=VSS}
T {NAND pull-down, 4x the pull-up so the IN switch
turns on early} 140 820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 840 0 0 {name=MNE0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 810 0 0 {name=lMNE0D lab=stack0}
C {lab_pin.sym} 680 840 0 1 {name=lMNE0G lab=EN}
C {lab_pin.sym} 720 870 0 0 {name=lMNE0S lab=VSS}
C {lab_pin.sym} 720 840 0 0 {name=lMNE0B lab=VSS}
T {NAND pull-down, same width as MNB0 in the stack} 840 820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 840 0 0 {name=MPB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=lMPB0D lab=gate_in0}
C {lab_pin.sym} 1380 840 0 1 {name=lMPB0G lab=B0}
C {lab_pin.sym} 1420 810 0 0 {name=lMPB0S lab=VDD}
C {lab_pin.sym} 1420 840 0 0 {name=lMPB0B lab=VDD}
T {NAND pull-up, weak so the IN switch turns off late} 1540 820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1060 0 0 {name=MPE0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=lMPE0D lab=gate_in0}
C {lab_pin.sym} -20 1060 0 1 {name=lMPE0G lab=EN}
C {lab_pin.sym} 20 1030 0 0 {name=lMPE0S lab=VDD}
C {lab_pin.sym} 20 1060 0 0 {name=lMPE0B lab=VDD}
T {NAND pull-up, same as MPB0} 140 1040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1060 0 0 {name=MNI0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1030 0 0 {name=lMNI0D lab=gate_dump0}
C {lab_pin.sym} 680 1060 0 1 {name=lMNI0G lab=gate_in0}
C {lab_pin.sym} 720 1090 0 0 {name=lMNI0S lab=VSS}
C {lab_pin.sym} 720 1060 0 0 {name=lMNI0B lab=VSS}
T {inverter pull-down, strong so the dump turns on
early} 840 1040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1060 0 0 {name=MPI0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1090 0 0 {name=lMPI0D lab=gate_dump0}
C {lab_pin.sym} 1380 1060 0 1 {name=lMPI0G lab=gate_in0}
C {lab_pin.sym} 1420 1030 0 0 {name=lMPI0S lab=VDD}
C {lab_pin.sym} 1420 1060 0 0 {name=lMPI0B lab=VDD}
T {inverter pull-up, weak so the dump turns off after
the IN switch is on} 1540 1040 0 0 0.25 0.25 {}
T {Bit 1} -300 1220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MU1 l=2u w=160u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 0 {name=lMU1D lab=tail1}
C {lab_pin.sym} -20 1280 0 1 {name=lMU1G lab=pbias}
C {lab_pin.sym} 20 1250 0 0 {name=lMU1S lab=VDD}
C {lab_pin.sym} 20 1280 0 0 {name=lMU1B lab=VDD}
T {two units of ten 8 um fingers, long L for matching
and output resistance} 140 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1280 0 0 {name=MI1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1310 0 0 {name=lMI1D lab=IN}
C {lab_pin.sym} 680 1280 0 1 {name=lMI1G lab=gate_in1}
C {lab_pin.sym} 720 1250 0 0 {name=lMI1S lab=tail1}
C {lab_pin.sym} 720 1280 0 0 {name=lMI1B lab=VDD}
T {steers to IN, 4 um per unit at minimum L, even
fingers share the drain to keep IN light} 840 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1280 0 0 {name=MD1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1310 0 0 {name=lMD1D lab=VSS}
C {lab_pin.sym} 1380 1280 0 1 {name=lMD1G lab=gate_dump1}
C {lab_pin.sym} 1420 1250 0 0 {name=lMD1S lab=tail1}
C {lab_pin.sym} 1420 1280 0 0 {name=lMD1B lab=VDD}
T {same size as MI1 so tail1 barely moves} 1540 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MNB1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=lMNB1D lab=gate_in1}
C {lab_pin.sym} -20 1500 0 1 {name=lMNB1G lab=B1}
C {lab_pin.sym} 20 1530 0 0 {name=lMNB1S lab=stack1}
C {lab_pin.sym} 20 1500 0 0 {name=lMNB1B lab=VSS}
T {NAND pull-down, 4x the pull-up so the IN switch
turns on early, x2 for the larger switch} 140 1480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1500 0 0 {name=MNE1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1470 0 0 {name=lMNE1D lab=stack1}
C {lab_pin.sym} 680 1500 0 1 {name=lMNE1G lab=EN}
C {lab_pin.sym} 720 1530 0 0 {name=lMNE1S lab=VSS}
C {lab_pin.sym} 720 1500 0 0 {name=lMNE1B lab=VSS}
T {NAND pull-down, same width as MNB1 in the stack, x2
for the larger switch} 840 1480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1500 0 0 {name=MPB1 l=0.13u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1530 0 0 {name=lMPB1D lab=gate_in1}
C {lab_pin.sym} 1380 1500 0 1 {name=lMPB1G lab=B1}
C {lab_pin.sym} 1420 1470 0 0 {name=lMPB1S lab=VDD}
C {lab_pin.sym} 1420 1500 0 0 {name=lMPB1B lab=VDD}
T {NAND pull-up, weak so the IN switch turns off late,
x2 for the larger switch} 1540 1480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1720 0 0 {name=MPE1 l=0.13u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1750 0 0 {name=lMPE1D lab=gate_in1}
C {lab_pin.sym} -20 1720 0 1 {name=lMPE1G lab=EN}
C {lab_pin.sym} 20 1690 0 0 {name=lMPE1S lab=VDD}
C {lab_pin.sym} 20 1720 0 0 {name=lMPE1B lab=VDD}
T {NAND pull-up, same as MPB1, x2 for the larger switch} 140 1700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1720 0 0 {name=MNI1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1690 0 0 {name=lMNI1D lab=gate_dump1}
C {lab_pin.sym} 680 1720 0 1 {name=lMNI1G lab=gate_in1}
C {lab_pin.sym} 720 1750 0 0 {name=lMNI1S lab=VSS}
C {lab_pin.sym} 720 1720 0 0 {name=lMNI1B lab=VSS}
T {inverter pull-down, strong so the dump turns on
early, x2 for the larger switch} 840 1700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1720 0 0 {name=MPI1 l=0.13u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1750 0 0 {name=lMPI1D lab=gate_dump1}
C {lab_pin.sym} 1380 1720 0 1 {name=lMPI1G lab=gate_in1}
C {lab_pin.sym} 1420 1690 0 0 {name=lMPI1S lab=VDD}
C {lab_pin.sym} 1420 1720 0 0 {name=lMPI1B lab=VDD}
T {inverter pull-up, weak so the dump turns off after
the IN switch is on, x2 for the larger switch} 1540 1700 0 0 0.25 0.25 {}
T {Bit 2} -300 1880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1940 0 0 {name=MU2 l=2u w=320u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=lMU2D lab=tail2}
C {lab_pin.sym} -20 1940 0 1 {name=lMU2G lab=pbias}
C {lab_pin.sym} 20 1910 0 0 {name=lMU2S lab=VDD}
C {lab_pin.sym} 20 1940 0 0 {name=lMU2B lab=VDD}
T {four units of ten 8 um fingers, long L for matching
and output resistance} 140 1920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1940 0 0 {name=MI2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1970 0 0 {name=lMI2D lab=IN}
C {lab_pin.sym} 680 1940 0 1 {name=lMI2G lab=gate_in2}
C {lab_pin.sym} 720 1910 0 0 {name=lMI2S lab=tail2}
C {lab_pin.sym} 720 1940 0 0 {name=lMI2B lab=VDD}
T {steers to IN, 4 um per unit at minimum L, even
fingers share the drain to keep IN light} 840 1920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1940 0 0 {name=MD2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1970 0 0 {name=lMD2D lab=VSS}
C {lab_pin.sym} 1380 1940 0 1 {name=lMD2G lab=gate_dump2}
C {lab_pin.sym} 1420 1910 0 0 {name=lMD2S lab=tail2}
C {lab_pin.sym} 1420 1940 0 0 {name=lMD2B lab=VDD}
T {same size as MI2 so tail2 barely moves} 1540 1920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=MNB2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=lMNB2D lab=gate_in2}
C {lab_pin.sym} -20 2160 0 1 {name=lMNB2G lab=B2}
C {lab_pin.sym} 20 2190 0 0 {name=lMNB2S lab=stack2}
C {lab_pin.sym} 20 2160 0 0 {name=lMNB2B lab=VSS}
T {NAND pull-down, 4x the pull-up so the IN switch
turns on early, x4 for the larger switch} 140 2140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2160 0 0 {name=MNE2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2130 0 0 {name=lMNE2D lab=stack2}
C {lab_pin.sym} 680 2160 0 1 {name=lMNE2G lab=EN}
C {lab_pin.sym} 720 2190 0 0 {name=lMNE2S lab=VSS}
C {lab_pin.sym} 720 2160 0 0 {name=lMNE2B lab=VSS}
T {NAND pull-down, same width as MNB2 in the stack, x4
for the larger switch} 840 2140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2160 0 0 {name=MPB2 l=0.13u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2190 0 0 {name=lMPB2D lab=gate_in2}
C {lab_pin.sym} 1380 2160 0 1 {name=lMPB2G lab=B2}
C {lab_pin.sym} 1420 2130 0 0 {name=lMPB2S lab=VDD}
C {lab_pin.sym} 1420 2160 0 0 {name=lMPB2B lab=VDD}
T {NAND pull-up, weak so the IN switch turns off late,
x4 for the larger switch} 1540 2140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2380 0 0 {name=MPE2 l=0.13u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2410 0 0 {name=lMPE2D lab=gate_in2}
C {lab_pin.sym} -20 2380 0 1 {name=lMPE2G lab=EN}
C {lab_pin.sym} 20 2350 0 0 {name=lMPE2S lab=VDD}
C {lab_pin.sym} 20 2380 0 0 {name=lMPE2B lab=VDD}
T {NAND pull-up, same as MPB2, x4 for the larger switch} 140 2360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2380 0 0 {name=MNI2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2350 0 0 {name=lMNI2D lab=gate_dump2}
C {lab_pin.sym} 680 2380 0 1 {name=lMNI2G lab=gate_in2}
C {lab_pin.sym} 720 2410 0 0 {name=lMNI2S lab=VSS}
C {lab_pin.sym} 720 2380 0 0 {name=lMNI2B lab=VSS}
T {inverter pull-down, strong so the dump turns on
early, x4 for the larger switch} 840 2360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2380 0 0 {name=MPI2 l=0.13u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2410 0 0 {name=lMPI2D lab=gate_dump2}
C {lab_pin.sym} 1380 2380 0 1 {name=lMPI2G lab=gate_in2}
C {lab_pin.sym} 1420 2350 0 0 {name=lMPI2S lab=VDD}
C {lab_pin.sym} 1420 2380 0 0 {name=lMPI2B lab=VDD}
T {inverter pull-up, weak so the dump turns off after
the IN switch is on, x4 for the larger switch} 1540 2360 0 0 0.25 0.25 {}
T {Wire loads} -300 2540 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 2600 0 0 {name=CPB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 2570 0 0 {name=lCPBa lab=pbias}
C {lab_pin.sym} 0 2630 0 0 {name=lCPBb lab=VSS}
T {estimate, pbias runs the length of the unit array} 140 2580 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 700 2600 0 0 {name=CIN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 700 2570 0 0 {name=lCINa lab=IN}
C {lab_pin.sym} 700 2630 0 0 {name=lCINb lab=VSS}
T {estimate, IN wire past the three switches} 840 2580 0 0 0.25 0.25 {}
