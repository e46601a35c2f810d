v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias from IREF} 40 -760 0 0 0.5 0.5 {}
T {reference and bleed} 40 -640 0 0 0.35 0.35 {}
T {level and tail copies} 960 -640 0 0 0.35 0.35 {}
T {cascode bias} 2480 -640 0 0 0.35 0.35 {}
T {block currents} 3280 -640 0 0 0.35 0.35 {}
T {decoupling and route loads} 4280 -640 0 0 0.35 0.35 {}
N 40 -520 640 -520 {lab=VDD}
N 640 -520 1040 -520 {lab=VDD}
N 1040 -520 1760 -520 {lab=VDD}
N 1760 -520 2560 -520 {lab=VDD}
N 2560 -520 2960 -520 {lab=VDD}
N 2960 -520 3300 -520 {lab=VDD}
N 3300 -520 4360 -520 {lab=VDD}
N 4360 -520 4840 -520 {lab=VDD}
N 40 260 300 260 {lab=VSS}
N 300 260 640 260 {lab=VSS}
N 640 260 1040 260 {lab=VSS}
N 1040 260 1760 260 {lab=VSS}
N 1760 260 2560 260 {lab=VSS}
N 2560 260 2960 260 {lab=VSS}
N 2960 260 3380 260 {lab=VSS}
N 3380 260 3680 260 {lab=VSS}
N 3680 260 3980 260 {lab=VSS}
N 3980 260 4360 260 {lab=VSS}
N 4360 260 4520 260 {lab=VSS}
N 4520 260 4680 260 {lab=VSS}
N 4680 260 4820 260 {lab=VSS}
N 4820 260 5000 260 {lab=VSS}
N 240 210 580 210 {lab=IREF}
N 580 210 2500 210 {lab=IREF}
N 2500 210 3320 210 {lab=IREF}
N 3320 210 3620 210 {lab=IREF}
N 3620 210 3920 210 {lab=IREF}
N 40 40 300 40 {lab=IREF}
N 300 40 300 80 {lab=IREF}
N 300 80 300 110 {lab=IREF}
N 260 140 240 140 {lab=IREF}
N 240 140 240 80 {lab=IREF}
N 240 80 300 80 {lab=IREF}
N 240 140 240 210 {lab=IREF}
N 300 140 300 170 {lab=VSS}
N 300 170 300 260 {lab=VSS}
N 600 140 580 140 {lab=IREF}
N 580 140 580 210 {lab=IREF}
N 640 140 640 170 {lab=VSS}
N 640 170 640 260 {lab=VSS}
N 640 110 640 -100 {lab=VBP}
N 640 -100 640 -180 {lab=VBP}
N 640 -180 640 -240 {lab=VBP}
N 640 -240 640 -270 {lab=VBP}
N 600 -300 580 -300 {lab=VBP}
N 580 -300 580 -240 {lab=VBP}
N 580 -240 640 -240 {lab=VBP}
N 640 -300 720 -300 {lab=VDD}
N 640 -520 640 -450 {lab=VDD}
N 640 -390 640 -360 {lab=SPB}
N 640 -360 640 -330 {lab=SPB}
N 640 -100 760 -100 {lab=VBP}
N 640 -180 980 -180 {lab=VBP}
N 980 -180 1700 -180 {lab=VBP}
N 1040 -520 1040 -450 {lab=VDD}
N 1040 -390 1040 -360 {lab=SPL}
N 1040 -360 1040 -330 {lab=SPL}
N 1000 -300 980 -300 {lab=VBP}
N 980 -300 980 -180 {lab=VBP}
N 1040 -300 1120 -300 {lab=VDD}
N 1040 -270 1040 -60 {lab=VLEV}
N 1040 -60 1040 80 {lab=VLEV}
N 1040 80 1040 110 {lab=VLEV}
N 1000 140 980 140 {lab=VLEV}
N 980 140 980 80 {lab=VLEV}
N 980 80 1040 80 {lab=VLEV}
N 1040 140 1040 170 {lab=VSS}
N 1040 170 1040 260 {lab=VSS}
N 1040 -60 1160 -60 {lab=VLEV}
N 1760 -520 1760 -450 {lab=VDD}
N 1760 -390 1760 -360 {lab=SPT}
N 1760 -360 1760 -330 {lab=SPT}
N 1720 -300 1700 -300 {lab=VBP}
N 1700 -300 1700 -180 {lab=VBP}
N 1760 -300 1840 -300 {lab=VDD}
N 1760 -270 1760 -60 {lab=VBT}
N 1760 -60 1760 80 {lab=VBT}
N 1760 80 1760 110 {lab=VBT}
N 1720 140 1700 140 {lab=VBT}
N 1700 140 1700 80 {lab=VBT}
N 1700 80 1760 80 {lab=VBT}
N 1760 140 1760 170 {lab=VSS}
N 1760 170 1760 260 {lab=VSS}
N 1760 -60 1880 -60 {lab=VBT}
N 2520 140 2500 140 {lab=IREF}
N 2500 140 2500 210 {lab=IREF}
N 2560 140 2560 170 {lab=VSS}
N 2560 170 2560 260 {lab=VSS}
N 2560 110 2560 -100 {lab=VBS}
N 2560 -100 2560 -180 {lab=VBS}
N 2560 -180 2560 -240 {lab=VBS}
N 2560 -240 2560 -270 {lab=VBS}
N 2560 -520 2560 -330 {lab=VDD}
N 2560 -300 2560 -330 {lab=VDD}
N 2520 -300 2500 -300 {lab=VBS}
N 2500 -300 2500 -240 {lab=VBS}
N 2500 -240 2560 -240 {lab=VBS}
N 2560 -180 2900 -180 {lab=VBS}
N 2960 -520 2960 -330 {lab=VDD}
N 2960 -300 2960 -330 {lab=VDD}
N 2920 -300 2900 -300 {lab=VBS}
N 2900 -300 2900 -180 {lab=VBS}
N 2960 -270 2960 -120 {lab=VCAS}
N 2960 -120 2960 -40 {lab=VCAS}
N 2960 -40 2960 -10 {lab=VCAS}
N 2920 20 2900 20 {lab=VCAS}
N 2900 20 2900 -40 {lab=VCAS}
N 2900 -40 2960 -40 {lab=VCAS}
N 2900 20 2900 140 {lab=VCAS}
N 2900 140 2920 140 {lab=VCAS}
N 2960 20 3040 20 {lab=VSS}
N 2960 50 2960 80 {lab=SC}
N 2960 80 2960 110 {lab=SC}
N 2960 140 2960 170 {lab=VSS}
N 2960 170 2960 260 {lab=VSS}
N 2960 -120 3080 -120 {lab=VCAS}
N 3340 140 3320 140 {lab=IREF}
N 3320 140 3320 210 {lab=IREF}
N 3380 140 3380 170 {lab=VSS}
N 3380 170 3380 260 {lab=VSS}
N 3380 110 3380 80 {lab=NH}
N 3380 80 3380 50 {lab=NH}
N 3340 20 3300 20 {lab=VDD}
N 3300 20 3300 -520 {lab=VDD}
N 3380 20 3460 20 {lab=VSS}
N 3380 -10 3380 -60 {lab=IBH}
N 3380 -60 3460 -60 {lab=IBH}
N 3640 140 3620 140 {lab=IREF}
N 3620 140 3620 210 {lab=IREF}
N 3680 140 3680 170 {lab=VSS}
N 3680 170 3680 260 {lab=VSS}
N 3680 110 3680 -60 {lab=IBC}
N 3680 -60 3760 -60 {lab=IBC}
N 3940 140 3920 140 {lab=IREF}
N 3920 140 3920 210 {lab=IREF}
N 3980 140 3980 170 {lab=VSS}
N 3980 170 3980 260 {lab=VSS}
N 3980 110 3980 -60 {lab=IBD}
N 3980 -60 4060 -60 {lab=IBD}
N 4360 -520 4360 -460 {lab=VDD}
N 4840 -520 4840 -460 {lab=VDD}
N 4360 130 4360 260 {lab=VSS}
N 4520 130 4520 260 {lab=VSS}
N 4680 130 4680 260 {lab=VSS}
N 4820 130 4820 260 {lab=VSS}
N 5000 130 5000 260 {lab=VSS}
C {ipin.sym} 40 40 0 0 {name=p1 lab=IREF}
C {opin.sym} 760 -100 0 0 {name=p2 lab=VBP}
C {opin.sym} 3080 -120 0 0 {name=p3 lab=VCAS}
C {opin.sym} 1880 -60 0 0 {name=p4 lab=VBT}
C {opin.sym} 1160 -60 0 0 {name=p5 lab=VLEV}
C {opin.sym} 3460 -60 0 0 {name=p6 lab=IBH}
C {opin.sym} 3760 -60 0 0 {name=p7 lab=IBC}
C {opin.sym} 4060 -60 0 0 {name=p8 lab=IBD}
C {iopin.sym} 40 -520 0 1 {name=p9 lab=VDD}
C {iopin.sym} 40 260 0 1 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 140 0 0 {name=MN0 l=2u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {50 uA diode,
ten 5 uA units} 390 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 140 0 0 {name=MNP l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {40 uA for the
bleed diode} 730 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -300 0 0 {name=MPB l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -300 0 1 {name=l1 lab=VDD}
T {bleed diode at 20 uA/um,
TIA sources are 48x} 560 -345 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 -420 0 1 {name=RPB w=1u l=10.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 640 -360 0 0 {name=l2 lab=SPB}
T {48x the TIA source resistor,
so the ratio holds} 700 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 -420 0 0 {name=RPL w=1u l=13.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1040 -360 0 0 {name=l3 lab=SPL}
T {3.6 kOhm matches the
diode degeneration} 1180 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -300 0 0 {name=MPL l=0.2u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -300 0 1 {name=l4 lab=VDD}
T {32 uA into the level copy} 1180 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 140 0 0 {name=MLV l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input-device copy gives
the TIA output level} 1130 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1760 -420 0 0 {name=RPT w=1u l=13.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1760 -360 0 0 {name=l5 lab=SPT}
T {3.6 kOhm matches the
diode degeneration} 1900 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -300 0 0 {name=MPT l=0.2u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -300 0 1 {name=l6 lab=VDD}
T {32 uA into the tail diode} 1900 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 140 0 0 {name=MTD l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {postamp tail diode,
1/40 of each tail} 1850 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 140 0 0 {name=MNS l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {25 uA for the
stack source diode} 2650 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 -300 0 0 {name=MPS l=0.5u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak-inversion diode, so
MPC keeps 0.1 V of Vdsat} 2650 -330 0 0 0.2 0.2 {}
C {lab_wire.sym} 2560 -100 0 0 {name=l7 lab=VBS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 -300 0 0 {name=MPC l=0.5u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {25 uA into the cascode
stack, VCAS up to VDD - 0.1 V} 3050 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 20 0 0 {name=MCD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3040 20 0 1 {name=l8 lab=VSS}
T {cascode copy near the
TIA current density} 3100 -10 0 0 0.2 0.2 {}
C {lab_wire.sym} 2960 80 0 0 {name=l9 lab=SC}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 140 0 0 {name=MCB l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {triode copy holds the input
device drain at Vdsat plus
margin over process and
temperature} 3050 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 140 0 0 {name=MNH l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 uA for the detector} 3470 110 0 0 0.2 0.2 {}
C {lab_wire.sym} 3380 80 0 0 {name=l10 lab=NH}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 20 0 0 {name=MKH l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3460 20 0 1 {name=l11 lab=VSS}
T {thick-oxide cascode,
IBH sits near VDDH - 0.9 V} 3480 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3660 140 0 0 {name=MNC l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 uA for the comparator} 3770 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 140 0 0 {name=MND l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 uA for the test DAC} 4070 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4360 -430 2 0 {name=CB1 model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
C {lab_pin.sym} 4360 -400 0 1 {name=l12 lab=VBP}
T {3 pF ties VBP to VDD,
so the bleed current
ignores ripple} 4380 -385 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4840 -430 2 0 {name=CB3 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 4840 -400 0 1 {name=l13 lab=VBS}
T {0.5 pF ties VBS to VDD,
so the stack current
ignores ripple} 4860 -385 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4360 100 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4360 70 0 0 {name=l14 lab=VBP}
T {bleed gate route} 4370 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4520 100 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4520 70 0 0 {name=l15 lab=VCAS}
T {cascode gate route} 4530 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4680 100 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4680 70 0 0 {name=l16 lab=VBT}
T {tail gate route} 4690 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4820 100 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4820 70 0 0 {name=l17 lab=VLEV}
T {level route} 4830 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5000 100 0 1 {name=CB2 model=cap_cmim w=31.5u l=31.5u m=1 spiceprefix=X}
C {lab_pin.sym} 5000 70 0 1 {name=l18 lab=VCAS}
T {1.5 pF keeps VDD ripple
off the cascode gates} 5010 140 0 0 0.2 0.2 {}
