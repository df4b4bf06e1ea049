v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Shaper cascodes, their gate bias and the tail clamps} -1300 -820 0 0 0.4 0.4 {}
T {cascode gate follows the mean emitter, not the ramp} -1300 -780 0 0 0.2 0.2 {}
T {clamps reference the middle taps of the ladders} -1300 -760 0 0 0.2 0.2 {}
T {ramp pins unused, kept for port order} -1300 -740 0 0 0.2 0.2 {}
N -1300 -700 3140 -700 {lab=VDD}
N -1300 600 3140 600 {lab=VSS}
N -1300 380 -1150 380 {lab=RAMPN}
N -1150 380 -1150 410 {lab=RAMPN}
N -1150 470 -1150 600 {lab=VSS}
N -1300 440 -1220 440 {lab=RAMPP}
N -1220 440 -1220 470 {lab=RAMPP}
N -1220 530 -1220 600 {lab=VSS}
N -1300 160 -880 160 {lab=IB_CAS}
N -1100 160 -1100 200 {lab=IB_CAS}
N -1100 260 -1100 600 {lab=VSS}
N -880 270 -880 160 {lab=IB_CAS}
N -940 300 -920 300 {lab=IB_CAS}
N -940 300 -940 160 {lab=IB_CAS}
N -880 300 -880 330 {lab=VSS}
N -880 330 -880 600 {lab=VSS}
N -940 300 -940 380 {lab=IB_CAS}
N -940 380 -540 380 {lab=IB_CAS}
N -740 380 -740 300 {lab=IB_CAS}
N -740 300 -720 300 {lab=IB_CAS}
N -540 380 -540 300 {lab=IB_CAS}
N -540 300 -520 300 {lab=IB_CAS}
N -680 300 -680 330 {lab=VSS}
N -680 330 -680 600 {lab=VSS}
N -480 300 -480 330 {lab=VSS}
N -480 330 -480 600 {lab=VSS}
N -680 -560 -680 -590 {lab=VDD}
N -680 -590 -680 -700 {lab=VDD}
N -680 -530 -680 270 {lab=PB}
N -760 -480 -680 -480 {lab=PB}
N -760 -480 -760 -560 {lab=PB}
N -760 -560 -720 -560 {lab=PB}
N -760 -560 -760 -640 {lab=PB}
N -760 -640 1260 -640 {lab=PB}
N -280 -560 -280 -590 {lab=VDD}
N -280 -590 -280 -700 {lab=VDD}
N -340 -640 -340 -560 {lab=PB}
N -340 -560 -320 -560 {lab=PB}
N -280 -530 -280 -440 {lab=FM}
N -280 -320 -280 -350 {lab=FM}
N -280 -350 -280 -440 {lab=FM}
N -280 -440 1020 -440 {lab=FM}
N -280 -290 -280 200 {lab=BOT}
N -280 200 -480 200 {lab=BOT}
N -480 200 -480 270 {lab=BOT}
N -340 -240 -280 -240 {lab=BOT}
N -340 -240 -340 -320 {lab=BOT}
N -340 -320 -320 -320 {lab=BOT}
N -380 200 -380 240 {lab=BOT}
N 120 -300 120 -330 {lab=FM}
N 120 -330 120 -440 {lab=FM}
N 60 -180 60 -300 {lab=TSA}
N 60 -300 80 -300 {lab=TSA}
N 120 -270 120 600 {lab=VSS}
N -200 -180 60 -180 {lab=TSA}
N -30 -180 -30 120 {lab=TSA}
N -30 150 -30 120 {lab=TSA}
N -30 180 -30 600 {lab=VSS}
N -90 300 -90 150 {lab=SMID}
N -90 150 -70 150 {lab=SMID}
N -30 -20 70 -20 {lab=TSA}
N 70 -20 70 -10 {lab=TSA}
N 70 50 70 600 {lab=VSS}
N 420 -300 420 -330 {lab=FM}
N 420 -330 420 -440 {lab=FM}
N 360 -140 360 -300 {lab=TSB}
N 360 -300 380 -300 {lab=TSB}
N 420 -270 420 600 {lab=VSS}
N -200 -140 360 -140 {lab=TSB}
N 270 -140 270 120 {lab=TSB}
N 270 150 270 120 {lab=TSB}
N 270 180 270 600 {lab=VSS}
N 210 300 210 150 {lab=SMID}
N 210 150 230 150 {lab=SMID}
N 270 -20 370 -20 {lab=TSB}
N 370 -20 370 -10 {lab=TSB}
N 370 50 370 600 {lab=VSS}
N 720 -300 720 -330 {lab=FM}
N 720 -330 720 -440 {lab=FM}
N 660 -100 660 -300 {lab=TCA}
N 660 -300 680 -300 {lab=TCA}
N 720 -270 720 600 {lab=VSS}
N -200 -100 660 -100 {lab=TCA}
N 570 -100 570 120 {lab=TCA}
N 570 150 570 120 {lab=TCA}
N 570 180 570 600 {lab=VSS}
N 510 340 510 150 {lab=CMID}
N 510 150 530 150 {lab=CMID}
N 570 -20 670 -20 {lab=TCA}
N 670 -20 670 -10 {lab=TCA}
N 670 50 670 600 {lab=VSS}
N 1020 -300 1020 -330 {lab=FM}
N 1020 -330 1020 -440 {lab=FM}
N 960 -60 960 -300 {lab=TCB}
N 960 -300 980 -300 {lab=TCB}
N 1020 -270 1020 600 {lab=VSS}
N -200 -60 960 -60 {lab=TCB}
N 870 -60 870 120 {lab=TCB}
N 870 150 870 120 {lab=TCB}
N 870 180 870 600 {lab=VSS}
N 810 340 810 150 {lab=CMID}
N 810 150 830 150 {lab=CMID}
N 870 -20 970 -20 {lab=TCB}
N 970 -20 970 -10 {lab=TCB}
N 970 50 970 600 {lab=VSS}
N -200 300 210 300 {lab=SMID}
N -200 340 810 340 {lab=CMID}
N -170 340 -170 370 {lab=CMID}
N -170 430 -170 600 {lab=VSS}
N -110 300 -110 370 {lab=SMID}
N -110 430 -110 600 {lab=VSS}
N 1260 -640 1260 -560 {lab=PB}
N 1260 -560 1280 -560 {lab=PB}
N 1320 -560 1320 -590 {lab=VDD}
N 1320 -590 1320 -700 {lab=VDD}
N 1320 -530 1320 -330 {lab=GC}
N 1240 -420 1320 -420 {lab=GC}
N 1240 -420 1240 -300 {lab=GC}
N 1240 -300 1280 -300 {lab=GC}
N 1320 -270 1320 -230 {lab=TOP}
N 1320 -170 1320 -120 {lab=DIODE}
N 1320 -490 1420 -490 {lab=GC}
N 1420 -490 1420 -470 {lab=GC}
N 1420 -410 1420 600 {lab=VSS}
N 1320 -300 1420 -300 {lab=VSS}
N 1320 -380 2860 -380 {lab=GC}
N 1640 -550 2160 -550 {lab=CMS}
N 1640 -520 2860 -520 {lab=CMC}
N 1690 -550 1690 -500 {lab=CMS}
N 1690 -440 1690 600 {lab=VSS}
N 1740 -520 1740 -500 {lab=CMC}
N 1740 -440 1740 600 {lab=VSS}
N 1870 -640 1870 -700 {lab=VDD}
N 1870 -580 1870 -490 {lab=QS1}
N 1810 -550 1810 -460 {lab=CMS}
N 1810 -460 1830 -460 {lab=CMS}
N 1870 -460 1980 -460 {lab=VDD}
N 1980 -460 1980 -700 {lab=VDD}
N 1870 -430 1870 -280 {lab=XSP}
N 1870 -360 2090 -360 {lab=XSP}
N 2050 -360 2050 -340 {lab=XSP}
N 2050 -280 2050 600 {lab=VSS}
N 1810 -380 1810 -250 {lab=GC}
N 1810 -250 1830 -250 {lab=GC}
N 1870 -250 2000 -250 {lab=VSS}
N 2000 -250 2000 600 {lab=VSS}
N 1870 -220 1870 60 {lab=SP}
N 1870 20 1920 20 {lab=SP}
N 1920 20 1920 50 {lab=SP}
N 1920 110 1920 600 {lab=VSS}
N 2220 -640 2220 -700 {lab=VDD}
N 2220 -580 2220 -490 {lab=QS2}
N 2160 -550 2160 -460 {lab=CMS}
N 2160 -460 2180 -460 {lab=CMS}
N 2220 -460 2330 -460 {lab=VDD}
N 2330 -460 2330 -700 {lab=VDD}
N 2220 -430 2220 -280 {lab=XSN}
N 2220 -360 2440 -360 {lab=XSN}
N 2400 -360 2400 -340 {lab=XSN}
N 2400 -280 2400 600 {lab=VSS}
N 2160 -380 2160 -250 {lab=GC}
N 2160 -250 2180 -250 {lab=GC}
N 2220 -250 2350 -250 {lab=VSS}
N 2350 -250 2350 600 {lab=VSS}
N 2220 -220 2220 60 {lab=SN}
N 2220 20 2270 20 {lab=SN}
N 2270 20 2270 50 {lab=SN}
N 2270 110 2270 600 {lab=VSS}
N 2570 -640 2570 -700 {lab=VDD}
N 2570 -580 2570 -490 {lab=QS3}
N 2510 -520 2510 -460 {lab=CMC}
N 2510 -460 2530 -460 {lab=CMC}
N 2570 -460 2680 -460 {lab=VDD}
N 2680 -460 2680 -700 {lab=VDD}
N 2570 -430 2570 -280 {lab=XCP}
N 2570 -360 2790 -360 {lab=XCP}
N 2750 -360 2750 -340 {lab=XCP}
N 2750 -280 2750 600 {lab=VSS}
N 2510 -380 2510 -250 {lab=GC}
N 2510 -250 2530 -250 {lab=GC}
N 2570 -250 2700 -250 {lab=VSS}
N 2700 -250 2700 600 {lab=VSS}
N 2570 -220 2570 60 {lab=CP}
N 2570 20 2620 20 {lab=CP}
N 2620 20 2620 50 {lab=CP}
N 2620 110 2620 600 {lab=VSS}
N 2920 -640 2920 -700 {lab=VDD}
N 2920 -580 2920 -490 {lab=QS4}
N 2860 -520 2860 -460 {lab=CMC}
N 2860 -460 2880 -460 {lab=CMC}
N 2920 -460 3030 -460 {lab=VDD}
N 3030 -460 3030 -700 {lab=VDD}
N 2920 -430 2920 -280 {lab=XCN}
N 2920 -360 3140 -360 {lab=XCN}
N 3100 -360 3100 -340 {lab=XCN}
N 3100 -280 3100 600 {lab=VSS}
N 2860 -380 2860 -250 {lab=GC}
N 2860 -250 2880 -250 {lab=GC}
N 2920 -250 3050 -250 {lab=VSS}
N 3050 -250 3050 600 {lab=VSS}
N 2920 -220 2920 60 {lab=CN}
N 2920 20 2970 20 {lab=CN}
N 2970 20 2970 50 {lab=CN}
N 2970 110 2970 600 {lab=VSS}
C {iopin.sym} -1300 -700 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1300 600 0 1 {name=p2 lab=VSS}
C {iopin.sym} -1300 440 0 1 {name=p3 lab=RAMPP}
C {iopin.sym} -1300 380 0 1 {name=p4 lab=RAMPN}
C {iopin.sym} -1300 160 0 1 {name=p5 lab=IB_CAS}
C {iopin.sym} 1870 60 1 0 {name=p6 lab=SP}
C {iopin.sym} 2220 60 1 0 {name=p7 lab=SN}
C {iopin.sym} 2570 60 1 0 {name=p8 lab=CP}
C {iopin.sym} 2920 60 1 0 {name=p9 lab=CN}
C {iopin.sym} 2090 -360 0 0 {name=p10 lab=XSP}
C {iopin.sym} 2440 -360 0 0 {name=p11 lab=XSN}
C {iopin.sym} 2790 -360 0 0 {name=p12 lab=XCP}
C {iopin.sym} 3140 -360 0 0 {name=p13 lab=XCN}
C {iopin.sym} 1640 -550 0 1 {name=p14 lab=CMS}
C {iopin.sym} 1640 -520 0 1 {name=p15 lab=CMC}
C {iopin.sym} -200 -180 0 1 {name=p16 lab=TSA}
C {iopin.sym} -200 -140 0 1 {name=p17 lab=TSB}
C {iopin.sym} -200 -100 0 1 {name=p18 lab=TCA}
C {iopin.sym} -200 -60 0 1 {name=p19 lab=TCB}
C {iopin.sym} -200 300 0 1 {name=p20 lab=SMID}
C {iopin.sym} -200 340 0 1 {name=p21 lab=CMID}
C {iopin.sym} 1320 -120 1 0 {name=p22 lab=DIODE}
C {iopin.sym} -380 240 1 0 {name=p23 lab=BOT}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 300 0 0 {name=MB0 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {10 uA diode, long against CLM} -870 348 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 300 0 0 {name=MS1 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {10 uA, chain plus ML} -470 348 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 300 0 0 {name=MS2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {5 uA to the PMOS mirror} -670 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -560 0 0 {name=MP1 l=2u w=160u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=54.4p ad=54.4p ps=320.68u pd=320.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {mirror diode, 5 uA} -670 -512 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -560 0 0 {name=MP2 l=2u w=160u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=54.4p ad=54.4p ps=320.68u pd=320.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {5 uA chain, W/L 80 for low Vdsat at GC} 1330 -512 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -560 0 0 {name=MP[3..4] l=2u w=160u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=54.4p ad=54.4p ps=320.68u pd=320.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {2 x 5 uA into FM} -270 -512 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -300 0 0 {name=MF1 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {follower, 1.25 uA} 130 -252 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MF2 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {follower, 1.25 uA} 430 -252 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=MF3 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {follower, 1.25 uA} 730 -252 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MF4 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {follower, 1.25 uA} 1030 -252 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -320 0 0 {name=ML[1..4] l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {undo the follower Vsg, 1.25 uA each} -270 -272 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 -200 0 0 {name=RO1 w=1e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {link to the offset diode, kept for the mismatch order} 1350 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -300 0 0 {name=MU1 l=0.6u w=15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=5.1p ad=5.1p ps=30.68u pd=30.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {cascode replica, quarter current} 1440 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1420 -440 0 0 {name=CG1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF holds the cascode gates} 1440 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1850 -250 0 0 {name=MN1 l=0.6u w=60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=20.4p ad=20.4p ps=120.68u pd=120.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {wide, short: gate headroom} 1880 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -250 0 0 {name=MN2 l=0.6u w=60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=20.4p ad=20.4p ps=120.68u pd=120.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches MN1} 2230 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2550 -250 0 0 {name=MN3 l=0.6u w=60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=20.4p ad=20.4p ps=120.68u pd=120.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches MN1} 2580 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -250 0 0 {name=MN4 l=0.6u w=60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=20.4p ad=20.4p ps=120.68u pd=120.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches MN1} 2930 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1850 -460 0 0 {name=MQ1 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {24 uA, low Vov for headroom} 1880 -412 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1870 -610 0 0 {name=RQ1 w=1e-6 l=9.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {2.5 kohm, matching} 1990 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -460 0 0 {name=MQ2 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches MQ1} 2230 -412 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2220 -610 0 0 {name=RQ2 w=1e-6 l=9.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {matches RQ1} 2340 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2550 -460 0 0 {name=MQ3 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches MQ1} 2580 -412 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2570 -610 0 0 {name=RQ3 w=1e-6 l=9.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {matches RQ1} 2690 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -460 0 0 {name=MQ4 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches MQ1} 2930 -412 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2920 -610 0 0 {name=RQ4 w=1e-6 l=9.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {matches RQ1} 3040 -620 0 0 0.2 0.2 {}
C {capa.sym} -1220 500 0 0 {name=CW1 value=50f}
C {capa.sym} -1150 440 0 0 {name=CW2 value=50f}
C {capa.sym} -1100 230 0 0 {name=CW3 value=50f}
C {capa.sym} 1920 80 0 0 {name=CW4 value=50f}
C {capa.sym} 2270 80 0 0 {name=CW5 value=50f}
C {capa.sym} 2620 80 0 0 {name=CW6 value=50f}
C {capa.sym} 2970 80 0 0 {name=CW7 value=50f}
C {capa.sym} 2050 -310 0 0 {name=CW8 value=50f}
C {capa.sym} 2400 -310 0 0 {name=CW9 value=50f}
C {capa.sym} 2750 -310 0 0 {name=CW10 value=50f}
C {capa.sym} 3100 -310 0 0 {name=CW11 value=50f}
C {capa.sym} 1690 -470 0 0 {name=CW12 value=50f}
C {capa.sym} 1740 -470 0 0 {name=CW13 value=50f}
C {capa.sym} 70 20 0 0 {name=CW14 value=50f}
C {capa.sym} 370 20 0 0 {name=CW15 value=50f}
C {capa.sym} 670 20 0 0 {name=CW16 value=50f}
C {capa.sym} 970 20 0 0 {name=CW17 value=50f}
T {wire load estimates at every port} 1930 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -50 150 0 0 {name=MK1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {tail clamp, sinks 20 uA,} -20 200 0 0 0.2 0.2 {}
T {off by Vbe + Vtp} -20 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 150 0 0 {name=MK2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches MK1} 280 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 150 0 0 {name=MK3 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches MK1} 580 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 150 0 0 {name=MK4 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches MK1} 880 200 0 0 0.2 0.2 {}
C {capa.sym} -110 400 0 0 {name=CW18 value=50f}
C {capa.sym} -170 400 0 0 {name=CW19 value=50f}
C {lab_wire.sym} -680 -200 0 0 {name=l1 lab=PB}
C {lab_wire.sym} 500 -440 0 0 {name=l2 lab=FM}
C {lab_wire.sym} -380 200 0 0 {name=l3 lab=BOT}
C {lab_wire.sym} 1320 -450 0 0 {name=l4 lab=GC}
C {lab_wire.sym} 1320 -250 0 0 {name=l5 lab=TOP}
C {lab_wire.sym} 1870 -570 0 0 {name=l6 lab=QS1}
C {lab_wire.sym} 2220 -570 0 0 {name=l7 lab=QS2}
C {lab_wire.sym} 2570 -570 0 0 {name=l8 lab=QS3}
C {lab_wire.sym} 2920 -570 0 0 {name=l9 lab=QS4}
