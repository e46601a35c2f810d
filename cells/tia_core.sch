v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Shunt-feedback TIA, main and replica} 0 -120 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=IN}
C {iopin.sym} -300 40 0 0 {name=p2 lab=OUT}
C {iopin.sym} -300 80 0 0 {name=p3 lab=RIN}
C {iopin.sym} -300 120 0 0 {name=p4 lab=ROUT}
C {ipin.sym} -300 160 0 0 {name=p5 lab=VBP}
C {ipin.sym} -300 200 0 0 {name=p6 lab=VCAS}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 280 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI1 l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lMI1D lab=DI1}
C {lab_pin.sym} -20 0 0 1 {name=lMI1G lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=lMI1S lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=lMI1B lab=VSS}
T {gm near 14 mS at 1.6 mA, 5 um fingers} 140 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MC1 l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=lMC1D lab=OUT}
C {lab_pin.sym} 680 0 0 1 {name=lMC1G lab=VCAS}
C {lab_pin.sym} 720 30 0 0 {name=lMC1S lab=DI1}
C {lab_pin.sym} 720 0 0 0 {name=lMC1B lab=VSS}
T {same density as MI1, so VCAS tracks} 840 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MB1 l=0.2u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=lMB1D lab=OUT}
C {lab_pin.sym} 1380 0 0 1 {name=lMB1G lab=VBP}
C {lab_pin.sym} 1420 -30 0 0 {name=lMB1S lab=SB1}
C {lab_pin.sym} 1420 0 0 0 {name=lMB1B lab=VDD}
T {48x bias diode, 1.9 mA at 20 uA/um leaves 0.2 V of Vdsat} 1540 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=RB1 w=8u l=1.58u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 0 {name=lRB1a lab=VDD}
C {lab_pin.sym} 0 250 0 0 {name=lRB1b lab=SB1}
T {60 Ohm degeneration halves the ripple current MB1 passes on} 140 200 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 700 220 0 0 {name=RL1 w=1u l=7.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 190 0 0 {name=lRL1a lab=OUT}
C {lab_pin.sym} 700 250 0 0 {name=lRL1b lab=VSS}
T {2 kOhm load to VSS, Rout about 1.2 kOhm with MB1 and no path from VDD ripple} 840 200 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1400 220 0 0 {name=RF1 w=1u l=7.47u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 190 0 0 {name=lRF1a lab=OUT}
C {lab_pin.sym} 1400 250 0 0 {name=lRF1b lab=IN}
T {Rf 2 kOhm sets Zt and noise} 1540 200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 440 0 0 {name=CF1 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 0 410 0 0 {name=lCF1a lab=OUT}
C {lab_pin.sym} 0 470 0 0 {name=lCF1b lab=IN}
T {14 fF across Rf lowers Q against pair coupling} 140 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 440 0 0 {name=MI2 l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 410 0 0 {name=lMI2D lab=DI2}
C {lab_pin.sym} 680 440 0 1 {name=lMI2G lab=RIN}
C {lab_pin.sym} 720 470 0 0 {name=lMI2S lab=VSS}
C {lab_pin.sym} 720 440 0 0 {name=lMI2B lab=VSS}
T {replica of MI1} 840 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 440 0 0 {name=MC2 l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 410 0 0 {name=lMC2D lab=ROUT}
C {lab_pin.sym} 1380 440 0 1 {name=lMC2G lab=VCAS}
C {lab_pin.sym} 1420 470 0 0 {name=lMC2S lab=DI2}
C {lab_pin.sym} 1420 440 0 0 {name=lMC2B lab=VSS}
T {replica of MC1} 1540 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MB2 l=0.2u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=lMB2D lab=ROUT}
C {lab_pin.sym} -20 660 0 1 {name=lMB2G lab=VBP}
C {lab_pin.sym} 20 630 0 0 {name=lMB2S lab=SB2}
C {lab_pin.sym} 20 660 0 0 {name=lMB2B lab=VDD}
T {replica of MB1} 140 640 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 700 660 0 0 {name=RB2 w=8u l=1.58u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 630 0 0 {name=lRB2a lab=VDD}
C {lab_pin.sym} 700 690 0 0 {name=lRB2b lab=SB2}
T {replica of RB1} 840 640 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1400 660 0 0 {name=RL2 w=1u l=7.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 630 0 0 {name=lRL2a lab=ROUT}
C {lab_pin.sym} 1400 690 0 0 {name=lRL2b lab=VSS}
T {replica of RL1} 1540 640 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=RF2 w=1u l=7.47u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 850 0 0 {name=lRF2a lab=ROUT}
C {lab_pin.sym} 0 910 0 0 {name=lRF2b lab=RIN}
T {replica of RF1} 140 860 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 700 880 0 0 {name=CF2 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 700 850 0 0 {name=lCF2a lab=ROUT}
C {lab_pin.sym} 700 910 0 0 {name=lCF2b lab=RIN}
T {replica of CF1} 840 860 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 880 0 0 {name=MD1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 850 0 0 {name=lMD1D lab=IN}
C {lab_pin.sym} 1380 880 0 1 {name=lMD1G lab=IN}
C {lab_pin.sym} 1420 910 0 0 {name=lMD1S lab=DI1}
C {lab_pin.sym} 1420 880 0 0 {name=lMD1B lab=VSS}
T {limiter into MI1, holds IN under 1 V with no supply or bias} 1540 860 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MD2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=lMD2D lab=RIN}
C {lab_pin.sym} -20 1100 0 1 {name=lMD2G lab=RIN}
C {lab_pin.sym} 20 1130 0 0 {name=lMD2S lab=DI2}
C {lab_pin.sym} 20 1100 0 0 {name=lMD2B lab=VSS}
T {replica of MD1} 140 1080 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 700 1100 0 0 {name=CR model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
C {lab_pin.sym} 700 1070 0 0 {name=lCRa lab=RIN}
C {lab_pin.sym} 700 1130 0 0 {name=lCRb lab=VSS}
T {0.4 pF, photodiode plus pad} 840 1080 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1100 0 0 {name=CW1 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1400 1070 0 0 {name=lCW1a lab=IN}
C {lab_pin.sym} 1400 1130 0 0 {name=lCW1b lab=VSS}
T {input wire to pad and branch} 1540 1080 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1320 0 0 {name=CW2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 0 1290 0 0 {name=lCW2a lab=OUT}
C {lab_pin.sym} 0 1350 0 0 {name=lCW2b lab=VSS}
T {output wire to pair and filter} 140 1300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 700 1320 0 0 {name=CW3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 700 1290 0 0 {name=lCW3a lab=RIN}
C {lab_pin.sym} 700 1350 0 0 {name=lCW3b lab=VSS}
T {replica input wire} 840 1300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1320 0 0 {name=CW4 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1400 1290 0 0 {name=lCW4a lab=ROUT}
C {lab_pin.sym} 1400 1350 0 0 {name=lCW4b lab=VSS}
T {replica output wire} 1540 1300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1540 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1510 0 0 {name=lCW5a lab=DI1}
C {lab_pin.sym} 0 1570 0 0 {name=lCW5b lab=VSS}
T {cascode node} 140 1520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 700 1540 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 700 1510 0 0 {name=lCW6a lab=DI2}
C {lab_pin.sym} 700 1570 0 0 {name=lCW6b lab=VSS}
T {replica cascode node} 840 1520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1540 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 1510 0 0 {name=lCW7a lab=SB1}
C {lab_pin.sym} 1400 1570 0 0 {name=lCW7b lab=VSS}
T {bleed source} 1540 1520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1760 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1730 0 0 {name=lCW8a lab=SB2}
C {lab_pin.sym} 0 1790 0 0 {name=lCW8b lab=VSS}
T {replica bleed source} 140 1740 0 0 0.25 0.25 {}
