v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Post-amplifier input pair} 0 -120 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -300 40 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -300 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 120 0 0 {name=p4 lab=INN}
C {iopin.sym} -300 160 0 0 {name=p5 lab=TAIL}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA l=0.13u w=140u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lMAD lab=OUTP}
C {lab_pin.sym} -20 0 0 1 {name=lMAG lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=lMAS lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=lMAB lab=VSS}
T {low density leaves 100 mV on the tail at ss cold} 140 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MB l=0.13u w=140u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=lMBD lab=OUTN}
C {lab_pin.sym} 680 0 0 1 {name=lMBG lab=INN}
C {lab_pin.sym} 720 30 0 0 {name=lMBS lab=TAIL}
C {lab_pin.sym} 720 0 0 0 {name=lMBB lab=VSS}
T {matched to MA} 840 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=lCW1a lab=TAIL}
C {lab_pin.sym} 1400 30 0 0 {name=lCW1b lab=VSS}
T {common source} 1540 -20 0 0 0.25 0.25 {}
