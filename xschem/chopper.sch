v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Choppers: clock phases, input switches and output switches} -2300 -700 0 0 0.4 0.4 {}
T {clock buffers, delay and non-overlap} -2040 -620 0 0 0.2 0.2 {}
T {input switches, in series with a gate only} 900 180 0 0 0.2 0.2 {}
T {output switches, Ron near 1 kohm, small charge} 2200 180 0 0 0.2 0.2 {}
T {wire load estimates} 900 940 0 0 0.2 0.2 {}
N -2300 -500 4450 -500 {lab=VDD}
N -2300 900 4450 900 {lab=VSS}
N -2300 -150 -2040 -150 {lab=CHOP}
N -2200 -150 -2200 820 {lab=CHOP}
N -2200 880 -2200 900 {lab=VSS}
N -1980 -350 -1980 -380 {lab=VDD}
N -1980 -380 -1980 -500 {lab=VDD}
N -1980 350 -1980 380 {lab=VSS}
N -1980 380 -1980 900 {lab=VSS}
N -1980 -320 -1980 320 {lab=CB}
N -2040 -350 -2040 350 {lab=CHOP}
N -2040 -350 -2020 -350 {lab=CHOP}
N -2040 350 -2020 350 {lab=CHOP}
N -1980 -120 -1790 -120 {lab=CB}
N -1730 -350 -1730 -380 {lab=VDD}
N -1730 -380 -1730 -500 {lab=VDD}
N -1730 350 -1730 380 {lab=VSS}
N -1730 380 -1730 900 {lab=VSS}
N -1730 -320 -1730 320 {lab=CH}
N -1790 -350 -1790 350 {lab=CB}
N -1790 -350 -1770 -350 {lab=CB}
N -1790 350 -1770 350 {lab=CB}
N -1790 -120 -1540 -120 {lab=CB}
N -1730 -90 -790 -90 {lab=CH}
N -1480 -350 -1480 -380 {lab=VDD}
N -1480 -380 -1480 -500 {lab=VDD}
N -1480 350 -1480 380 {lab=VSS}
N -1480 380 -1480 900 {lab=VSS}
N -1480 -320 -1480 320 {lab=DS}
N -1540 -350 -1540 350 {lab=CB}
N -1540 -350 -1520 -350 {lab=CB}
N -1540 350 -1520 350 {lab=CB}
N -1540 -120 1690 -120 {lab=CB}
N -1480 -60 -1290 -60 {lab=DS}
N -1380 -60 -1380 390 {lab=DS}
N -1380 450 -1380 900 {lab=VSS}
N -1230 -350 -1230 -380 {lab=VDD}
N -1230 -380 -1230 -500 {lab=VDD}
N -1230 350 -1230 380 {lab=VSS}
N -1230 380 -1230 900 {lab=VSS}
N -1230 -320 -1230 320 {lab=DB}
N -1290 -350 -1290 350 {lab=DS}
N -1290 -350 -1270 -350 {lab=DS}
N -1290 350 -1270 350 {lab=DS}
N -1230 -30 -1040 -30 {lab=DB}
N -980 -350 -980 -380 {lab=VDD}
N -980 -380 -980 -500 {lab=VDD}
N -980 350 -980 380 {lab=VSS}
N -980 380 -980 900 {lab=VSS}
N -980 -320 -980 320 {lab=CHD}
N -1040 -350 -1040 350 {lab=DB}
N -1040 -350 -1020 -350 {lab=DB}
N -1040 350 -1020 350 {lab=DB}
N -980 0 -810 0 {lab=CHD}
N -730 -350 -730 -380 {lab=VDD}
N -730 -380 -730 -500 {lab=VDD}
N -580 -350 -580 -380 {lab=VDD}
N -580 -380 -580 -500 {lab=VDD}
N -730 -320 -730 200 {lab=SON}
N -580 -320 -580 -280 {lab=SON}
N -580 -280 -730 -280 {lab=SON}
N -730 260 -730 320 {lab=NS}
N -730 230 -660 230 {lab=VSS}
N -660 230 -660 900 {lab=VSS}
N -730 350 -730 380 {lab=VSS}
N -730 380 -730 900 {lab=VSS}
N -790 -350 -790 230 {lab=CH}
N -790 -350 -770 -350 {lab=CH}
N -790 230 -770 230 {lab=CH}
N -790 -90 -170 -90 {lab=CH}
N -810 0 -810 350 {lab=CHD}
N -810 350 -770 350 {lab=CHD}
N -810 0 -640 0 {lab=CHD}
N -640 0 -640 -350 {lab=CHD}
N -640 -350 -620 -350 {lab=CHD}
N -640 0 -140 0 {lab=CHD}
N -730 30 -390 30 {lab=SON}
N -330 -350 -330 -380 {lab=VDD}
N -330 -380 -330 -500 {lab=VDD}
N -330 350 -330 380 {lab=VSS}
N -330 380 -330 900 {lab=VSS}
N -330 -320 -330 320 {lab=SOFF}
N -390 -350 -390 350 {lab=SON}
N -390 -350 -370 -350 {lab=SON}
N -390 350 -370 350 {lab=SON}
N -390 30 3720 30 {lab=SON}
N -330 60 3740 60 {lab=SOFF}
N -80 -350 -80 -380 {lab=VDD}
N -80 -380 -80 -500 {lab=VDD}
N -80 -320 -80 -260 {lab=PS}
N -80 -230 20 -230 {lab=VDD}
N 20 -230 20 -500 {lab=VDD}
N -80 -200 -80 320 {lab=XOFF}
N 70 320 70 280 {lab=XOFF}
N 70 280 -80 280 {lab=XOFF}
N -80 350 -80 380 {lab=VSS}
N -80 380 -80 900 {lab=VSS}
N 70 350 70 380 {lab=VSS}
N 70 380 70 900 {lab=VSS}
N -170 -90 -170 -350 {lab=CH}
N -170 -350 -120 -350 {lab=CH}
N -170 -90 -170 350 {lab=CH}
N -170 350 -120 350 {lab=CH}
N -140 0 -140 -230 {lab=CHD}
N -140 -230 -120 -230 {lab=CHD}
N 10 0 10 350 {lab=CHD}
N 10 350 30 350 {lab=CHD}
N -170 -90 1670 -90 {lab=CH}
N -140 0 10 0 {lab=CHD}
N -80 90 260 90 {lab=XOFF}
N 320 -350 320 -380 {lab=VDD}
N 320 -380 320 -500 {lab=VDD}
N 320 350 320 380 {lab=VSS}
N 320 380 320 900 {lab=VSS}
N 320 -320 320 320 {lab=XON}
N 260 -350 260 350 {lab=XOFF}
N 260 -350 280 -350 {lab=XOFF}
N 260 350 280 350 {lab=XOFF}
N 260 90 3990 90 {lab=XOFF}
N 320 120 3970 120 {lab=XON}
N 970 290 970 410 {lab=INP}
N 1030 290 1030 410 {lab=VIP}
N 1000 290 1000 -500 {lab=VDD}
N 1000 410 1000 900 {lab=VSS}
N 1000 330 940 330 {lab=CH}
N 940 330 940 -90 {lab=CH}
N 1000 370 920 370 {lab=CB}
N 920 370 920 -120 {lab=CB}
N 970 410 970 480 {lab=INP}
N 1030 410 1030 680 {lab=VIP}
N 1220 290 1220 410 {lab=INP}
N 1280 290 1280 410 {lab=VIN}
N 1250 290 1250 -500 {lab=VDD}
N 1250 410 1250 900 {lab=VSS}
N 1250 330 1190 330 {lab=CB}
N 1190 330 1190 -120 {lab=CB}
N 1250 370 1170 370 {lab=CH}
N 1170 370 1170 -90 {lab=CH}
N 1220 410 1220 480 {lab=INP}
N 1280 410 1280 720 {lab=VIN}
N 1470 290 1470 410 {lab=INN}
N 1530 290 1530 410 {lab=VIN}
N 1500 290 1500 -500 {lab=VDD}
N 1500 410 1500 900 {lab=VSS}
N 1500 330 1440 330 {lab=CH}
N 1440 330 1440 -90 {lab=CH}
N 1500 370 1420 370 {lab=CB}
N 1420 370 1420 -120 {lab=CB}
N 1470 410 1470 520 {lab=INN}
N 1530 410 1530 720 {lab=VIN}
N 1720 290 1720 410 {lab=INN}
N 1780 290 1780 410 {lab=VIP}
N 1750 290 1750 -500 {lab=VDD}
N 1750 410 1750 900 {lab=VSS}
N 1750 330 1690 330 {lab=CB}
N 1690 330 1690 -120 {lab=CB}
N 1750 370 1670 370 {lab=CH}
N 1670 370 1670 -90 {lab=CH}
N 1720 410 1720 520 {lab=INN}
N 1780 410 1780 680 {lab=VIP}
N 850 480 1220 480 {lab=INP}
N 1360 520 1720 520 {lab=INN}
N 1030 680 1950 680 {lab=VIP}
N 1280 720 1950 720 {lab=VIN}
N 900 480 900 820 {lab=INP}
N 900 880 900 900 {lab=VSS}
N 1400 520 1400 820 {lab=INN}
N 1400 880 1400 900 {lab=VSS}
N 1860 680 1860 820 {lab=VIP}
N 1860 880 1860 900 {lab=VSS}
N 1620 720 1620 820 {lab=VIN}
N 1620 880 1620 900 {lab=VSS}
N 2270 290 2270 410 {lab=XSP}
N 2330 290 2330 410 {lab=ISP}
N 2300 290 2300 -500 {lab=VDD}
N 2300 410 2300 900 {lab=VSS}
N 2300 330 2240 330 {lab=SOFF}
N 2240 330 2240 60 {lab=SOFF}
N 2300 370 2220 370 {lab=SON}
N 2220 370 2220 30 {lab=SON}
N 2270 410 2270 480 {lab=XSP}
N 2330 410 2330 680 {lab=ISP}
N 2520 290 2520 410 {lab=XSP}
N 2580 290 2580 410 {lab=ISN}
N 2550 290 2550 -500 {lab=VDD}
N 2550 410 2550 900 {lab=VSS}
N 2550 330 2490 330 {lab=XOFF}
N 2490 330 2490 90 {lab=XOFF}
N 2550 370 2470 370 {lab=XON}
N 2470 370 2470 120 {lab=XON}
N 2520 410 2520 480 {lab=XSP}
N 2580 410 2580 720 {lab=ISN}
N 2770 290 2770 410 {lab=XSN}
N 2830 290 2830 410 {lab=ISN}
N 2800 290 2800 -500 {lab=VDD}
N 2800 410 2800 900 {lab=VSS}
N 2800 330 2740 330 {lab=SOFF}
N 2740 330 2740 60 {lab=SOFF}
N 2800 370 2720 370 {lab=SON}
N 2720 370 2720 30 {lab=SON}
N 2770 410 2770 520 {lab=XSN}
N 2830 410 2830 720 {lab=ISN}
N 3020 290 3020 410 {lab=XSN}
N 3080 290 3080 410 {lab=ISP}
N 3050 290 3050 -500 {lab=VDD}
N 3050 410 3050 900 {lab=VSS}
N 3050 330 2990 330 {lab=XOFF}
N 2990 330 2990 90 {lab=XOFF}
N 3050 370 2970 370 {lab=XON}
N 2970 370 2970 120 {lab=XON}
N 3020 410 3020 520 {lab=XSN}
N 3080 410 3080 680 {lab=ISP}
N 3270 290 3270 410 {lab=XCP}
N 3330 290 3330 410 {lab=IQP}
N 3300 290 3300 -500 {lab=VDD}
N 3300 410 3300 900 {lab=VSS}
N 3300 330 3240 330 {lab=SOFF}
N 3240 330 3240 60 {lab=SOFF}
N 3300 370 3220 370 {lab=SON}
N 3220 370 3220 30 {lab=SON}
N 3270 410 3270 560 {lab=XCP}
N 3330 410 3330 760 {lab=IQP}
N 3520 290 3520 410 {lab=XCP}
N 3580 290 3580 410 {lab=IQN}
N 3550 290 3550 -500 {lab=VDD}
N 3550 410 3550 900 {lab=VSS}
N 3550 330 3490 330 {lab=XOFF}
N 3490 330 3490 90 {lab=XOFF}
N 3550 370 3470 370 {lab=XON}
N 3470 370 3470 120 {lab=XON}
N 3520 410 3520 560 {lab=XCP}
N 3580 410 3580 800 {lab=IQN}
N 3770 290 3770 410 {lab=XCN}
N 3830 290 3830 410 {lab=IQN}
N 3800 290 3800 -500 {lab=VDD}
N 3800 410 3800 900 {lab=VSS}
N 3800 330 3740 330 {lab=SOFF}
N 3740 330 3740 60 {lab=SOFF}
N 3800 370 3720 370 {lab=SON}
N 3720 370 3720 30 {lab=SON}
N 3770 410 3770 600 {lab=XCN}
N 3830 410 3830 800 {lab=IQN}
N 4020 290 4020 410 {lab=XCN}
N 4080 290 4080 410 {lab=IQP}
N 4050 290 4050 -500 {lab=VDD}
N 4050 410 4050 900 {lab=VSS}
N 4050 330 3990 330 {lab=XOFF}
N 3990 330 3990 90 {lab=XOFF}
N 4050 370 3970 370 {lab=XON}
N 3970 370 3970 120 {lab=XON}
N 4020 410 4020 600 {lab=XCN}
N 4080 410 4080 760 {lab=IQP}
N 2150 480 2520 480 {lab=XSP}
N 2650 520 3020 520 {lab=XSN}
N 3150 560 3520 560 {lab=XCP}
N 3650 600 4020 600 {lab=XCN}
N 2330 680 4450 680 {lab=ISP}
N 2580 720 4450 720 {lab=ISN}
N 3330 760 4450 760 {lab=IQP}
N 3580 800 4450 800 {lab=IQN}
N 2200 480 2200 820 {lab=XSP}
N 2200 880 2200 900 {lab=VSS}
N 2700 520 2700 820 {lab=XSN}
N 2700 880 2700 900 {lab=VSS}
N 3200 560 3200 820 {lab=XCP}
N 3200 880 3200 900 {lab=VSS}
N 3700 600 3700 820 {lab=XCN}
N 3700 880 3700 900 {lab=VSS}
N 4150 680 4150 820 {lab=ISP}
N 4150 880 4150 900 {lab=VSS}
N 4220 720 4220 820 {lab=ISN}
N 4220 880 4220 900 {lab=VSS}
N 4290 760 4290 820 {lab=IQP}
N 4290 880 4290 900 {lab=VSS}
N 4360 800 4360 820 {lab=IQN}
N 4360 880 4360 900 {lab=VSS}
C {iopin.sym} -2300 -500 0 1 {name=p1 lab=VDD}
C {iopin.sym} -2300 900 0 1 {name=p2 lab=VSS}
C {iopin.sym} -2300 -150 0 1 {name=p3 lab=CHOP}
C {iopin.sym} 850 480 0 1 {name=p4 lab=INP}
C {iopin.sym} 1360 520 0 1 {name=p5 lab=INN}
C {iopin.sym} 1950 680 0 0 {name=p6 lab=VIP}
C {iopin.sym} 1950 720 0 0 {name=p7 lab=VIN}
C {iopin.sym} 2150 480 0 1 {name=p8 lab=XSP}
C {iopin.sym} 2650 520 0 1 {name=p9 lab=XSN}
C {iopin.sym} 3150 560 0 1 {name=p10 lab=XCP}
C {iopin.sym} 3650 600 0 1 {name=p11 lab=XCN}
C {iopin.sym} 4450 680 0 0 {name=p12 lab=ISP}
C {iopin.sym} 4450 720 0 0 {name=p13 lab=ISN}
C {iopin.sym} 4450 760 0 0 {name=p14 lab=IQP}
C {iopin.sym} 4450 800 0 0 {name=p15 lab=IQN}
C {sg13g2_pr/sg13_hv_pmos.sym} -2000 -350 0 0 {name=MPB1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -2000 350 0 0 {name=MNB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {minimum inverter} -1970 398 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1750 -350 0 0 {name=MPB2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -1750 350 0 0 {name=MNB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {minimum inverter} -1720 398 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1500 -350 0 0 {name=MPD1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -1500 350 0 0 {name=MND1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long L slows the edge} -1470 398 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1380 420 0 0 {name=CD model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
T {overlap near 10 ns} -1360 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1250 -350 0 0 {name=MPD2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -1250 350 0 0 {name=MND2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {minimum inverter} -1220 398 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 -350 0 0 {name=MPD3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 350 0 0 {name=MND3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {minimum inverter} -970 398 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -750 -350 0 0 {name=MPNA l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -350 0 0 {name=MPNB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {nand pull-ups} -570 -302 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -750 230 0 0 {name=MNNA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -750 350 0 0 {name=MNNB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {nand, stacked 2x} -720 398 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -350 -350 0 0 {name=MPS1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -350 350 0 0 {name=MNS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {minimum inverter} -320 398 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -350 0 0 {name=MPOA l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -230 0 0 {name=MPOB l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {nor, stacked 2x} -70 -182 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 350 0 0 {name=MNOA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 50 350 0 0 {name=MNOB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {nor pull-downs} 80 398 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -350 0 0 {name=MPX1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 350 0 0 {name=MNX1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {minimum inverter} 330 398 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 390 3 1 {name=MNIPP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 310 1 1 {name=MPIPP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 390 3 1 {name=MNINN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 310 1 1 {name=MPINN l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 390 3 1 {name=MNIPN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 310 1 1 {name=MPIPN l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 390 3 1 {name=MNINP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 310 1 1 {name=MPINP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 390 3 1 {name=MNSXSP l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 310 1 1 {name=MPSXSP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 390 3 1 {name=MNSXSN l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 310 1 1 {name=MPSXSN l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 390 3 1 {name=MNSXCP l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 310 1 1 {name=MPSXCP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 390 3 1 {name=MNSXCN l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 310 1 1 {name=MPSXCN l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2550 390 3 1 {name=MNXXSP l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2550 310 1 1 {name=MPXXSP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3050 390 3 1 {name=MNXXSN l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3050 310 1 1 {name=MPXXSN l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3550 390 3 1 {name=MNXXCP l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3550 310 1 1 {name=MPXXCP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 4050 390 3 1 {name=MNXXCN l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 4050 310 1 1 {name=MPXXCN l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {capa.sym} -2200 850 0 0 {name=CW0 value=50f}
C {capa.sym} 900 850 0 0 {name=CW1 value=50f}
C {capa.sym} 1400 850 0 0 {name=CW2 value=50f}
C {capa.sym} 1860 850 0 0 {name=CW3 value=50f}
C {capa.sym} 1620 850 0 0 {name=CW4 value=50f}
C {capa.sym} 2200 850 0 0 {name=CW5 value=50f}
C {capa.sym} 2700 850 0 0 {name=CW6 value=50f}
C {capa.sym} 3200 850 0 0 {name=CW7 value=50f}
C {capa.sym} 3700 850 0 0 {name=CW8 value=50f}
C {capa.sym} 4150 850 0 0 {name=CW9 value=50f}
C {capa.sym} 4220 850 0 0 {name=CW10 value=50f}
C {capa.sym} 4290 850 0 0 {name=CW11 value=50f}
C {capa.sym} 4360 850 0 0 {name=CW12 value=50f}
C {lab_wire.sym} -1900 -120 0 0 {name=l1 lab=CB}
C {lab_wire.sym} -1650 -90 0 0 {name=l2 lab=CH}
C {lab_wire.sym} -1420 -60 0 0 {name=l3 lab=DS}
C {lab_wire.sym} -1150 -30 0 0 {name=l4 lab=DB}
C {lab_wire.sym} -900 0 0 0 {name=l5 lab=CHD}
C {lab_wire.sym} -730 290 0 0 {name=l6 lab=NS}
C {lab_wire.sym} -500 30 0 0 {name=l7 lab=SON}
C {lab_wire.sym} -250 60 0 0 {name=l8 lab=SOFF}
C {lab_wire.sym} -80 -290 0 0 {name=l9 lab=PS}
C {lab_wire.sym} 200 90 0 0 {name=l10 lab=XOFF}
C {lab_wire.sym} 400 120 0 0 {name=l11 lab=XON}
