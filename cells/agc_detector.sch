v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {AGC detector, integrator, floor and clamp} 0 -1120 0 0 0.5 0.5 {}
T {filters} 0 -1000 0 0 0.35 0.35 {}
T {threshold} 1100 -1000 0 0 0.35 0.35 {}
T {OTA} 2420 -1000 0 0 0.35 0.35 {}
T {integrator} 3200 -1000 0 0 0.35 0.35 {}
T {floor} 3700 -1000 0 0 0.35 0.35 {}
T {clamp} 5800 -1000 0 0 0.35 0.35 {}
N 0 -900 3800 -900 {lab=VDD}
N 0 -820 2660 -820 {lab=VDDH}
N 2660 -820 2940 -820 {lab=VDDH}
N 2940 -820 4180 -820 {lab=VDDH}
N 4180 -820 4600 -820 {lab=VDDH}
N 4600 -820 5560 -820 {lab=VDDH}
N 5560 -820 5900 -820 {lab=VDDH}
N 0 200 260 200 {lab=VSS}
N 260 200 460 200 {lab=VSS}
N 460 200 700 200 {lab=VSS}
N 700 200 840 200 {lab=VSS}
N 840 200 1180 200 {lab=VSS}
N 1180 200 1340 200 {lab=VSS}
N 1340 200 1500 200 {lab=VSS}
N 1500 200 1900 200 {lab=VSS}
N 1900 200 2660 200 {lab=VSS}
N 2660 200 2940 200 {lab=VSS}
N 2940 200 3400 200 {lab=VSS}
N 3400 200 3560 200 {lab=VSS}
N 3560 200 4600 200 {lab=VSS}
N 4600 200 5900 200 {lab=VSS}
N 5900 200 6620 200 {lab=VSS}
N 0 -40 100 -40 {lab=TOUT}
N 100 20 100 60 {lab=LPT}
N 100 60 260 60 {lab=LPT}
N 260 60 460 60 {lab=LPT}
N 460 60 560 60 {lab=LPT}
N 260 60 260 90 {lab=LPT}
N 260 150 260 200 {lab=VSS}
N 460 60 460 90 {lab=LPT}
N 460 150 460 200 {lab=VSS}
N 0 -440 60 -440 {lab=ROUT}
N 60 -440 1040 -440 {lab=ROUT}
N 60 -440 60 -240 {lab=ROUT}
N 60 -240 240 -240 {lab=ROUT}
N 240 -180 240 -140 {lab=LPR}
N 240 -140 700 -140 {lab=LPR}
N 700 -140 840 -140 {lab=LPR}
N 840 -140 960 -140 {lab=LPR}
N 700 -140 700 -110 {lab=LPR}
N 700 -50 700 200 {lab=VSS}
N 840 -140 840 -110 {lab=LPR}
N 840 -50 840 200 {lab=VSS}
N 1040 -380 1040 -340 {lab=DREF}
N 1040 -340 1110 -340 {lab=DREF}
N 1110 -340 1180 -340 {lab=DREF}
N 1180 -340 1340 -340 {lab=DREF}
N 1340 -340 1500 -340 {lab=DREF}
N 1500 -340 1900 -340 {lab=DREF}
N 1900 -340 2620 -340 {lab=DREF}
N 1180 -340 1180 -310 {lab=DREF}
N 1180 -250 1180 200 {lab=VSS}
N 1340 -340 1340 -310 {lab=DREF}
N 1340 -250 1340 200 {lab=VSS}
N 1500 -340 1500 -310 {lab=DREF}
N 1500 -280 1580 -280 {lab=VSS}
N 1500 -250 1500 -220 {lab=TM}
N 1500 -220 1500 -190 {lab=TM}
N 1500 -160 1500 -130 {lab=VSS}
N 1500 -130 1500 200 {lab=VSS}
N 1900 -340 1900 -310 {lab=DREF}
N 1900 -280 1980 -280 {lab=VSS}
N 1900 -250 1900 -220 {lab=TT}
N 1900 -220 1900 -190 {lab=TT}
N 1900 -160 1900 -130 {lab=VSS}
N 1900 -130 1900 200 {lab=VSS}
N 2660 -820 2660 -790 {lab=VDDH}
N 2660 -760 2660 -790 {lab=VDDH}
N 2940 -820 2940 -790 {lab=VDDH}
N 2940 -760 2940 -790 {lab=VDDH}
N 2700 -760 2740 -760 {lab=K1}
N 2740 -760 2800 -760 {lab=K1}
N 2800 -760 2900 -760 {lab=K1}
N 2740 -760 2740 -700 {lab=K1}
N 2740 -700 2660 -700 {lab=K1}
N 2800 -760 2800 -720 {lab=K1}
N 2660 -730 2660 -700 {lab=K1}
N 2660 -700 2660 -660 {lab=K1}
N 2660 -660 2660 -630 {lab=K1}
N 2940 -730 2940 -640 {lab=VAGC}
N 2940 -640 2940 -630 {lab=VAGC}
N 2660 -600 2740 -600 {lab=VSS}
N 2940 -600 2860 -600 {lab=VSS}
N 2660 -570 2660 -470 {lab=C1}
N 2660 -470 2660 -370 {lab=C1}
N 2940 -570 2940 -470 {lab=C2}
N 2940 -470 2940 -370 {lab=C2}
N 2660 -340 2740 -340 {lab=VSS}
N 2940 -340 2860 -340 {lab=VSS}
N 2660 -310 2660 -280 {lab=S1}
N 2660 -280 2660 -240 {lab=S1}
N 2660 -240 2660 -170 {lab=S1}
N 2660 -240 2770 -240 {lab=S1}
N 2830 -240 2940 -240 {lab=S2}
N 2940 -310 2940 -280 {lab=S2}
N 2940 -280 2940 -240 {lab=S2}
N 2940 -240 2940 -170 {lab=S2}
N 2660 -140 2660 -110 {lab=VSS}
N 2660 -110 2660 200 {lab=VSS}
N 2940 -140 2940 -110 {lab=VSS}
N 2940 -110 2940 200 {lab=VSS}
N 2940 -640 3400 -640 {lab=VAGC}
N 3400 -640 3560 -640 {lab=VAGC}
N 3560 -640 3660 -640 {lab=VAGC}
N 3660 -640 3800 -640 {lab=VAGC}
N 3800 -640 3800 -680 {lab=VAGC}
N 3400 -640 3400 -590 {lab=VAGC}
N 3400 -530 3400 200 {lab=VSS}
N 3560 -640 3560 -590 {lab=VAGC}
N 3560 -530 3560 200 {lab=VSS}
N 3660 -640 3660 -760 {lab=VAGC}
N 3800 -740 3800 -900 {lab=VDD}
N 3800 -710 3720 -710 {lab=VSS}
N 3840 -710 3980 -710 {lab=VFG}
N 3980 -710 4120 -710 {lab=VFG}
N 4120 -710 4180 -710 {lab=VFG}
N 4140 -660 4120 -660 {lab=VFG}
N 4120 -660 4120 -710 {lab=VFG}
N 4180 -820 4180 -790 {lab=VDDH}
N 4180 -760 4180 -790 {lab=VDDH}
N 4180 -730 4180 -710 {lab=VFG}
N 4180 -710 4180 -690 {lab=VFG}
N 4180 -660 4260 -660 {lab=VSS}
N 4180 -630 4180 -500 {lab=FX}
N 4180 -500 4180 -360 {lab=FX}
N 4180 -360 4600 -360 {lab=FX}
N 4600 -820 4600 -790 {lab=VDDH}
N 4600 -760 4600 -790 {lab=VDDH}
N 4600 -730 4600 -710 {lab=VON}
N 4600 -710 4600 -640 {lab=VON}
N 4600 -710 4760 -710 {lab=VON}
N 4760 -710 5040 -710 {lab=VON}
N 5040 -710 5040 -690 {lab=VON}
N 5040 -690 5040 -670 {lab=VON}
N 5080 -640 5100 -640 {lab=VON}
N 5100 -640 5100 -690 {lab=VON}
N 5100 -690 5040 -690 {lab=VON}
N 5040 -640 4960 -640 {lab=VSS}
N 5040 -610 5040 -590 {lab=VLEV}
N 4600 -580 4600 -540 {lab=FT}
N 4600 -540 4600 -500 {lab=FT}
N 4600 -540 4820 -540 {lab=FT}
N 4820 -540 5360 -540 {lab=FT}
N 5360 -540 5360 -500 {lab=FT}
N 5360 -470 5280 -470 {lab=VDD}
N 4600 -440 4600 -400 {lab=FX}
N 4600 -400 4600 -360 {lab=FX}
N 4600 -400 5360 -400 {lab=FX}
N 5360 -400 5360 -440 {lab=FX}
N 4600 -360 4600 -290 {lab=FX}
N 4600 -260 4600 -230 {lab=VSS}
N 4600 -230 4600 200 {lab=VSS}
N 5560 -820 5560 -790 {lab=VDDH}
N 5560 -760 5560 -790 {lab=VDDH}
N 5520 -760 5500 -760 {lab=IBH}
N 5500 -760 5500 -700 {lab=IBH}
N 5500 -700 5560 -700 {lab=IBH}
N 5560 -730 5560 -700 {lab=IBH}
N 5560 -700 5560 -660 {lab=IBH}
N 5900 -820 5900 -790 {lab=VDDH}
N 5900 -760 5900 -790 {lab=VDDH}
N 5900 -730 5900 -710 {lab=VC}
N 5900 -710 5900 -690 {lab=VC}
N 5900 -690 5900 -650 {lab=VC}
N 5900 -620 5900 -650 {lab=VC}
N 5860 -620 5840 -620 {lab=VCG}
N 5840 -620 5840 -570 {lab=VCG}
N 5840 -570 5900 -570 {lab=VCG}
N 5900 -590 5900 -570 {lab=VCG}
N 5900 -570 5900 -540 {lab=VCG}
N 5900 -540 5900 -520 {lab=VCG}
N 5900 -520 5900 -470 {lab=VCG}
N 5900 -440 5900 -410 {lab=VSS}
N 5900 -410 5900 200 {lab=VSS}
N 5900 -690 6340 -690 {lab=VC}
N 6340 -690 6340 -670 {lab=VC}
N 6340 -670 6340 -650 {lab=VC}
N 6380 -620 6400 -620 {lab=VC}
N 6400 -620 6400 -670 {lab=VC}
N 6400 -670 6340 -670 {lab=VC}
N 6340 -620 6260 -620 {lab=VSS}
N 6340 -590 6340 -570 {lab=VLEV}
N 2480 -900 2480 -780 {lab=VDD}
N 2480 -720 2480 -600 {lab=KG}
N 2480 -600 2620 -600 {lab=KG}
N 2480 -600 2480 -570 {lab=KG}
N 5900 -520 6580 -520 {lab=VCG}
N 6620 -520 6620 -550 {lab=VAGC}
N 6620 -550 6620 -600 {lab=VAGC}
N 6620 -490 6620 200 {lab=VSS}
C {ipin.sym} 0 -40 0 0 {name=p1 lab=TOUT}
C {ipin.sym} 0 -440 0 0 {name=p2 lab=ROUT}
C {ipin.sym} 0 -740 0 0 {name=p3 lab=TEST}
C {ipin.sym} 0 -700 0 0 {name=p4 lab=VLEV}
C {ipin.sym} 0 -660 0 0 {name=p5 lab=VBN}
C {ipin.sym} 0 -620 0 0 {name=p6 lab=IBH}
C {opin.sym} 560 60 0 0 {name=p7 lab=LPT}
C {opin.sym} 960 -140 0 0 {name=p8 lab=LPR}
C {opin.sym} 3660 -760 0 0 {name=p9 lab=VAGC}
C {iopin.sym} 0 -900 0 1 {name=p10 lab=VDD}
C {iopin.sym} 0 -820 0 1 {name=p11 lab=VDDH}
C {iopin.sym} 0 200 0 1 {name=p12 lab=VSS}
C {sg13g2_pr/rppd.sym} 100 -10 0 0 {name=RLT w=0.5u l=38.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {20 kOhm, 30 ns with CLT} 160 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 120 0 0 {name=CLT model=cap_cmim w=31.5u l=31.5u m=1 spiceprefix=X}
T {1.5 pF, pole well above
the loop crossover} 280 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 120 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
T {filter output route} 480 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 -210 0 0 {name=RLR w=0.5u l=38.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {matched to RLT, carries no DC,
so LPR is the plain replica mean} 300 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -80 0 0 {name=CLR model=cap_cmim w=31.5u l=31.5u m=1 spiceprefix=X}
T {matched to CLT} 720 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 -80 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
T {filter output route} 860 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 -410 0 0 {name=RDR w=0.5u l=23.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {12 kOhm threshold resistor,
matched to Rf in material} 1100 -500 0 0 0.2 0.2 {}
C {lab_wire.sym} 1110 -340 0 0 {name=l1 lab=DREF}
C {sg13g2_pr/cap_cmim.sym} 1180 -280 0 0 {name=CDR model=cap_cmim w=40.8u l=40.8u m=1 spiceprefix=X}
T {2.5 pF, 30 ns like
the other filters} 1200 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1340 -280 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
T {threshold node} 1360 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -280 0 0 {name=MTB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -280 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 1580 -280 0 1 {name=l3 lab=VSS}
T {2.5 uA in RDR puts DREF
30 mV under ROUT} 1640 -310 0 0 0.2 0.2 {}
C {lab_wire.sym} 1500 -220 0 0 {name=l4 lab=TM}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -160 0 0 {name=MTA l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -160 0 0 {name=l5 lab=VBN}
T {two units in series give
half a unit, 2.5 uA} 1610 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -280 0 0 {name=MSW l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -280 0 0 {name=l6 lab=TEST}
C {lab_pin.sym} 1980 -280 0 1 {name=l7 lab=VSS}
T {test-mode switch} 2040 -310 0 0 0.2 0.2 {}
C {lab_wire.sym} 1900 -220 0 0 {name=l8 lab=TT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -160 0 0 {name=MTT l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -160 0 0 {name=l9 lab=VBN}
T {one more unit triples
the threshold in test mode} 2010 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2680 -760 0 1 {name=ML1 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror load on VDDH} 2580 -790 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 -760 0 0 {name=ML2 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror output drives
the integrator} 3020 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 -690 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2800 -660 0 0 {name=l10 lab=VSS}
T {mirror gate} 2820 -650 0 0 0.2 0.2 {}
C {lab_wire.sym} 2660 -660 0 0 {name=l11 lab=K1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 -600 0 0 {name=MK1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 -600 0 1 {name=l13 lab=VSS}
T {keeps VDDH off the
thin-oxide pair} 2560 -650 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 -600 0 1 {name=MK2 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 -600 0 1 {name=l14 lab=KG}
C {sg13g2_pr/rppd.sym} 2480 -750 0 0 {name=RKG w=0.5u l=38.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {20 kOhm and CKG hold the
cascode gates at VDD for DC
and 22 dB under the VDD
ripple at 100 MHz} 2460 -790 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2480 -540 0 0 {name=CKG model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2480 -510 0 0 {name=l46 lab=VSS}
T {1 pF, 20 ns} 2460 -550 0 1 0.2 0.2 {}
C {lab_wire.sym} 2540 -600 0 0 {name=l47 lab=KG}
C {lab_pin.sym} 2860 -600 0 0 {name=l15 lab=VSS}
T {matched to MK1} 3040 -590 0 0 0.2 0.2 {}
C {lab_wire.sym} 2660 -470 0 0 {name=l16 lab=C1}
C {lab_wire.sym} 2940 -470 0 0 {name=l17 lab=C2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -340 0 0 {name=MP1 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 -340 0 1 {name=l18 lab=VSS}
T {long L for offset,
weak inversion at 10 uA} 2560 -400 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 -340 0 1 {name=MP2 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 -340 0 1 {name=l19 lab=LPT}
C {lab_pin.sym} 2860 -340 0 0 {name=l20 lab=VSS}
T {matched to MP1} 3040 -390 0 0 0.2 0.2 {}
C {lab_wire.sym} 2660 -280 0 0 {name=l21 lab=S1}
C {lab_wire.sym} 2940 -280 0 0 {name=l22 lab=S2}
C {sg13g2_pr/rppd.sym} 2800 -240 3 1 {name=RDEG w=0.5u l=23.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {12 kOhm sets the
integrator Gm near 95 uS} 2560 -270 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -140 0 0 {name=MT1 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -140 0 0 {name=l23 lab=VBN}
T {two 5 uA units} 2560 -180 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 -140 0 1 {name=MT2 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 -140 0 1 {name=l24 lab=VBN}
T {matched to MT1} 3040 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 -560 0 0 {name=CINT model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
T {2.4 pF, loop crossover
near 2 MHz} 3420 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3560 -560 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
T {VAGC route} 3580 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3820 -710 0 1 {name=MFL l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -710 0 0 {name=l25 lab=VSS}
T {floor follower, takes the
full OTA sink current} 3860 -800 0 0 0.2 0.2 {}
C {lab_wire.sym} 3980 -710 0 0 {name=l26 lab=VFG}
C {sg13g2_pr/sg13_hv_pmos.sym} 4160 -760 0 0 {name=MH1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4140 -760 0 0 {name=l27 lab=IBH}
T {5 uA into the
follower copy} 4290 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 -660 0 0 {name=MFR l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4260 -660 0 1 {name=l28 lab=VSS}
T {diode at a quarter of MFL's
dark density: the floor sits
a PTAT 40-55 mV under FX} 4330 -680 0 0 0.2 0.2 {}
C {lab_wire.sym} 4180 -500 0 0 {name=l29 lab=FX}
C {sg13g2_pr/sg13_hv_pmos.sym} 4580 -760 0 0 {name=MHA l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4560 -760 0 0 {name=l30 lab=IBH}
T {10 uA into the
turn-on copy} 4710 -790 0 0 0.2 0.2 {}
C {lab_wire.sym} 4760 -710 0 0 {name=l31 lab=VON}
C {sg13g2_pr/rppd.sym} 4600 -610 0 0 {name=RSH w=0.5u l=37.05u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {19 kOhm at 5 uA: with MFR,
the mission floor sits 0.11
to 0.19 V under turn-on at
every corner} 4720 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5060 -640 0 1 {name=MCP l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4960 -640 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 5040 -590 0 1 {name=l33 lab=VLEV}
T {shunt-FET copy at 0.25 uA/um,
the turn-on density} 5140 -670 0 0 0.2 0.2 {}
C {lab_wire.sym} 4820 -540 0 0 {name=l34 lab=FT}
C {sg13g2_pr/rppd.sym} 4600 -470 0 0 {name=RST w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {adds 20 kOhm in test mode,
0.1 V more gap, which clears
VAGC at code 2 with the
DAC toggling} 4720 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5380 -470 0 1 {name=MFS l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5400 -470 0 1 {name=l35 lab=TEST}
C {lab_pin.sym} 5280 -470 0 0 {name=l36 lab=VDD}
T {shorts RST in mission mode,
near 1.5 kOhm by estimate} 5460 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4580 -260 0 0 {name=MSX l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4560 -260 0 0 {name=l37 lab=VBN}
T {10 uA, half through RSH} 4710 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5540 -760 0 0 {name=MH0 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5560 -660 0 1 {name=l38 lab=IBH}
T {10 uA diode,
5 uA per 4 um} 5670 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5880 -760 0 0 {name=MHC l=1u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5860 -760 0 0 {name=l39 lab=IBH}
T {25 uA into the
clamp reference} 6010 -790 0 0 0.2 0.2 {}
C {lab_wire.sym} 5900 -710 0 0 {name=l40 lab=VC}
C {sg13g2_pr/sg13_lv_pmos.sym} 5880 -620 0 0 {name=MCR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {level shift
matched to MCL} 6010 -650 0 0 0.2 0.2 {}
C {lab_wire.sym} 5900 -540 0 0 {name=l41 lab=VCG}
C {sg13g2_pr/sg13_lv_nmos.sym} 5880 -440 0 0 {name=MSR l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5860 -440 0 0 {name=l42 lab=VBN}
T {half unit through MCR} 6010 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6360 -620 0 1 {name=MCC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6260 -620 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 6340 -570 0 1 {name=l44 lab=VLEV}
T {shunt-FET copy at full-AGC
density sets the clamp} 6440 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 -520 0 0 {name=MCL l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6620 -600 0 1 {name=l45 lab=VAGC}
T {clamp, 2x MCR,
off 130 mV below VC} 6730 -550 0 0 0.2 0.2 {}
