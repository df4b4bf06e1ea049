v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {I/V amplifier, two-stage fully differential with CMFB and input common-mode sense} -1200 -840 0 0 0.4 0.4 {}
T {feedback} -1040 -20 0 0 0.2 0.2 {}
T {input common-mode sense} -460 -640 0 0 0.2 0.2 {}
T {output common-mode sense} 1480 190 0 0 0.2 0.2 {}
T {CMFB} 2160 -640 0 0 0.2 0.2 {}
N -1200 -700 2600 -700 {lab=VDD}
N -1200 700 2600 700 {lab=VSS}
N -1200 380 -980 380 {lab=IB}
N -980 470 -980 380 {lab=IB}
N -1040 500 -1020 500 {lab=IB}
N -1040 500 -1040 380 {lab=IB}
N -1040 500 -1040 600 {lab=IB}
N -1040 600 2260 600 {lab=IB}
N -980 500 -980 530 {lab=VSS}
N -980 530 -980 700 {lab=VSS}
N -1080 380 -1080 410 {lab=IB}
N -1080 470 -1080 700 {lab=VSS}
N -1200 40 -800 40 {lab=FBP}
N -1200 100 360 100 {lab=INP}
N -1200 200 -800 200 {lab=FBN}
N -1200 260 660 260 {lab=INN}
N -1140 100 -1140 130 {lab=INP}
N -1140 190 -1140 700 {lab=VSS}
N -680 260 -680 290 {lab=INN}
N -680 350 -680 700 {lab=VSS}
N -1200 -520 660 -520 {lab=CMI}
N -540 -480 -540 -700 {lab=VDD}
N -540 -420 -540 470 {lab=VREF}
N -600 600 -600 500 {lab=IB}
N -600 500 -580 500 {lab=IB}
N -540 500 -540 530 {lab=VSS}
N -540 530 -540 700 {lab=VSS}
N -440 100 -440 150 {lab=INP}
N -440 150 -420 150 {lab=INP}
N -540 230 -140 230 {lab=VREF}
N -290 230 -290 150 {lab=VREF}
N -290 150 -270 150 {lab=VREF}
N -140 230 -140 150 {lab=VREF}
N -140 150 -120 150 {lab=VREF}
N 10 260 10 150 {lab=INN}
N 10 150 30 150 {lab=INN}
N -380 180 -380 200 {lab=DT1}
N -380 200 -230 200 {lab=DT1}
N -230 180 -230 200 {lab=DT1}
N -260 200 -260 470 {lab=DT1}
N -80 180 -80 200 {lab=DT2}
N -80 200 70 200 {lab=DT2}
N 70 180 70 200 {lab=DT2}
N 40 200 40 470 {lab=DT2}
N -380 150 -350 150 {lab=VSS}
N -350 150 -350 700 {lab=VSS}
N -230 150 -200 150 {lab=VSS}
N -200 150 -200 700 {lab=VSS}
N -80 150 -50 150 {lab=VSS}
N -50 150 -50 700 {lab=VSS}
N 70 150 100 150 {lab=VSS}
N 100 150 100 700 {lab=VSS}
N -320 600 -320 500 {lab=IB}
N -320 500 -300 500 {lab=IB}
N -260 500 -260 530 {lab=VSS}
N -260 530 -260 700 {lab=VSS}
N -20 600 -20 500 {lab=IB}
N -20 500 0 500 {lab=IB}
N 40 500 40 530 {lab=VSS}
N 40 530 40 700 {lab=VSS}
N -380 -430 -380 -700 {lab=VDD}
N -380 -370 -380 -280 {lab=SX}
N -380 -220 -380 120 {lab=ICX}
N -440 -160 -380 -160 {lab=ICX}
N -440 -160 -440 -250 {lab=ICX}
N -440 -250 -420 -250 {lab=ICX}
N -380 -250 -340 -250 {lab=VDD}
N -340 -250 -340 -700 {lab=VDD}
N -380 -100 70 -100 {lab=ICX}
N 70 -100 70 120 {lab=ICX}
N -80 -430 -80 -700 {lab=VDD}
N -80 -370 -80 -280 {lab=SO}
N -80 -220 -80 120 {lab=ICO}
N -140 -160 -80 -160 {lab=ICO}
N -140 -160 -140 -250 {lab=ICO}
N -140 -250 -120 -250 {lab=ICO}
N -80 -250 -40 -250 {lab=VDD}
N -40 -250 -40 -700 {lab=VDD}
N -230 120 -230 -40 {lab=ICO}
N -230 -40 -80 -40 {lab=ICO}
N -80 0 200 0 {lab=ICO}
N 160 0 160 20 {lab=ICO}
N 160 80 160 700 {lab=VSS}
N 420 -370 420 120 {lab=S1N}
N 720 -370 720 120 {lab=S1P}
N 420 -400 420 -430 {lab=VDD}
N 420 -430 420 -700 {lab=VDD}
N 720 -400 720 -430 {lab=VDD}
N 720 -430 720 -700 {lab=VDD}
N 360 -520 360 -400 {lab=CMI}
N 360 -400 380 -400 {lab=CMI}
N 660 -520 660 -400 {lab=CMI}
N 660 -400 680 -400 {lab=CMI}
N 420 180 420 210 {lab=TAIL}
N 420 210 720 210 {lab=TAIL}
N 720 180 720 210 {lab=TAIL}
N 570 210 570 470 {lab=TAIL}
N 510 600 510 500 {lab=IB}
N 510 500 530 500 {lab=IB}
N 570 500 570 530 {lab=VSS}
N 570 530 570 700 {lab=VSS}
N 360 100 360 150 {lab=INP}
N 360 150 380 150 {lab=INP}
N 660 260 660 150 {lab=INN}
N 660 150 680 150 {lab=INN}
N 420 150 460 150 {lab=VSS}
N 460 150 460 700 {lab=VSS}
N 720 150 760 150 {lab=VSS}
N 760 150 760 700 {lab=VSS}
N 1020 -370 1020 470 {lab=OUTN}
N 1320 -370 1320 470 {lab=OUTP}
N 1020 -400 1020 -430 {lab=VDD}
N 1020 -430 1020 -700 {lab=VDD}
N 1320 -400 1320 -430 {lab=VDD}
N 1320 -430 1320 -700 {lab=VDD}
N 960 600 960 500 {lab=IB}
N 960 500 980 500 {lab=IB}
N 1020 500 1020 530 {lab=VSS}
N 1020 530 1020 700 {lab=VSS}
N 1260 600 1260 500 {lab=IB}
N 1260 500 1280 500 {lab=IB}
N 1320 500 1320 530 {lab=VSS}
N 1320 530 1320 700 {lab=VSS}
N 420 -300 940 -300 {lab=S1N}
N 940 -300 940 -400 {lab=S1N}
N 940 -400 980 -400 {lab=S1N}
N 720 -250 1240 -250 {lab=S1P}
N 1240 -250 1240 -400 {lab=S1P}
N 1240 -400 1280 -400 {lab=S1P}
N 420 -150 490 -150 {lab=S1N}
N 550 -150 870 -150 {lab=ZN}
N 930 -150 1020 -150 {lab=OUTN}
N 720 -50 790 -50 {lab=S1P}
N 850 -50 1170 -50 {lab=ZP}
N 1230 -50 1320 -50 {lab=OUTP}
N 1020 240 1900 240 {lab=OUTN}
N 1320 300 1900 300 {lab=OUTP}
N 1100 240 1100 270 {lab=OUTN}
N 1100 330 1100 700 {lab=VSS}
N 1400 300 1400 330 {lab=OUTP}
N 1400 390 1400 700 {lab=VSS}
N 1500 240 1500 350 {lab=OUTN}
N 1500 410 1500 440 {lab=OCM}
N 1600 300 1600 350 {lab=OUTP}
N 1600 410 1600 440 {lab=OCM}
N 1700 240 1700 350 {lab=OUTN}
N 1700 410 1700 440 {lab=OCM}
N 1800 300 1800 350 {lab=OUTP}
N 1800 410 1800 440 {lab=OCM}
N 1500 440 2360 440 {lab=OCM}
N 2020 -480 2020 -700 {lab=VDD}
N 2020 -420 2020 520 {lab=VCMR}
N 2020 580 2020 700 {lab=VSS}
N 2220 -370 2220 270 {lab=CMX}
N 2420 -370 2420 270 {lab=CMO}
N 2160 -300 2220 -300 {lab=CMX}
N 2160 -300 2160 -400 {lab=CMX}
N 2160 -400 2180 -400 {lab=CMX}
N 2360 -300 2420 -300 {lab=CMO}
N 2360 -300 2360 -400 {lab=CMO}
N 2360 -400 2380 -400 {lab=CMO}
N 2220 -400 2220 -430 {lab=VDD}
N 2220 -430 2220 -700 {lab=VDD}
N 2420 -400 2420 -430 {lab=VDD}
N 2420 -430 2420 -700 {lab=VDD}
N 2020 200 2140 200 {lab=VCMR}
N 2140 200 2140 300 {lab=VCMR}
N 2140 300 2180 300 {lab=VCMR}
N 2360 440 2360 300 {lab=OCM}
N 2360 300 2380 300 {lab=OCM}
N 2220 330 2220 360 {lab=CTAIL}
N 2220 360 2420 360 {lab=CTAIL}
N 2420 330 2420 360 {lab=CTAIL}
N 2320 360 2320 470 {lab=CTAIL}
N 2260 600 2260 500 {lab=IB}
N 2260 500 2280 500 {lab=IB}
N 2320 500 2320 530 {lab=VSS}
N 2320 530 2320 700 {lab=VSS}
N 2220 300 2250 300 {lab=VSS}
N 2250 300 2250 700 {lab=VSS}
N 2420 300 2460 300 {lab=VSS}
N 2460 300 2460 700 {lab=VSS}
N 2420 0 2600 0 {lab=CMO}
C {iopin.sym} -1200 -700 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1200 700 0 1 {name=p2 lab=VSS}
C {iopin.sym} -1200 380 0 1 {name=p3 lab=IB}
C {iopin.sym} -1200 100 0 1 {name=p4 lab=INP}
C {iopin.sym} -1200 260 0 1 {name=p5 lab=INN}
C {iopin.sym} 1900 300 0 0 {name=p6 lab=OUTP}
C {iopin.sym} 1900 240 0 0 {name=p7 lab=OUTN}
C {iopin.sym} -1200 40 0 1 {name=p8 lab=FBP}
C {iopin.sym} -1200 200 0 1 {name=p9 lab=FBN}
C {iopin.sym} 2600 0 0 0 {name=p10 lab=CMO}
C {iopin.sym} -1200 -520 0 1 {name=p11 lab=CMI}
C {iopin.sym} 200 0 0 0 {name=p12 lab=ICO}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 500 0 0 {name=MB0 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {bias diode, 10 uA unit} -970 548 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 500 0 0 {name=MT1 l=1u w=6.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.176p ad=2.176p ps=13.48u pd=13.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {8 uA per input device} 580 548 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 150 0 0 {name=M1 l=6u w=60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=20.4p ad=20.4p ps=120.68u pd=120.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {gm1 sets GBW with Cc,} 470 30 0 0 0.2 0.2 {}
T {360 um2 for 0.37 mV Vt sigma} 470 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 150 0 0 {name=M2 l=6u w=60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=20.4p ad=20.4p ps=120.68u pd=120.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches M1} 770 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=M3 l=6u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=8.16p ad=8.16p ps=48.68u pd=48.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {1.6x CMFB diode, 8 uA,} 430 -352 0 0 0.2 0.2 {}
T {0.38 mV Vt sigma} 430 -332 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -400 0 0 {name=M4 l=6u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=8.16p ad=8.16p ps=48.68u pd=48.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches M3} 730 -352 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -400 0 0 {name=M5 l=0.6u w=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=20.4p ad=20.4p ps=120.68u pd=120.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {gm2 near 1 mS, p2 past 2 GBW} 1330 -352 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=M6 l=0.6u w=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=20.4p ad=20.4p ps=120.68u pd=120.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches M5} 1030 -352 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 500 0 0 {name=M7 l=1u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=10.88p ad=10.88p ps=64.68u pd=64.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {80 uA, saturated to 0.25 V} 1330 548 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 500 0 0 {name=M8 l=1u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=10.88p ad=10.88p ps=64.68u pd=64.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches M7} 1030 548 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 -50 3 0 {name=RZ1 w=1e-6 l=7.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {2 kohm nulls the Miller zero} 780 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -50 3 0 {name=CC1 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
T {4.5 pF, 60 deg into 10 pF} 1130 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 -150 3 0 {name=RZ2 w=1e-6 l=7.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {matches RZ1} 490 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -150 3 0 {name=CC2 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
T {matches CC1} 870 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1000 70 0 0 {name=RF1 w=2e-6 l=1670.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -800 70 0 0 {name=CF1 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -1000 230 0 0 {name=RF2 w=2e-6 l=1670.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -800 230 0 0 {name=CF2 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
T {RF 216 kohm transimpedance, 2 um wide against the mismatch of its 1.15 V drop;} -1040 -80 0 0 0.2 0.2 {}
T {CF 9.6 pF, 77 kHz feedback pole; RF2 and CF2 match} -1040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 380 0 0 {name=RS1 w=1e-6 l=1167e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1500 380 0 0 {name=RS2 w=1e-6 l=1167e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1800 380 0 0 {name=CS1 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1700 380 0 0 {name=CS2 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
T {RS 300 kohm sense, CS 0.4 pF feedforward} 1480 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 -450 0 0 {name=RD1 w=0.5e-6 l=769e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {400 kohm, half supply} 2040 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 550 0 0 {name=RD2 w=0.5e-6 l=769e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {matches RD1} 2040 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 300 0 0 {name=MC1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {CMFB pair} 2470 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 300 0 0 {name=MC2 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches MC1} 2230 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 500 0 0 {name=MC3 l=1u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=4.08p ad=4.08p ps=24.68u pd=24.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {30 uA CMFB tail} 2330 548 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -400 0 0 {name=MC4 l=2u w=13u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=4.42p ad=4.42p ps=26.68u pd=26.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {15 uA diode, its gm puts the} 2430 -352 0 0 0.2 0.2 {}
T {M3/M4 gate pole past 10 MHz} 2430 -332 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -400 0 0 {name=MC5 l=2u w=13u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=4.42p ad=4.42p ps=26.68u pd=26.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {balances MC4} 2230 -352 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -540 -450 0 0 {name=RR1 w=0.5e-6 l=192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {100 kohm, 0.5 V below VDD} -520 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 500 0 0 {name=MR1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {5 uA reference sink} -530 548 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 150 0 0 {name=MA1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {input CM sense pair} -430 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 150 0 0 {name=MA2 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 50 150 0 0 {name=MA3 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 150 0 0 {name=MA4 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {MA2 to MA4 match MA1} -430 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 500 0 0 {name=MA5 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {10 uA sense tail} -250 548 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 500 0 0 {name=MA6 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches MA5} 50 548 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -250 0 0 {name=MA7 l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {mirrors 1:2.5,} -30 -200 0 0 0.2 0.2 {}
T {wide keeps ICO high} -30 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -80 -400 0 0 {name=RA1 w=1e-6 l=24e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {6.25 kohm, 2.5x the source degeneration} -60 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -250 0 0 {name=MA8 l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {balances MA7} -330 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -380 -400 0 0 {name=RA2 w=1e-6 l=24e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {matches RA1} -360 -480 0 0 0.2 0.2 {}
C {capa.sym} -1080 440 0 0 {name=CW1 value=50f}
C {capa.sym} -1140 160 0 0 {name=CW2 value=50f}
C {capa.sym} -680 320 0 0 {name=CW3 value=50f}
C {capa.sym} 1400 360 0 0 {name=CW4 value=50f}
C {capa.sym} 1100 300 0 0 {name=CW5 value=50f}
C {capa.sym} 160 50 0 0 {name=CW6 value=50f}
T {CW1 to CW6: wire load estimates} 1480 620 0 0 0.2 0.2 {}
C {lab_wire.sym} 500 210 0 0 {name=l1 lab=TAIL}
C {lab_wire.sym} 420 -200 0 0 {name=l2 lab=S1N}
C {lab_wire.sym} 720 -200 0 0 {name=l3 lab=S1P}
C {lab_wire.sym} 900 -50 0 0 {name=l4 lab=ZP}
C {lab_wire.sym} 600 -150 0 0 {name=l5 lab=ZN}
C {lab_wire.sym} 1560 440 0 0 {name=l6 lab=OCM}
C {lab_wire.sym} 2020 100 0 0 {name=l7 lab=VCMR}
C {lab_wire.sym} 2290 360 0 0 {name=l8 lab=CTAIL}
C {lab_wire.sym} 2220 0 0 0 {name=l9 lab=CMX}
C {lab_wire.sym} -540 0 0 0 {name=l10 lab=VREF}
C {lab_wire.sym} -200 -100 0 0 {name=l11 lab=ICX}
C {lab_wire.sym} -320 200 0 0 {name=l12 lab=DT1}
C {lab_wire.sym} -30 200 0 0 {name=l13 lab=DT2}
C {lab_wire.sym} -80 -320 0 0 {name=l14 lab=SO}
C {lab_wire.sym} -380 -320 0 0 {name=l15 lab=SX}
