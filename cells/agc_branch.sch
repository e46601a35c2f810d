v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {AGC shunt branches, main and replica} 0 -120 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=IN}
C {iopin.sym} -300 40 0 0 {name=p2 lab=OUT}
C {iopin.sym} -300 80 0 0 {name=p3 lab=RIN}
C {iopin.sym} -300 120 0 0 {name=p4 lab=ROUT}
C {ipin.sym} -300 160 0 0 {name=p5 lab=VAGC}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS1 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lMS1D lab=M1}
C {lab_pin.sym} -20 0 0 1 {name=lMS1G lab=VAGC}
C {lab_pin.sym} 20 30 0 0 {name=lMS1S lab=OUT}
C {lab_pin.sym} 20 0 0 0 {name=lMS1B lab=VSS}
T {90 Ohm at full AGC, keeps VAGC under 1.4 V at ss} 140 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RS1 w=8u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=lRS1a lab=IN}
C {lab_pin.sym} 700 30 0 0 {name=lRS1b lab=M1}
T {25 Ohm floor on the feedback resistance} 840 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CS1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=lCS1a lab=IN}
C {lab_pin.sym} 1400 30 0 0 {name=lCS1b lab=M1}
T {39 fF holds peaking down as MS1 opens} 1540 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MS2 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=lMS2D lab=M2}
C {lab_pin.sym} -20 220 0 1 {name=lMS2G lab=VAGC}
C {lab_pin.sym} 20 250 0 0 {name=lMS2S lab=ROUT}
C {lab_pin.sym} 20 220 0 0 {name=lMS2B lab=VSS}
T {replica of MS1} 140 200 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 700 220 0 0 {name=RS2 w=8u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 190 0 0 {name=lRS2a lab=RIN}
C {lab_pin.sym} 700 250 0 0 {name=lRS2b lab=M2}
T {replica of RS1} 840 200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 220 0 0 {name=CS2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 190 0 0 {name=lCS2a lab=RIN}
C {lab_pin.sym} 1400 250 0 0 {name=lCS2b lab=M2}
T {replica of CS1} 1540 200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 440 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 410 0 0 {name=lCW1a lab=VAGC}
C {lab_pin.sym} 0 470 0 0 {name=lCW1b lab=VSS}
T {VAGC route to both gates} 140 420 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 700 440 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 700 410 0 0 {name=lCW2a lab=M1}
C {lab_pin.sym} 700 470 0 0 {name=lCW2b lab=VSS}
T {branch midpoint} 840 420 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1400 440 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 410 0 0 {name=lCW3a lab=M2}
C {lab_pin.sym} 1400 470 0 0 {name=lCW3b lab=VSS}
T {replica midpoint} 1540 420 0 0 0.25 0.25 {}
