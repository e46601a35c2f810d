v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {AGC detector, integrator, floor and clamp} 0 -120 0 0 0.5 0.5 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=TOUT}
C {ipin.sym} -300 40 0 0 {name=p2 lab=ROUT}
C {ipin.sym} -300 80 0 0 {name=p3 lab=TEST}
C {ipin.sym} -300 120 0 0 {name=p4 lab=VLEV}
C {ipin.sym} -300 160 0 0 {name=p5 lab=VBN}
C {ipin.sym} -300 200 0 0 {name=p6 lab=IBH}
C {opin.sym} -300 240 0 0 {name=p7 lab=LPT}
C {opin.sym} -300 280 0 0 {name=p8 lab=LPR}
C {opin.sym} -300 320 0 0 {name=p9 lab=VAGC}
C {iopin.sym} -300 360 0 0 {name=p10 lab=VDD}
C {iopin.sym} -300 400 0 0 {name=p11 lab=VDDH}
C {iopin.sym} -300 440 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RLT w=0.5u l=38.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=lRLTa lab=TOUT}
C {lab_pin.sym} 0 30 0 0 {name=lRLTb lab=LPT}
T {20 kOhm, 30 ns with CLT} 140 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CLT model=cap_cmim w=31.5u l=31.5u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=lCLTa lab=LPT}
C {lab_pin.sym} 700 30 0 0 {name=lCLTb lab=VSS}
T {1.5 pF, pole well above the loop crossover} 840 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RLR w=0.5u l=38.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=lRLRa lab=ROUT}
C {lab_pin.sym} 1400 30 0 0 {name=lRLRb lab=LPR}
T {matched to RLT, carries no DC so LPR is the plain replica mean} 1540 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=CLR model=cap_cmim w=31.5u l=31.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 0 {name=lCLRa lab=LPR}
C {lab_pin.sym} 0 250 0 0 {name=lCLRb lab=VSS}
T {matched to CLT} 140 200 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 700 220 0 0 {name=RDR w=0.5u l=23.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 190 0 0 {name=lRDRa lab=ROUT}
C {lab_pin.sym} 700 250 0 0 {name=lRDRb lab=DREF}
T {12 kOhm, the threshold resistor, matched to Rf in material} 840 200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 220 0 0 {name=CDR model=cap_cmim w=40.8u l=40.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 190 0 0 {name=lCDRa lab=DREF}
C {lab_pin.sym} 1400 250 0 0 {name=lCDRb lab=VSS}
T {2.5 pF, 30 ns like the other filters} 1540 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MTA l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=lMTAD lab=TM}
C {lab_pin.sym} -20 440 0 1 {name=lMTAG lab=VBN}
C {lab_pin.sym} 20 470 0 0 {name=lMTAS lab=VSS}
C {lab_pin.sym} 20 440 0 0 {name=lMTAB lab=VSS}
T {two units in series give half a unit, 2.5 uA} 140 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 440 0 0 {name=MTB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 410 0 0 {name=lMTBD lab=DREF}
C {lab_pin.sym} 680 440 0 1 {name=lMTBG lab=VBN}
C {lab_pin.sym} 720 470 0 0 {name=lMTBS lab=TM}
C {lab_pin.sym} 720 440 0 0 {name=lMTBB lab=VSS}
T {2.5 uA in RDR puts DREF 30 mV under ROUT} 840 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 440 0 0 {name=MTT l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 410 0 0 {name=lMTTD lab=TT}
C {lab_pin.sym} 1380 440 0 1 {name=lMTTG lab=VBN}
C {lab_pin.sym} 1420 470 0 0 {name=lMTTS lab=VSS}
C {lab_pin.sym} 1420 440 0 0 {name=lMTTB lab=VSS}
T {one more unit triples the threshold in test mode} 1540 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MSW l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=lMSWD lab=DREF}
C {lab_pin.sym} -20 660 0 1 {name=lMSWG lab=TEST}
C {lab_pin.sym} 20 690 0 0 {name=lMSWS lab=TT}
C {lab_pin.sym} 20 660 0 0 {name=lMSWB lab=VSS}
T {test-mode switch} 140 640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 660 0 0 {name=MP1 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 630 0 0 {name=lMP1D lab=C1}
C {lab_pin.sym} 680 660 0 1 {name=lMP1G lab=DREF}
C {lab_pin.sym} 720 690 0 0 {name=lMP1S lab=S1}
C {lab_pin.sym} 720 660 0 0 {name=lMP1B lab=VSS}
T {long L for offset, weak inversion at 10 uA} 840 640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 660 0 0 {name=MP2 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 630 0 0 {name=lMP2D lab=C2}
C {lab_pin.sym} 1380 660 0 1 {name=lMP2G lab=LPT}
C {lab_pin.sym} 1420 690 0 0 {name=lMP2S lab=S2}
C {lab_pin.sym} 1420 660 0 0 {name=lMP2B lab=VSS}
T {matched to MP1} 1540 640 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=RDEG w=0.5u l=23.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 850 0 0 {name=lRDEGa lab=S1}
C {lab_pin.sym} 0 910 0 0 {name=lRDEGb lab=S2}
T {12 kOhm sets the integrator Gm near 95 uS} 140 860 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 880 0 0 {name=MT1 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 850 0 0 {name=lMT1D lab=S1}
C {lab_pin.sym} 680 880 0 1 {name=lMT1G lab=VBN}
C {lab_pin.sym} 720 910 0 0 {name=lMT1S lab=VSS}
C {lab_pin.sym} 720 880 0 0 {name=lMT1B lab=VSS}
T {two 5 uA units} 840 860 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 880 0 0 {name=MT2 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 850 0 0 {name=lMT2D lab=S2}
C {lab_pin.sym} 1380 880 0 1 {name=lMT2G lab=VBN}
C {lab_pin.sym} 1420 910 0 0 {name=lMT2S lab=VSS}
C {lab_pin.sym} 1420 880 0 0 {name=lMT2B lab=VSS}
T {matched to MT1} 1540 860 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MK1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=lMK1D lab=K1}
C {lab_pin.sym} -20 1100 0 1 {name=lMK1G lab=VDD}
C {lab_pin.sym} 20 1130 0 0 {name=lMK1S lab=C1}
C {lab_pin.sym} 20 1100 0 0 {name=lMK1B lab=VSS}
T {keeps VDDH off the thin-oxide pair} 140 1080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1100 0 0 {name=MK2 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1070 0 0 {name=lMK2D lab=VAGC}
C {lab_pin.sym} 680 1100 0 1 {name=lMK2G lab=VDD}
C {lab_pin.sym} 720 1130 0 0 {name=lMK2S lab=C2}
C {lab_pin.sym} 720 1100 0 0 {name=lMK2B lab=VSS}
T {matched to MK1} 840 1080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1100 0 0 {name=ML1 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1130 0 0 {name=lML1D lab=K1}
C {lab_pin.sym} 1380 1100 0 1 {name=lML1G lab=K1}
C {lab_pin.sym} 1420 1070 0 0 {name=lML1S lab=VDDH}
C {lab_pin.sym} 1420 1100 0 0 {name=lML1B lab=VDDH}
T {mirror load on VDDH} 1540 1080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1320 0 0 {name=ML2 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 0 {name=lML2D lab=VAGC}
C {lab_pin.sym} -20 1320 0 1 {name=lML2G lab=K1}
C {lab_pin.sym} 20 1290 0 0 {name=lML2S lab=VDDH}
C {lab_pin.sym} 20 1320 0 0 {name=lML2B lab=VDDH}
T {mirror output drives the integrator} 140 1300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 700 1320 0 0 {name=CINT model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 700 1290 0 0 {name=lCINTa lab=VAGC}
C {lab_pin.sym} 700 1350 0 0 {name=lCINTb lab=VSS}
T {2.4 pF, loop crossover near 2 MHz} 840 1300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1320 0 0 {name=MH0 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1350 0 0 {name=lMH0D lab=IBH}
C {lab_pin.sym} 1380 1320 0 1 {name=lMH0G lab=IBH}
C {lab_pin.sym} 1420 1290 0 0 {name=lMH0S lab=VDDH}
C {lab_pin.sym} 1420 1320 0 0 {name=lMH0B lab=VDDH}
T {10 uA diode, 5 uA per 4 um} 1540 1300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1540 0 0 {name=MHA l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=lMHAD lab=VON}
C {lab_pin.sym} -20 1540 0 1 {name=lMHAG lab=IBH}
C {lab_pin.sym} 20 1510 0 0 {name=lMHAS lab=VDDH}
C {lab_pin.sym} 20 1540 0 0 {name=lMHAB lab=VDDH}
T {10 uA into the turn-on copy} 140 1520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1540 0 0 {name=MCP l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1510 0 0 {name=lMCPD lab=VON}
C {lab_pin.sym} 680 1540 0 1 {name=lMCPG lab=VON}
C {lab_pin.sym} 720 1570 0 0 {name=lMCPS lab=VLEV}
C {lab_pin.sym} 720 1540 0 0 {name=lMCPB lab=VSS}
T {shunt-FET copy at 0.25 uA/um, the turn-on density} 840 1520 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1400 1540 0 0 {name=RSH w=0.5u l=57u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1510 0 0 {name=lRSHa lab=VON}
C {lab_pin.sym} 1400 1570 0 0 {name=lRSHb lab=FT}
T {30 kOhm rppd at 5 uA holds the mission floor 0.15 V below turn-on, close enough for 40 uA p-p to settle} 1540 1520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1760 0 0 {name=MH1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=lMH1D lab=VFG}
C {lab_pin.sym} -20 1760 0 1 {name=lMH1G lab=IBH}
C {lab_pin.sym} 20 1730 0 0 {name=lMH1S lab=VDDH}
C {lab_pin.sym} 20 1760 0 0 {name=lMH1B lab=VDDH}
T {5 uA into the follower copy} 140 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1760 0 0 {name=MFR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1730 0 0 {name=lMFRD lab=VFG}
C {lab_pin.sym} 680 1760 0 1 {name=lMFRG lab=VFG}
C {lab_pin.sym} 720 1790 0 0 {name=lMFRS lab=FX}
C {lab_pin.sym} 720 1760 0 0 {name=lMFRB lab=VSS}
T {diode matched to MFL at a quarter of its current} 840 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1760 0 0 {name=MSX l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1730 0 0 {name=lMSXD lab=FX}
C {lab_pin.sym} 1380 1760 0 1 {name=lMSXG lab=VBN}
C {lab_pin.sym} 1420 1790 0 0 {name=lMSXS lab=VSS}
C {lab_pin.sym} 1420 1760 0 0 {name=lMSXB lab=VSS}
T {10 uA, half through RSH} 1540 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=MFL l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=lMFLD lab=VDD}
C {lab_pin.sym} -20 1980 0 1 {name=lMFLG lab=VFG}
C {lab_pin.sym} 20 2010 0 0 {name=lMFLS lab=VAGC}
C {lab_pin.sym} 20 1980 0 0 {name=lMFLB lab=VSS}
T {floor follower, takes the full OTA sink current} 140 1960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1980 0 0 {name=MHC l=1u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2010 0 0 {name=lMHCD lab=VC}
C {lab_pin.sym} 680 1980 0 1 {name=lMHCG lab=IBH}
C {lab_pin.sym} 720 1950 0 0 {name=lMHCS lab=VDDH}
C {lab_pin.sym} 720 1980 0 0 {name=lMHCB lab=VDDH}
T {25 uA into the clamp reference} 840 1960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1980 0 0 {name=MCC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1950 0 0 {name=lMCCD lab=VC}
C {lab_pin.sym} 1380 1980 0 1 {name=lMCCG lab=VC}
C {lab_pin.sym} 1420 2010 0 0 {name=lMCCS lab=VLEV}
C {lab_pin.sym} 1420 1980 0 0 {name=lMCCB lab=VSS}
T {shunt-FET copy at full-AGC density sets the clamp} 1540 1960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MCR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 0 {name=lMCRD lab=VCG}
C {lab_pin.sym} -20 2200 0 1 {name=lMCRG lab=VCG}
C {lab_pin.sym} 20 2170 0 0 {name=lMCRS lab=VC}
C {lab_pin.sym} 20 2200 0 0 {name=lMCRB lab=VC}
T {level shift matched to MCL} 140 2180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2200 0 0 {name=MSR l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2170 0 0 {name=lMSRD lab=VCG}
C {lab_pin.sym} 680 2200 0 1 {name=lMSRG lab=VBN}
C {lab_pin.sym} 720 2230 0 0 {name=lMSRS lab=VSS}
C {lab_pin.sym} 720 2200 0 0 {name=lMSRB lab=VSS}
T {half unit through MCR} 840 2180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2200 0 0 {name=MCL l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2230 0 0 {name=lMCLD lab=VSS}
C {lab_pin.sym} 1380 2200 0 1 {name=lMCLG lab=VCG}
C {lab_pin.sym} 1420 2170 0 0 {name=lMCLS lab=VAGC}
C {lab_pin.sym} 1420 2200 0 0 {name=lMCLB lab=VAGC}
T {clamp, 2x MCR, off 130 mV below VC} 1540 2180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 2420 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 2390 0 0 {name=lCW1a lab=VAGC}
C {lab_pin.sym} 0 2450 0 0 {name=lCW1b lab=VSS}
T {VAGC route} 140 2400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 700 2420 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 2390 0 0 {name=lCW2a lab=LPT}
C {lab_pin.sym} 700 2450 0 0 {name=lCW2b lab=VSS}
T {filter output route} 840 2400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1400 2420 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 2390 0 0 {name=lCW3a lab=LPR}
C {lab_pin.sym} 1400 2450 0 0 {name=lCW3b lab=VSS}
T {filter output route} 1540 2400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 2640 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 2610 0 0 {name=lCW5a lab=DREF}
C {lab_pin.sym} 0 2670 0 0 {name=lCW5b lab=VSS}
T {threshold node} 140 2620 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 700 2640 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 700 2610 0 0 {name=lCW4a lab=K1}
C {lab_pin.sym} 700 2670 0 0 {name=lCW4b lab=VSS}
T {mirror gate} 840 2620 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1400 2860 0 0 {name=RST w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 2830 0 0 {name=lRSTa lab=FT}
C {lab_pin.sym} 1400 2890 0 0 {name=lRSTb lab=FX}
T {adds 20 kOhm in test mode, a 0.25 V gap that clears VAGC at code 2 with the DAC toggling} 1540 2840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2860 0 0 {name=MFS l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2890 0 0 {name=lMFSD lab=FX}
C {lab_pin.sym} 680 2860 0 1 {name=lMFSG lab=TEST}
C {lab_pin.sym} 720 2830 0 0 {name=lMFSS lab=FT}
C {lab_pin.sym} 720 2860 0 0 {name=lMFSB lab=VDD}
T {shorts RST in mission mode, near 1.5 kOhm by estimate} 840 2840 0 0 0.25 0.25 {}
