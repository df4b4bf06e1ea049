v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ladder end strings, quadrature and phase taps} -300 -1060 0 0 0.4 0.4 {}
T {Each string is one 2k unit at the ladder end, 63 fine units of 16.6 ohm (63.6u x 3.8u) and two 2k units to the ramp pin, identical in all four.} -300 -1020 0 0 0.2 0.2 {}
T {Fine units of 3.8 um keep the contact share at 6.4 percent (ladder unit 1.7), so a tap fraction drifts by about 50 ppm/K against the ladder.} -300 -1000 0 0 0.2 0.2 {}
T {Iq enters the cosine near string at every second fine tap, QUAD4 at the root of its tree; its return leaves at CFAR.} -300 -980 0 0 0.2 0.2 {}
T {Ip enters the far sine string at any fine tap, PHASE5 at the root; its return leaves at SNEAR and the IPMID return at SFAR.} -300 -960 0 0 0.2 0.2 {}
T {IPMID enters the near sine string at fine tap 32, where code 32 enters the far one, so mid code turns nothing.} -300 -940 0 0 0.2 0.2 {}
T {tree switches 20u/0.5u keep five or six in series under 0.1 V} 5000 -900 0 0 0.2 0.2 {}
T {Iq tree} 5000 -740 0 0 0.2 0.2 {}
T {Ip tree} 5000 -40 0 0 0.2 0.2 {}
T {code complements, minimum inverters} 2560 -880 0 0 0.2 0.2 {}
T {near sine} 40 -520 0 0 0.2 0.2 {}
T {far sine} 440 -520 0 0 0.2 0.2 {}
T {near cosine} 840 -520 0 0 0.2 0.2 {}
T {far cosine} 1240 -520 0 0 0.2 0.2 {}
T {wire load estimates} 1660 760 0 0 0.2 0.2 {}
N -300 -800 9300 -800 {lab=VDD}
N -300 800 9300 800 {lab=VSS}
N 100 -330 100 -450 {lab=SNEAR}
N 100 -270 100 -250 {lab=SN_FT63}
N 100 -180 100 -200 {bus=true lab=SN_FT[63..33],IPMID,SN_FT[31..1]}
N 100 -120 100 -100 {bus=true lab=SN_FT[62..33],IPMID,SN_FT[31..0]}
N 100 -30 100 -50 {lab=SN_FT0}
N 100 30 100 90 {lab=SNP_1}
N 100 150 100 250 {lab=RAMPP}
N 500 -330 500 -450 {lab=SFAR}
N 500 -270 500 -250 {lab=SF_FT63}
N 500 -180 500 -200 {bus=true lab=SF_FT[63..1]}
N 500 -120 500 -100 {bus=true lab=SF_FT[62..0]}
N 500 -30 500 -50 {lab=SF_FT0}
N 500 30 500 90 {lab=SFP_1}
N 500 150 500 280 {lab=RAMPN}
N 900 -330 900 -450 {lab=CNEAR}
N 900 -270 900 -250 {lab=CN_FT63}
N 900 -180 900 -200 {bus=true lab=CN_FT[63..1]}
N 900 -120 900 -100 {bus=true lab=CN_FT[62..0]}
N 900 -30 900 -50 {lab=CN_FT0}
N 900 30 900 90 {lab=CNP_1}
N 900 150 900 250 {lab=RAMPP}
N 1300 -330 1300 -450 {lab=CFAR}
N 1300 -270 1300 -250 {lab=CF_FT63}
N 1300 -180 1300 -200 {bus=true lab=CF_FT[63..1]}
N 1300 -120 1300 -100 {bus=true lab=CF_FT[62..0]}
N 1300 -30 1300 -50 {lab=CF_FT0}
N 1300 30 1300 90 {lab=CFP_1}
N 1300 150 1300 280 {lab=RAMPN}
N -300 250 900 250 {lab=RAMPP}
N -300 280 1300 280 {lab=RAMPN}
N -120 250 -120 670 {lab=RAMPP}
N -120 730 -120 800 {lab=VSS}
N -40 280 -40 670 {lab=RAMPN}
N -40 730 -40 800 {lab=VSS}
N -300 -150 -200 -150 {lab=IPMID}
N -200 -150 -200 670 {lab=IPMID}
N -200 730 -200 800 {lab=VSS}
N 100 -400 300 -400 {lab=SNEAR}
N 300 -400 300 670 {lab=SNEAR}
N 300 730 300 800 {lab=VSS}
N 500 -400 700 -400 {lab=SFAR}
N 700 -400 700 670 {lab=SFAR}
N 700 730 700 800 {lab=VSS}
N 900 -400 1100 -400 {lab=CNEAR}
N 1100 -400 1100 670 {lab=CNEAR}
N 1100 730 1100 800 {lab=VSS}
N 1300 -400 1500 -400 {lab=CFAR}
N 1500 -400 1500 670 {lab=CFAR}
N 1500 730 1500 800 {lab=VSS}
N 1600 -300 2560 -300 {lab=QUAD0}
N 1600 -260 2760 -260 {lab=QUAD1}
N 1600 -220 2960 -220 {lab=QUAD2}
N 1600 -180 3160 -180 {lab=QUAD3}
N 1600 -140 3360 -140 {lab=QUAD4}
N 1600 -100 3560 -100 {lab=PHASE0}
N 1600 -60 3760 -60 {lab=PHASE1}
N 1600 -20 3960 -20 {lab=PHASE2}
N 1600 20 4160 20 {lab=PHASE3}
N 1600 60 4360 60 {lab=PHASE4}
N 1600 100 4560 100 {lab=PHASE5}
N 1650 -300 1650 670 {lab=QUAD0}
N 1650 730 1650 800 {lab=VSS}
N 1720 -260 1720 670 {lab=QUAD1}
N 1720 730 1720 800 {lab=VSS}
N 1790 -220 1790 670 {lab=QUAD2}
N 1790 730 1790 800 {lab=VSS}
N 1860 -180 1860 670 {lab=QUAD3}
N 1860 730 1860 800 {lab=VSS}
N 1930 -140 1930 670 {lab=QUAD4}
N 1930 730 1930 800 {lab=VSS}
N 2000 -100 2000 670 {lab=PHASE0}
N 2000 730 2000 800 {lab=VSS}
N 2070 -60 2070 670 {lab=PHASE1}
N 2070 730 2070 800 {lab=VSS}
N 2140 -20 2140 670 {lab=PHASE2}
N 2140 730 2140 800 {lab=VSS}
N 2210 20 2210 670 {lab=PHASE3}
N 2210 730 2210 800 {lab=VSS}
N 2280 60 2280 670 {lab=PHASE4}
N 2280 730 2280 800 {lab=VSS}
N 2350 100 2350 670 {lab=PHASE5}
N 2350 730 2350 800 {lab=VSS}
N 2620 -650 2620 -680 {lab=VDD}
N 2620 -680 2620 -800 {lab=VDD}
N 2620 650 2620 680 {lab=VSS}
N 2620 680 2620 800 {lab=VSS}
N 2620 -620 2620 620 {lab=QUAD0B}
N 2560 -650 2560 650 {lab=QUAD0}
N 2560 -650 2580 -650 {lab=QUAD0}
N 2560 650 2580 650 {lab=QUAD0}
N 2820 -650 2820 -680 {lab=VDD}
N 2820 -680 2820 -800 {lab=VDD}
N 2820 650 2820 680 {lab=VSS}
N 2820 680 2820 800 {lab=VSS}
N 2820 -620 2820 620 {lab=QUAD1B}
N 2760 -650 2760 650 {lab=QUAD1}
N 2760 -650 2780 -650 {lab=QUAD1}
N 2760 650 2780 650 {lab=QUAD1}
N 3020 -650 3020 -680 {lab=VDD}
N 3020 -680 3020 -800 {lab=VDD}
N 3020 650 3020 680 {lab=VSS}
N 3020 680 3020 800 {lab=VSS}
N 3020 -620 3020 620 {lab=QUAD2B}
N 2960 -650 2960 650 {lab=QUAD2}
N 2960 -650 2980 -650 {lab=QUAD2}
N 2960 650 2980 650 {lab=QUAD2}
N 3220 -650 3220 -680 {lab=VDD}
N 3220 -680 3220 -800 {lab=VDD}
N 3220 650 3220 680 {lab=VSS}
N 3220 680 3220 800 {lab=VSS}
N 3220 -620 3220 620 {lab=QUAD3B}
N 3160 -650 3160 650 {lab=QUAD3}
N 3160 -650 3180 -650 {lab=QUAD3}
N 3160 650 3180 650 {lab=QUAD3}
N 3420 -650 3420 -680 {lab=VDD}
N 3420 -680 3420 -800 {lab=VDD}
N 3420 650 3420 680 {lab=VSS}
N 3420 680 3420 800 {lab=VSS}
N 3420 -620 3420 620 {lab=QUAD4B}
N 3360 -650 3360 650 {lab=QUAD4}
N 3360 -650 3380 -650 {lab=QUAD4}
N 3360 650 3380 650 {lab=QUAD4}
N 3620 -650 3620 -680 {lab=VDD}
N 3620 -680 3620 -800 {lab=VDD}
N 3620 650 3620 680 {lab=VSS}
N 3620 680 3620 800 {lab=VSS}
N 3620 -620 3620 620 {lab=PHASE0B}
N 3560 -650 3560 650 {lab=PHASE0}
N 3560 -650 3580 -650 {lab=PHASE0}
N 3560 650 3580 650 {lab=PHASE0}
N 3820 -650 3820 -680 {lab=VDD}
N 3820 -680 3820 -800 {lab=VDD}
N 3820 650 3820 680 {lab=VSS}
N 3820 680 3820 800 {lab=VSS}
N 3820 -620 3820 620 {lab=PHASE1B}
N 3760 -650 3760 650 {lab=PHASE1}
N 3760 -650 3780 -650 {lab=PHASE1}
N 3760 650 3780 650 {lab=PHASE1}
N 4020 -650 4020 -680 {lab=VDD}
N 4020 -680 4020 -800 {lab=VDD}
N 4020 650 4020 680 {lab=VSS}
N 4020 680 4020 800 {lab=VSS}
N 4020 -620 4020 620 {lab=PHASE2B}
N 3960 -650 3960 650 {lab=PHASE2}
N 3960 -650 3980 -650 {lab=PHASE2}
N 3960 650 3980 650 {lab=PHASE2}
N 4220 -650 4220 -680 {lab=VDD}
N 4220 -680 4220 -800 {lab=VDD}
N 4220 650 4220 680 {lab=VSS}
N 4220 680 4220 800 {lab=VSS}
N 4220 -620 4220 620 {lab=PHASE3B}
N 4160 -650 4160 650 {lab=PHASE3}
N 4160 -650 4180 -650 {lab=PHASE3}
N 4160 650 4180 650 {lab=PHASE3}
N 4420 -650 4420 -680 {lab=VDD}
N 4420 -680 4420 -800 {lab=VDD}
N 4420 650 4420 680 {lab=VSS}
N 4420 680 4420 800 {lab=VSS}
N 4420 -620 4420 620 {lab=PHASE4B}
N 4360 -650 4360 650 {lab=PHASE4}
N 4360 -650 4380 -650 {lab=PHASE4}
N 4360 650 4380 650 {lab=PHASE4}
N 4620 -650 4620 -680 {lab=VDD}
N 4620 -680 4620 -800 {lab=VDD}
N 4620 650 4620 680 {lab=VSS}
N 4620 680 4620 800 {lab=VSS}
N 4620 -620 4620 620 {lab=PHASE5B}
N 4560 -650 4560 650 {lab=PHASE5}
N 4560 -650 4580 -650 {lab=PHASE5}
N 4560 650 4580 650 {lab=PHASE5}
N 5220 -580 5220 -650 {lab=IQ}
N 5220 -650 4800 -650 {lab=IQ}
N 4850 -650 4850 670 {lab=IQ}
N 4850 730 4850 800 {lab=VSS}
N 5220 70 5220 20 {lab=IP}
N 5220 20 4800 20 {lab=IP}
N 4920 20 4920 670 {lab=IP}
N 4920 730 4920 800 {lab=VSS}
N 5250 100 5250 -800 {lab=VDD}
N 5850 100 5850 -800 {lab=VDD}
N 6450 100 6450 -800 {lab=VDD}
N 7100 280 7100 -800 {lab=VDD}
N 7800 640 7800 -800 {lab=VDD}
N 8500 640 8500 -800 {lab=VDD}
N 9200 640 9200 -800 {lab=VDD}
N 5220 -520 5220 -490 {bus=true lab=QT0,QT1}
N 5180 -550 5150 -550 {bus=true lab=QUAD4,QUAD4B}
N 5220 -550 5250 -550 {lab=VDD}
N 5820 -580 5820 -610 {bus=true lab=(QT0,QT1)*2}
N 5820 -520 5820 -490 {bus=true lab=QT00,QT01,QT10,QT11}
N 5780 -550 5750 -550 {bus=true lab=2*(QUAD3,QUAD3B)}
N 5820 -550 5850 -550 {lab=VDD}
N 6420 -580 6420 -610 {bus=true}
N 6420 -520 6420 -490 {bus=true}
N 6380 -550 6350 -550 {bus=true}
N 6420 -550 6450 -550 {lab=VDD}
N 7070 -630 7070 -660 {bus=true}
N 7070 -570 7070 -540 {bus=true}
N 7030 -600 7000 -600 {bus=true}
N 7070 -600 7100 -600 {lab=VDD}
N 7070 -450 7070 -480 {bus=true}
N 7070 -390 7070 -360 {bus=true}
N 7030 -420 7000 -420 {bus=true}
N 7070 -420 7100 -420 {lab=VDD}
N 7770 -680 7770 -710 {bus=true}
N 7770 -620 7770 -590 {bus=true}
N 7730 -650 7700 -650 {bus=true}
N 7770 -650 7800 -650 {lab=VDD}
N 7770 -500 7770 -530 {bus=true}
N 7770 -440 7770 -410 {bus=true}
N 7730 -470 7700 -470 {bus=true}
N 7770 -470 7800 -470 {lab=VDD}
N 7770 -320 7770 -350 {bus=true}
N 7770 -260 7770 -230 {bus=true}
N 7730 -290 7700 -290 {bus=true}
N 7770 -290 7800 -290 {lab=VDD}
N 7770 -140 7770 -170 {bus=true}
N 7770 -80 7770 -50 {bus=true}
N 7730 -110 7700 -110 {bus=true}
N 7770 -110 7800 -110 {lab=VDD}
N 5220 130 5220 160 {bus=true}
N 5180 100 5150 100 {bus=true}
N 5220 100 5250 100 {lab=VDD}
N 5820 70 5820 40 {bus=true}
N 5820 130 5820 160 {bus=true}
N 5780 100 5750 100 {bus=true}
N 5820 100 5850 100 {lab=VDD}
N 6420 70 6420 40 {bus=true}
N 6420 130 6420 160 {bus=true}
N 6380 100 6350 100 {bus=true}
N 6420 100 6450 100 {lab=VDD}
N 7070 70 7070 40 {bus=true}
N 7070 130 7070 160 {bus=true}
N 7030 100 7000 100 {bus=true}
N 7070 100 7100 100 {lab=VDD}
N 7070 250 7070 220 {bus=true}
N 7070 310 7070 340 {bus=true}
N 7030 280 7000 280 {bus=true}
N 7070 280 7100 280 {lab=VDD}
N 7770 70 7770 40 {bus=true}
N 7770 130 7770 160 {bus=true}
N 7730 100 7700 100 {bus=true}
N 7770 100 7800 100 {lab=VDD}
N 7770 250 7770 220 {bus=true}
N 7770 310 7770 340 {bus=true}
N 7730 280 7700 280 {bus=true}
N 7770 280 7800 280 {lab=VDD}
N 7770 430 7770 400 {bus=true}
N 7770 490 7770 520 {bus=true}
N 7730 460 7700 460 {bus=true}
N 7770 460 7800 460 {lab=VDD}
N 7770 610 7770 580 {bus=true}
N 7770 670 7770 700 {bus=true}
N 7730 640 7700 640 {bus=true}
N 7770 640 7800 640 {lab=VDD}
N 8470 70 8470 40 {bus=true}
N 8470 130 8470 160 {bus=true}
N 8430 100 8400 100 {bus=true}
N 8470 100 8500 100 {lab=VDD}
N 8470 250 8470 220 {bus=true}
N 8470 310 8470 340 {bus=true}
N 8430 280 8400 280 {bus=true}
N 8470 280 8500 280 {lab=VDD}
N 8470 430 8470 400 {bus=true}
N 8470 490 8470 520 {bus=true}
N 8430 460 8400 460 {bus=true}
N 8470 460 8500 460 {lab=VDD}
N 8470 610 8470 580 {bus=true}
N 8470 670 8470 700 {bus=true}
N 8430 640 8400 640 {bus=true}
N 8470 640 8500 640 {lab=VDD}
N 9170 70 9170 40 {bus=true}
N 9170 130 9170 160 {bus=true}
N 9130 100 9100 100 {bus=true}
N 9170 100 9200 100 {lab=VDD}
N 9170 250 9170 220 {bus=true}
N 9170 310 9170 340 {bus=true}
N 9130 280 9100 280 {bus=true}
N 9170 280 9200 280 {lab=VDD}
N 9170 430 9170 400 {bus=true}
N 9170 490 9170 520 {bus=true}
N 9130 460 9100 460 {bus=true}
N 9170 460 9200 460 {lab=VDD}
N 9170 610 9170 580 {bus=true}
N 9170 670 9170 700 {bus=true}
N 9130 640 9100 640 {bus=true}
N 9170 640 9200 640 {lab=VDD}
C {iopin.sym} -300 -800 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 800 0 1 {name=p2 lab=VSS}
C {iopin.sym} -300 250 0 1 {name=p3 lab=RAMPP}
C {iopin.sym} -300 280 0 1 {name=p4 lab=RAMPN}
C {iopin.sym} 100 -450 3 0 {name=p5 lab=SNEAR}
C {iopin.sym} 500 -450 3 0 {name=p6 lab=SFAR}
C {iopin.sym} 900 -450 3 0 {name=p7 lab=CNEAR}
C {iopin.sym} 1300 -450 3 0 {name=p8 lab=CFAR}
C {iopin.sym} 4800 -650 0 1 {name=p9 lab=IQ}
C {iopin.sym} 4800 20 0 1 {name=p10 lab=IP}
C {iopin.sym} -300 -150 0 1 {name=p11 lab=IPMID}
C {iopin.sym} 1600 -300 0 1 {name=p12 lab=QUAD0}
C {iopin.sym} 1600 -260 0 1 {name=p13 lab=QUAD1}
C {iopin.sym} 1600 -220 0 1 {name=p14 lab=QUAD2}
C {iopin.sym} 1600 -180 0 1 {name=p15 lab=QUAD3}
C {iopin.sym} 1600 -140 0 1 {name=p16 lab=QUAD4}
C {iopin.sym} 1600 -100 0 1 {name=p17 lab=PHASE0}
C {iopin.sym} 1600 -60 0 1 {name=p18 lab=PHASE1}
C {iopin.sym} 1600 -20 0 1 {name=p19 lab=PHASE2}
C {iopin.sym} 1600 20 0 1 {name=p20 lab=PHASE3}
C {iopin.sym} 1600 60 0 1 {name=p21 lab=PHASE4}
C {iopin.sym} 1600 100 0 1 {name=p22 lab=PHASE5}
C {sg13g2_pr/rppd.sym} 100 -300 0 0 {name=RSNE0 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 -150 0 0 {name=RSNF[63..1] w=63.6e-6 l=3.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=RSNP0 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 120 0 0 {name=RSNP1 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 500 -300 0 0 {name=RSFE0 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 500 -150 0 0 {name=RSFF[63..1] w=63.6e-6 l=3.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=RSFP0 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 500 120 0 0 {name=RSFP1 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 900 -300 0 0 {name=RCNE0 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 900 -150 0 0 {name=RCNF[63..1] w=63.6e-6 l=3.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RCNP0 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 900 120 0 0 {name=RCNP1 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1300 -300 0 0 {name=RCFE0 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1300 -150 0 0 {name=RCFF[63..1] w=63.6e-6 l=3.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RCFP0 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1300 120 0 0 {name=RCFP1 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -650 0 0 {name=MPIQUAD0 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 650 0 0 {name=MNIQUAD0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -650 0 0 {name=MPIQUAD1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 650 0 0 {name=MNIQUAD1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -650 0 0 {name=MPIQUAD2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 650 0 0 {name=MNIQUAD2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -650 0 0 {name=MPIQUAD3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 650 0 0 {name=MNIQUAD3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -650 0 0 {name=MPIQUAD4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 650 0 0 {name=MNIQUAD4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -650 0 0 {name=MPIPHASE0 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 650 0 0 {name=MNIPHASE0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -650 0 0 {name=MPIPHASE1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 650 0 0 {name=MNIPHASE1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -650 0 0 {name=MPIPHASE2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 650 0 0 {name=MNIPHASE2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -650 0 0 {name=MPIPHASE3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 650 0 0 {name=MNIPHASE3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -650 0 0 {name=MPIPHASE4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 650 0 0 {name=MNIPHASE4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 -650 0 0 {name=MPIPHASE5 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 650 0 0 {name=MNIPHASE5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 -550 0 0 {name=MQ4_[0..1] l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 -550 0 0 {name=MQ3_[0..3] l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 6400 -550 0 0 {name=MQ2_[0..7] l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 7050 -600 0 0 {name=MQ1_[0..7] l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 7050 -420 0 0 {name=MQ1_[8..15] l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 7750 -650 0 0 {name=MQ0_[0..7] l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 7750 -470 0 0 {name=MQ0_[8..15] l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 7750 -290 0 0 {name=MQ0_[16..23] l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 7750 -110 0 0 {name=MQ0_[24..31] l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 100 0 0 {name=MP5_[0..1] l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 100 0 0 {name=MP4_[0..3] l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 6400 100 0 0 {name=MP3_[0..7] l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 7050 100 0 0 {name=MP2_[0..7] l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 7050 280 0 0 {name=MP2_[8..15] l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 7750 100 0 0 {name=MP1_[0..7] l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 7750 280 0 0 {name=MP1_[8..15] l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 7750 460 0 0 {name=MP1_[16..23] l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 7750 640 0 0 {name=MP1_[24..31] l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 8450 100 0 0 {name=MP0_[0..7] l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 8450 280 0 0 {name=MP0_[8..15] l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 8450 460 0 0 {name=MP0_[16..23] l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 8450 640 0 0 {name=MP0_[24..31] l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 9150 100 0 0 {name=MP0_[32..39] l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 9150 280 0 0 {name=MP0_[40..47] l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 9150 460 0 0 {name=MP0_[48..55] l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 9150 640 0 0 {name=MP0_[56..63] l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {capa.sym} -120 700 0 0 {name=CRAMPP value=50f}
C {capa.sym} -40 700 0 0 {name=CRAMPN value=50f}
C {capa.sym} 300 700 0 0 {name=CSNEAR value=50f}
C {capa.sym} 700 700 0 0 {name=CSFAR value=50f}
C {capa.sym} 1100 700 0 0 {name=CCNEAR value=50f}
C {capa.sym} 1500 700 0 0 {name=CCFAR value=50f}
C {capa.sym} 4850 700 0 0 {name=CIQ value=50f}
C {capa.sym} 4920 700 0 0 {name=CIP value=50f}
C {capa.sym} -200 700 0 0 {name=CIPMID value=50f}
C {capa.sym} 1650 700 0 0 {name=CQUAD0 value=50f}
C {capa.sym} 1720 700 0 0 {name=CQUAD1 value=50f}
C {capa.sym} 1790 700 0 0 {name=CQUAD2 value=50f}
C {capa.sym} 1860 700 0 0 {name=CQUAD3 value=50f}
C {capa.sym} 1930 700 0 0 {name=CQUAD4 value=50f}
C {capa.sym} 2000 700 0 0 {name=CPHASE0 value=50f}
C {capa.sym} 2070 700 0 0 {name=CPHASE1 value=50f}
C {capa.sym} 2140 700 0 0 {name=CPHASE2 value=50f}
C {capa.sym} 2210 700 0 0 {name=CPHASE3 value=50f}
C {capa.sym} 2280 700 0 0 {name=CPHASE4 value=50f}
C {capa.sym} 2350 700 0 0 {name=CPHASE5 value=50f}
C {lab_pin.sym} 100 -250 0 0 {name=l1 lab=SN_FT63}
C {lab_pin.sym} 100 -200 0 0 {name=l2 lab=SN_FT[63..33],IPMID,SN_FT[31..1]}
C {lab_pin.sym} 100 -100 0 0 {name=l3 lab=SN_FT[62..33],IPMID,SN_FT[31..0]}
C {lab_pin.sym} 100 -50 0 0 {name=l4 lab=SN_FT0}
C {lab_wire.sym} 100 60 0 0 {name=l5 lab=SNP_1}
C {lab_pin.sym} 500 -250 0 0 {name=l6 lab=SF_FT63}
C {lab_pin.sym} 500 -200 0 0 {name=l7 lab=SF_FT[63..1]}
C {lab_pin.sym} 500 -100 0 0 {name=l8 lab=SF_FT[62..0]}
C {lab_pin.sym} 500 -50 0 0 {name=l9 lab=SF_FT0}
C {lab_wire.sym} 500 60 0 0 {name=l10 lab=SFP_1}
C {lab_pin.sym} 900 -250 0 0 {name=l11 lab=CN_FT63}
C {lab_pin.sym} 900 -200 0 0 {name=l12 lab=CN_FT[63..1]}
C {lab_pin.sym} 900 -100 0 0 {name=l13 lab=CN_FT[62..0]}
C {lab_pin.sym} 900 -50 0 0 {name=l14 lab=CN_FT0}
C {lab_wire.sym} 900 60 0 0 {name=l15 lab=CNP_1}
C {lab_pin.sym} 1300 -250 0 0 {name=l16 lab=CF_FT63}
C {lab_pin.sym} 1300 -200 0 0 {name=l17 lab=CF_FT[63..1]}
C {lab_pin.sym} 1300 -100 0 0 {name=l18 lab=CF_FT[62..0]}
C {lab_pin.sym} 1300 -50 0 0 {name=l19 lab=CF_FT0}
C {lab_wire.sym} 1300 60 0 0 {name=l20 lab=CFP_1}
C {lab_wire.sym} 2620 300 0 0 {name=l21 lab=QUAD0B}
C {lab_wire.sym} 2820 300 0 0 {name=l22 lab=QUAD1B}
C {lab_wire.sym} 3020 300 0 0 {name=l23 lab=QUAD2B}
C {lab_wire.sym} 3220 300 0 0 {name=l24 lab=QUAD3B}
C {lab_wire.sym} 3420 300 0 0 {name=l25 lab=QUAD4B}
C {lab_wire.sym} 3620 300 0 0 {name=l26 lab=PHASE0B}
C {lab_wire.sym} 3820 300 0 0 {name=l27 lab=PHASE1B}
C {lab_wire.sym} 4020 300 0 0 {name=l28 lab=PHASE2B}
C {lab_wire.sym} 4220 300 0 0 {name=l29 lab=PHASE3B}
C {lab_wire.sym} 4420 300 0 0 {name=l30 lab=PHASE4B}
C {lab_wire.sym} 4620 300 0 0 {name=l31 lab=PHASE5B}
C {lab_pin.sym} 5220 -490 0 0 {name=l32 lab=QT0,QT1}
C {lab_pin.sym} 5150 -550 0 0 {name=l33 lab=QUAD4,QUAD4B}
C {lab_pin.sym} 5820 -610 0 0 {name=l34 lab=(QT0,QT1)*2}
C {lab_pin.sym} 5820 -490 0 0 {name=l35 lab=QT00,QT01,QT10,QT11}
C {lab_pin.sym} 5750 -550 0 0 {name=l36 lab=2*(QUAD3,QUAD3B)}
C {lab_pin.sym} 6420 -610 0 0 {name=l37 lab=(QT00,QT01,QT10,QT11)*2}
C {lab_pin.sym} 6420 -490 0 0 {name=l38 lab=QT000,QT001,QT010,QT011,QT100,QT101,QT110,QT111}
C {lab_pin.sym} 6350 -550 0 0 {name=l39 lab=4*(QUAD2,QUAD2B)}
C {lab_pin.sym} 7070 -660 0 0 {name=l40 lab=(QT000,QT001,QT010,QT011)*2}
C {lab_pin.sym} 7070 -540 0 0 {name=l41 lab=QT0000,QT0001,QT0010,QT0011,QT0100,QT0101,QT0110,QT0111}
C {lab_pin.sym} 7000 -600 0 0 {name=l42 lab=4*(QUAD1,QUAD1B)}
C {lab_pin.sym} 7070 -480 0 0 {name=l43 lab=(QT100,QT101,QT110,QT111)*2}
C {lab_pin.sym} 7070 -360 0 0 {name=l44 lab=QT1000,QT1001,QT1010,QT1011,QT1100,QT1101,QT1110,QT1111}
C {lab_pin.sym} 7000 -420 0 0 {name=l45 lab=4*(QUAD1,QUAD1B)}
C {lab_pin.sym} 7770 -710 0 0 {name=l46 lab=(QT0000,QT0001,QT0010,QT0011)*2}
C {lab_pin.sym} 7770 -590 0 0 {name=l47 lab=CN_FT[0..14..2]}
C {lab_pin.sym} 7700 -650 0 0 {name=l48 lab=4*(QUAD0,QUAD0B)}
C {lab_pin.sym} 7770 -530 0 0 {name=l49 lab=(QT0100,QT0101,QT0110,QT0111)*2}
C {lab_pin.sym} 7770 -410 0 0 {name=l50 lab=CN_FT[16..30..2]}
C {lab_pin.sym} 7700 -470 0 0 {name=l51 lab=4*(QUAD0,QUAD0B)}
C {lab_pin.sym} 7770 -350 0 0 {name=l52 lab=(QT1000,QT1001,QT1010,QT1011)*2}
C {lab_pin.sym} 7770 -230 0 0 {name=l53 lab=CN_FT[32..46..2]}
C {lab_pin.sym} 7700 -290 0 0 {name=l54 lab=4*(QUAD0,QUAD0B)}
C {lab_pin.sym} 7770 -170 0 0 {name=l55 lab=(QT1100,QT1101,QT1110,QT1111)*2}
C {lab_pin.sym} 7770 -50 0 0 {name=l56 lab=CN_FT[48..62..2]}
C {lab_pin.sym} 7700 -110 0 0 {name=l57 lab=4*(QUAD0,QUAD0B)}
C {lab_pin.sym} 5220 160 0 0 {name=l58 lab=PT0,PT1}
C {lab_pin.sym} 5150 100 0 0 {name=l59 lab=PHASE5,PHASE5B}
C {lab_pin.sym} 5820 40 0 0 {name=l60 lab=(PT0,PT1)*2}
C {lab_pin.sym} 5820 160 0 0 {name=l61 lab=PT00,PT01,PT10,PT11}
C {lab_pin.sym} 5750 100 0 0 {name=l62 lab=2*(PHASE4,PHASE4B)}
C {lab_pin.sym} 6420 40 0 0 {name=l63 lab=(PT00,PT01,PT10,PT11)*2}
C {lab_pin.sym} 6420 160 0 0 {name=l64 lab=PT000,PT001,PT010,PT011,PT100,PT101,PT110,PT111}
C {lab_pin.sym} 6350 100 0 0 {name=l65 lab=4*(PHASE3,PHASE3B)}
C {lab_pin.sym} 7070 40 0 0 {name=l66 lab=(PT000,PT001,PT010,PT011)*2}
C {lab_pin.sym} 7070 160 0 0 {name=l67 lab=PT0000,PT0001,PT0010,PT0011,PT0100,PT0101,PT0110,PT0111}
C {lab_pin.sym} 7000 100 0 0 {name=l68 lab=4*(PHASE2,PHASE2B)}
C {lab_pin.sym} 7070 220 0 0 {name=l69 lab=(PT100,PT101,PT110,PT111)*2}
C {lab_pin.sym} 7070 340 0 0 {name=l70 lab=PT1000,PT1001,PT1010,PT1011,PT1100,PT1101,PT1110,PT1111}
C {lab_pin.sym} 7000 280 0 0 {name=l71 lab=4*(PHASE2,PHASE2B)}
C {lab_pin.sym} 7770 40 0 0 {name=l72 lab=(PT0000,PT0001,PT0010,PT0011)*2}
C {lab_pin.sym} 7770 160 0 0 {name=l73 lab=PT00000,PT00001,PT00010,PT00011,PT00100,PT00101,PT00110,PT00111}
C {lab_pin.sym} 7700 100 0 0 {name=l74 lab=4*(PHASE1,PHASE1B)}
C {lab_pin.sym} 7770 220 0 0 {name=l75 lab=(PT0100,PT0101,PT0110,PT0111)*2}
C {lab_pin.sym} 7770 340 0 0 {name=l76 lab=PT01000,PT01001,PT01010,PT01011,PT01100,PT01101,PT01110,PT01111}
C {lab_pin.sym} 7700 280 0 0 {name=l77 lab=4*(PHASE1,PHASE1B)}
C {lab_pin.sym} 7770 400 0 0 {name=l78 lab=(PT1000,PT1001,PT1010,PT1011)*2}
C {lab_pin.sym} 7770 520 0 0 {name=l79 lab=PT10000,PT10001,PT10010,PT10011,PT10100,PT10101,PT10110,PT10111}
C {lab_pin.sym} 7700 460 0 0 {name=l80 lab=4*(PHASE1,PHASE1B)}
C {lab_pin.sym} 7770 580 0 0 {name=l81 lab=(PT1100,PT1101,PT1110,PT1111)*2}
C {lab_pin.sym} 7770 700 0 0 {name=l82 lab=PT11000,PT11001,PT11010,PT11011,PT11100,PT11101,PT11110,PT11111}
C {lab_pin.sym} 7700 640 0 0 {name=l83 lab=4*(PHASE1,PHASE1B)}
C {lab_pin.sym} 8470 40 0 0 {name=l84 lab=(PT00000,PT00001,PT00010,PT00011)*2}
C {lab_pin.sym} 8470 160 0 0 {name=l85 lab=SF_FT[0..7]}
C {lab_pin.sym} 8400 100 0 0 {name=l86 lab=4*(PHASE0,PHASE0B)}
C {lab_pin.sym} 8470 220 0 0 {name=l87 lab=(PT00100,PT00101,PT00110,PT00111)*2}
C {lab_pin.sym} 8470 340 0 0 {name=l88 lab=SF_FT[8..15]}
C {lab_pin.sym} 8400 280 0 0 {name=l89 lab=4*(PHASE0,PHASE0B)}
C {lab_pin.sym} 8470 400 0 0 {name=l90 lab=(PT01000,PT01001,PT01010,PT01011)*2}
C {lab_pin.sym} 8470 520 0 0 {name=l91 lab=SF_FT[16..23]}
C {lab_pin.sym} 8400 460 0 0 {name=l92 lab=4*(PHASE0,PHASE0B)}
C {lab_pin.sym} 8470 580 0 0 {name=l93 lab=(PT01100,PT01101,PT01110,PT01111)*2}
C {lab_pin.sym} 8470 700 0 0 {name=l94 lab=SF_FT[24..31]}
C {lab_pin.sym} 8400 640 0 0 {name=l95 lab=4*(PHASE0,PHASE0B)}
C {lab_pin.sym} 9170 40 0 0 {name=l96 lab=(PT10000,PT10001,PT10010,PT10011)*2}
C {lab_pin.sym} 9170 160 0 0 {name=l97 lab=SF_FT[32..39]}
C {lab_pin.sym} 9100 100 0 0 {name=l98 lab=4*(PHASE0,PHASE0B)}
C {lab_pin.sym} 9170 220 0 0 {name=l99 lab=(PT10100,PT10101,PT10110,PT10111)*2}
C {lab_pin.sym} 9170 340 0 0 {name=l100 lab=SF_FT[40..47]}
C {lab_pin.sym} 9100 280 0 0 {name=l101 lab=4*(PHASE0,PHASE0B)}
C {lab_pin.sym} 9170 400 0 0 {name=l102 lab=(PT11000,PT11001,PT11010,PT11011)*2}
C {lab_pin.sym} 9170 520 0 0 {name=l103 lab=SF_FT[48..55]}
C {lab_pin.sym} 9100 460 0 0 {name=l104 lab=4*(PHASE0,PHASE0B)}
C {lab_pin.sym} 9170 580 0 0 {name=l105 lab=(PT11100,PT11101,PT11110,PT11111)*2}
C {lab_pin.sym} 9170 700 0 0 {name=l106 lab=SF_FT[56..63]}
C {lab_pin.sym} 9100 640 0 0 {name=l107 lab=4*(PHASE0,PHASE0B)}
