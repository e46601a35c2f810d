v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Post-amplifier loads, tail, mean subtraction and output offset loop} 100 -520 0 0 0.5 0.5 {}
N 100 -400 400 -400 {lab=VDD}
N 400 -400 700 -400 {lab=VDD}
N 400 -400 400 -360 {lab=VDD}
N 700 -400 700 -360 {lab=VDD}
N 400 -300 400 -260 {lab=OUTP}
N 400 -260 400 -130 {lab=OUTP}
N 400 -260 880 -260 {lab=OUTP}
N 880 -260 1220 -260 {lab=OUTP}
N 1220 -260 1900 -260 {lab=OUTP}
N 1900 -260 2700 -260 {lab=OUTP}
N 700 -300 700 -180 {lab=OUTN}
N 700 -180 700 -130 {lab=OUTN}
N 700 -180 940 -180 {lab=OUTN}
N 940 -180 1380 -180 {lab=OUTN}
N 1380 -180 2400 -180 {lab=OUTN}
N 2400 -180 2700 -180 {lab=OUTN}
N 100 -100 360 -100 {lab=LPR}
N 1000 -100 740 -100 {lab=LPT}
N 400 -70 400 -40 {lab=TAILB}
N 400 -40 550 -40 {lab=TAILB}
N 550 -40 630 -40 {lab=TAILB}
N 630 -40 700 -40 {lab=TAILB}
N 700 -40 700 -70 {lab=TAILB}
N 550 -40 550 10 {lab=TAILB}
N 630 20 630 150 {lab=VSS}
N 100 40 510 40 {lab=VBT}
N 550 40 550 70 {lab=VSS}
N 550 70 550 150 {lab=VSS}
N 850 10 850 -20 {lab=TAIL}
N 850 -20 1000 -20 {lab=TAIL}
N 850 40 850 70 {lab=VSS}
N 850 70 850 150 {lab=VSS}
N 100 150 550 150 {lab=VSS}
N 100 100 160 100 {lab=VBN}
N 550 150 630 150 {lab=VSS}
N 630 150 850 150 {lab=VSS}
N 400 -100 480 -100 {lab=VSS}
N 700 -100 620 -100 {lab=VSS}
C {iopin.sym} 100 -400 0 1 {name=p7 lab=VDD}
C {ipin.sym} 100 -100 0 0 {name=p5 lab=LPR}
C {ipin.sym} 1000 -100 0 1 {name=p4 lab=LPT}
C {ipin.sym} 100 40 0 0 {name=p6 lab=VBT}
C {ipin.sym} 100 100 0 0 {name=p9 lab=VBN}
C {iopin.sym} 2700 -260 0 0 {name=p1 lab=OUTP}
C {iopin.sym} 2700 -180 0 0 {name=p2 lab=OUTN}
C {iopin.sym} 1000 -20 0 0 {name=p3 lab=TAIL}
C {iopin.sym} 100 150 0 1 {name=p8 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 -330 0 1 {name=RLP w=4u l=3.58u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {250 Ohm, gain near 2.5
with the pole near 3 GHz} 120 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -330 0 0 {name=RLN w=4u l=3.58u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {matched to RLP} 800 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -100 0 0 {name=MD l=0.13u w=140u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -100 0 1 {name=l1 lab=VSS}
T {matched to MC} 150 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -100 0 1 {name=MC l=0.13u w=140u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -100 0 0 {name=l2 lab=VSS}
T {subtracts the TIA mean,
equal gm to the input pair} 760 -160 0 0 0.2 0.2 {}
C {lab_wire.sym} 550 -40 0 0 {name=l3 lab=TAILB}
C {sg13g2_pr/sg13_lv_nmos.sym} 530 40 0 0 {name=MTB l=0.3u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same current as MT} 300 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 830 40 0 0 {name=MT l=0.3u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 810 40 0 0 {name=l4 lab=VBT}
T {1.3 mA with under
100 mV of Vdsat} 960 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 -230 0 0 {name=CW1 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 880 -200 0 1 {name=l5 lab=VSS}
T {output route} 940 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 940 -150 0 0 {name=CW2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 940 -120 0 1 {name=l6 lab=VSS}
T {output route} 1000 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 630 -10 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
T {offset pair source} 645 25 0 0 0.2 0.2 {}
N 1220 -70 1220 -260 {lab=OUTP}
N 1380 -70 1380 -180 {lab=OUTN}
N 1220 -40 1300 -40 {lab=VSS}
N 1300 -40 1380 -40 {lab=VSS}
N 1140 -40 1180 -40 {lab=VREF}
N 1220 -10 1300 -10 {lab=TAILC}
N 1300 -10 1380 -10 {lab=TAILC}
N 1300 -10 1300 30 {lab=TAILC}
N 1220 60 1260 60 {lab=VBT}
N 1300 90 1300 130 {lab=VSS}
N 1300 60 1340 60 {lab=VSS}
N 1420 -40 1560 -40 {lab=VCOR}
N 1560 -40 1560 0 {lab=VCOR}
N 1560 0 2060 0 {lab=VCOR}
N 1560 0 1560 30 {lab=VCOR}
N 2060 -30 2060 0 {lab=VCOR}
N 2060 0 2060 30 {lab=VCOR}
N 1900 -200 1900 60 {lab=SP}
N 1900 60 2020 60 {lab=SP}
N 1900 60 1900 100 {lab=SP}
N 2400 -120 2400 60 {lab=SN}
N 2400 60 2260 60 {lab=SN}
N 2400 60 2400 100 {lab=SN}
N 2060 60 2140 60 {lab=VSS}
N 2140 60 2220 60 {lab=VSS}
N 2060 90 2140 90 {lab=CS}
N 2140 90 2220 90 {lab=CS}
N 2060 120 2100 120 {lab=VBN}
N 2140 150 2140 180 {lab=VSS}
N 2140 120 2180 120 {lab=VSS}
N 2060 -90 2060 -120 {lab=VDD}
N 2220 -90 2220 -120 {lab=VDD}
N 2060 -60 2140 -60 {lab=VDD}
N 2140 -60 2220 -60 {lab=VDD}
N 2020 -60 2020 -140 {lab=K}
N 2020 -140 2260 -140 {lab=K}
N 2260 -140 2260 -60 {lab=K}
N 2220 -30 2220 0 {lab=K}
N 2220 0 2220 30 {lab=K}
N 2220 0 2260 0 {lab=K}
N 2260 0 2260 -60 {lab=K}
N 1560 90 1560 200 {lab=VREF}
N 1560 200 1660 200 {lab=VREF}
N 1660 170 1660 200 {lab=VREF}
N 1660 200 1700 200 {lab=VREF}
N 1700 200 1700 230 {lab=VREF}
N 1700 200 1800 200 {lab=VREF}
N 1800 190 1800 200 {lab=VREF}
N 1700 140 1700 110 {lab=VDD}
N 1700 170 1740 170 {lab=VDD}
N 1620 260 1660 260 {lab=VBN}
N 1700 290 1700 320 {lab=VSS}
N 1700 260 1740 260 {lab=VSS}
T {Output offset loop. The OTA senses OUTP - OUTN and integrates it on VCOR,
which steers the correction pair, so the offsets of both pairs and of the
loads lie inside the loop and only the OTA's own offset is left} 1150 -390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -40 0 0 {name=MCP l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -40 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 1140 -40 0 0 {name=l8 lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -40 0 1 {name=MCN l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {correction pair, 100 uA a side,
covers +-50 mV at the output} 1450 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 60 0 0 {name=MCT l=0.3u w=18u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 60 0 0 {name=l10 lab=VBT}
C {lab_pin.sym} 1300 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1340 60 0 1 {name=l12 lab=VSS}
T {200 uA, MT scaled} 1210 90 0 1 0.2 0.2 {}
C {lab_wire.sym} 1760 0 0 0 {name=l13 lab=VCOR}
C {sg13g2_pr/cap_cmim.sym} 1560 60 0 0 {name=CINT model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {0.5 pF to VREF sets the crossover
near 2.7 MHz, and VCOR rises with
VREF at power-up} 1545 100 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 -230 0 0 {name=RSP w=0.5u l=38.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {20 kOhm, sense pole near 20 MHz
with the OTA gate and CSP} 1890 -238 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 -150 0 0 {name=RSN w=0.5u l=38.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {matched to RSP} 2390 -160 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 130 0 0 {name=CSP model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 160 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2400 130 0 0 {name=CSN model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 160 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 60 0 0 {name=MNB l=4u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 60 0 1 {name=MNA l=4u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 60 0 1 {name=l16 lab=VSS}
T {40 um2 each at l = 4 um, so the pair's
offset, near 0.9 mV sigma, is most of what
the loop leaves at the output} 2200 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 120 0 0 {name=MNT l=2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 120 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 2140 180 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 2180 120 0 1 {name=l20 lab=VSS}
T {1.5 uA from IREF} 1960 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -60 0 0 {name=MPB l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -60 0 1 {name=MPA l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -120 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 2220 -120 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 2140 -60 0 1 {name=l23 lab=VDD}
T {long mirror, a third of the pair's gm} 2030 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 170 0 0 {name=MPR l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 110 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1740 170 0 1 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=MNR l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 260 0 0 {name=l27 lab=VBN}
C {lab_pin.sym} 1700 320 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 1740 260 0 1 {name=l29 lab=VSS}
T {VREF at the density of MPA,
near the OTA's output level} 1640 340 0 0 0.2 0.2 {}
C {lab_wire.sym} 1610 200 0 0 {name=l30 lab=VREF}
C {sg13g2_pr/cap_cmim.sym} 1800 160 0 0 {name=CREF model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 130 0 1 {name=l31 lab=VDD}
T {ties VREF, and through CINT VCOR,
to VDD at 100 MHz, so supply ripple
reaches the correction pair as
common mode} 1830 250 0 0 0.2 0.2 {}
