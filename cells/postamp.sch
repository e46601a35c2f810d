v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Post-amplifier loads, tail and offset pair} 0 -120 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -300 40 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -300 80 0 0 {name=p3 lab=TAIL}
C {ipin.sym} -300 120 0 0 {name=p4 lab=LPT}
C {ipin.sym} -300 160 0 0 {name=p5 lab=LPR}
C {ipin.sym} -300 200 0 0 {name=p6 lab=VBT}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 280 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RLP w=4u l=3.58u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=lRLPa lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=lRLPb lab=OUTP}
T {250 Ohm, gain near 2.5 with the pole near 3 GHz} 140 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RLN w=4u l=3.58u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=lRLNa lab=VDD}
C {lab_pin.sym} 700 30 0 0 {name=lRLNb lab=OUTN}
T {matched to RLP} 840 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MT l=0.3u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=lMTD lab=TAIL}
C {lab_pin.sym} 1380 0 0 1 {name=lMTG lab=VBT}
C {lab_pin.sym} 1420 30 0 0 {name=lMTS lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=lMTB lab=VSS}
T {1.3 mA with under 100 mV of Vdsat} 1540 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MC l=0.13u w=140u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=lMCD lab=OUTN}
C {lab_pin.sym} -20 220 0 1 {name=lMCG lab=LPT}
C {lab_pin.sym} 20 250 0 0 {name=lMCS lab=TAILB}
C {lab_pin.sym} 20 220 0 0 {name=lMCB lab=VSS}
T {subtracts the TIA mean, equal gm to the input pair} 140 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 220 0 0 {name=MD l=0.13u w=140u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 190 0 0 {name=lMDD lab=OUTP}
C {lab_pin.sym} 680 220 0 1 {name=lMDG lab=LPR}
C {lab_pin.sym} 720 250 0 0 {name=lMDS lab=TAILB}
C {lab_pin.sym} 720 220 0 0 {name=lMDB lab=VSS}
T {matched to MC} 840 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 220 0 0 {name=MTB l=0.3u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 190 0 0 {name=lMTBD lab=TAILB}
C {lab_pin.sym} 1380 220 0 1 {name=lMTBG lab=VBT}
C {lab_pin.sym} 1420 250 0 0 {name=lMTBS lab=VSS}
C {lab_pin.sym} 1420 220 0 0 {name=lMTBB lab=VSS}
T {same current as MT} 1540 200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 440 0 0 {name=CW1 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 0 410 0 0 {name=lCW1a lab=OUTP}
C {lab_pin.sym} 0 470 0 0 {name=lCW1b lab=VSS}
T {output route} 140 420 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 700 440 0 0 {name=CW2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 700 410 0 0 {name=lCW2a lab=OUTN}
C {lab_pin.sym} 700 470 0 0 {name=lCW2b lab=VSS}
T {output route} 840 420 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1400 440 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 410 0 0 {name=lCW3a lab=TAILB}
C {lab_pin.sym} 1400 470 0 0 {name=lCW3b lab=VSS}
T {offset pair source} 1540 420 0 0 0.25 0.25 {}
