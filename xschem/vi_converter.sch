v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {V/I converter: string inputs, PMOS quad, tail copies and tail subtraction} -2300 -960 0 0 0.4 0.4 {}
T {PTAT and Vbe/R bias} -2300 -900 0 0 0.2 0.2 {}
T {constant-gm loop and its start-up} -1060 -900 0 0 0.2 0.2 {}
T {input strings and quad} -150 -900 0 0 0.2 0.2 {}
T {quad outputs and their tail copies} 600 760 0 0 0.2 0.2 {}
T {tail subtraction: Vbe/R units from PGC, PTAT half units from PG} 1860 -900 0 0 0.2 0.2 {}
T {CW0 to CW10: wire load estimates} 3500 760 0 0 0.2 0.2 {}
N -2300 -800 5300 -800 {lab=VDD}
N -2300 800 5300 800 {lab=VSS}
N -1860 -760 4860 -760 {lab=PG}
N -1460 -740 4660 -740 {lab=PGC}
N -1060 -720 260 -720 {lab=PGM}
N -1840 -460 -1780 -460 {lab=PC}
N -1780 -460 5300 -460 {lab=PC}
N -1040 690 260 690 {lab=NGM}
N -2300 400 -1980 400 {lab=IB_VI}
N -2200 400 -2200 430 {lab=IB_VI}
N -2200 490 -2200 800 {lab=VSS}
N -1980 550 -1980 580 {lab=VSS}
N -1980 580 -1980 800 {lab=VSS}
N -1980 520 -1980 400 {lab=IB_VI}
N -2040 550 -2020 550 {lab=IB_VI}
N -2040 550 -2040 400 {lab=IB_VI}
N -2040 550 -2040 650 {lab=IB_VI}
N -2040 650 -1840 650 {lab=IB_VI}
N -1840 650 -1840 550 {lab=IB_VI}
N -1840 550 -1820 550 {lab=IB_VI}
N -1780 550 -1780 580 {lab=VSS}
N -1780 580 -1780 800 {lab=VSS}
N -1780 -650 -1780 -680 {lab=VDD}
N -1780 -680 -1780 -800 {lab=VDD}
N -1780 -620 -1780 -560 {lab=PG}
N -1780 -590 -1860 -590 {lab=PG}
N -1860 -590 -1860 -760 {lab=PG}
N -1860 -650 -1820 -650 {lab=PG}
N -1780 -530 -1750 -530 {lab=VDD}
N -1750 -530 -1750 -800 {lab=VDD}
N -1780 -500 -1780 520 {lab=PC}
N -1840 -460 -1840 -530 {lab=PC}
N -1840 -530 -1820 -530 {lab=PC}
N -1580 -650 -1580 -680 {lab=VDD}
N -1580 -680 -1580 -800 {lab=VDD}
N -1580 -620 -1580 -560 {lab=YCQ}
N -1640 -760 -1640 -650 {lab=PG}
N -1640 -650 -1620 -650 {lab=PG}
N -1580 -530 -1550 -530 {lab=VDD}
N -1550 -530 -1550 -800 {lab=VDD}
N -1640 -460 -1640 -530 {lab=PC}
N -1640 -530 -1620 -530 {lab=PC}
N -1580 -500 -1580 260 {lab=QCO}
N -1580 320 -1580 370 {lab=QCC}
N -1580 290 -1620 290 {lab=VSS}
N -1620 290 -1620 430 {lab=VSS}
N -1620 430 -1580 430 {lab=VSS}
N -1540 290 -1540 240 {lab=QCO}
N -1540 240 -1580 240 {lab=QCO}
N -1580 400 -1580 430 {lab=VSS}
N -1580 430 -1580 800 {lab=VSS}
N -1580 150 -1500 150 {lab=QCO}
N -1460 200 -1420 200 {lab=QCI}
N -1380 230 -1380 450 {lab=NB}
N -1380 400 -1540 400 {lab=NB}
N -1380 510 -1380 800 {lab=VSS}
N -1380 420 -1250 420 {lab=NB}
N -1250 420 -1250 450 {lab=NB}
N -1250 510 -1250 800 {lab=VSS}
N -1380 200 -1330 200 {lab=VSS}
N -1330 200 -1330 800 {lab=VSS}
N -1380 -650 -1380 -680 {lab=VDD}
N -1380 -680 -1380 -800 {lab=VDD}
N -1380 -620 -1380 170 {lab=PGC}
N -1380 -590 -1460 -590 {lab=PGC}
N -1460 -590 -1460 -740 {lab=PGC}
N -1460 -650 -1420 -650 {lab=PGC}
N -1680 -230 -1680 -800 {lab=VDD}
N -1680 -170 -1680 -100 {lab=QCO}
N -1680 -100 -1580 -100 {lab=QCO}
N -980 -650 -980 -680 {lab=VDD}
N -980 -680 -980 -800 {lab=VDD}
N -980 -620 -980 520 {lab=PGM}
N -980 -590 -1060 -590 {lab=PGM}
N -1060 -590 -1060 -720 {lab=PGM}
N -1060 -650 -1020 -650 {lab=PGM}
N -980 550 -980 580 {lab=VSS}
N -980 580 -980 800 {lab=VSS}
N -1040 690 -1040 550 {lab=NGM}
N -1040 550 -1020 550 {lab=NGM}
N -780 -730 -780 -800 {lab=VDD}
N -780 -670 -780 -580 {lab=RSB}
N -780 -550 -780 -580 {lab=RSB}
N -840 -720 -840 -550 {lab=PGM}
N -840 -550 -820 -550 {lab=PGM}
N -780 -520 -780 520 {lab=NGM}
N -780 550 -780 580 {lab=VSS}
N -780 580 -780 800 {lab=VSS}
N -780 400 -860 400 {lab=NGM}
N -860 400 -860 690 {lab=NGM}
N -860 550 -820 550 {lab=NGM}
N -580 -650 -580 -680 {lab=VDD}
N -580 -680 -580 -800 {lab=VDD}
N -620 -650 -660 -650 {lab=VSS}
N -660 -650 -660 800 {lab=VSS}
N -580 -620 -580 520 {lab=SU}
N -620 690 -620 550 {lab=NGM}
N -580 550 -580 580 {lab=VSS}
N -580 580 -580 800 {lab=VSS}
N -380 520 -380 300 {lab=PGM}
N -380 300 -980 300 {lab=PGM}
N -580 400 -440 400 {lab=SU}
N -440 400 -440 550 {lab=SU}
N -440 550 -420 550 {lab=SU}
N -380 550 -380 580 {lab=VSS}
N -380 580 -380 800 {lab=VSS}
N 20 -650 20 -680 {lab=VDD}
N 20 -680 20 -800 {lab=VDD}
N 20 -620 20 -330 {lab=G2P}
N -40 -720 -40 -650 {lab=PGM}
N -40 -650 -20 -650 {lab=PGM}
N 20 -270 20 70 {lab=VIP}
N 20 130 20 520 {lab=G1P}
N 20 550 20 580 {lab=VSS}
N 20 580 20 800 {lab=VSS}
N -40 690 -40 550 {lab=NGM}
N -40 550 -20 550 {lab=NGM}
N -150 -100 20 -100 {lab=VIP}
N -100 -100 -100 -10 {lab=VIP}
N -100 50 -100 800 {lab=VSS}
N 320 -650 320 -680 {lab=VDD}
N 320 -680 320 -800 {lab=VDD}
N 320 -620 320 -330 {lab=G2N}
N 260 -720 260 -650 {lab=PGM}
N 260 -650 280 -650 {lab=PGM}
N 320 -270 320 70 {lab=VIN}
N 320 130 320 520 {lab=G1N}
N 320 550 320 580 {lab=VSS}
N 320 580 320 800 {lab=VSS}
N 260 690 260 550 {lab=NGM}
N 260 550 280 550 {lab=NGM}
N 150 -60 320 -60 {lab=VIN}
N 200 -60 200 10 {lab=VIN}
N 200 70 200 800 {lab=VSS}
N 20 -380 940 -380 {lab=G2P}
N 940 -380 940 -150 {lab=G2P}
N 940 -150 980 -150 {lab=G2P}
N 320 -420 740 -420 {lab=G2N}
N 740 -420 740 -150 {lab=G2N}
N 740 -150 780 -150 {lab=G2N}
N 20 300 540 300 {lab=G1P}
N 540 300 540 -150 {lab=G1P}
N 540 -150 580 -150 {lab=G1P}
N 320 380 1170 380 {lab=G1N}
N 1170 380 1170 -150 {lab=G1N}
N 1170 -150 1180 -150 {lab=G1N}
N 620 -150 620 -180 {lab=S}
N 620 -180 620 -220 {lab=S}
N 820 -150 820 -180 {lab=S}
N 820 -180 820 -220 {lab=S}
N 1020 -150 1020 -180 {lab=S}
N 1020 -180 1020 -220 {lab=S}
N 1220 -150 1220 -180 {lab=S}
N 1220 -180 1220 -220 {lab=S}
N 620 -220 1220 -220 {lab=S}
N 720 -650 720 -680 {lab=VDD}
N 720 -680 720 -800 {lab=VDD}
N 720 -620 720 -220 {lab=S}
N 660 -760 660 -650 {lab=PG}
N 660 -650 680 -650 {lab=PG}
N 1120 -650 1120 -680 {lab=VDD}
N 1120 -680 1120 -800 {lab=VDD}
N 1120 -620 1120 -220 {lab=S}
N 1060 -740 1060 -650 {lab=PGC}
N 1060 -650 1080 -650 {lab=PGC}
N 620 -120 620 -60 {lab=GA}
N 620 -60 820 -60 {lab=GA}
N 820 -120 820 -60 {lab=GA}
N 720 -60 720 270 {lab=GA}
N 1020 -120 1020 -60 {lab=GB}
N 1020 -60 1220 -60 {lab=GB}
N 1220 -120 1220 -60 {lab=GB}
N 1120 -60 1120 270 {lab=GB}
N 720 330 720 400 {lab=ZGA}
N 720 460 720 530 {lab=NGA}
N 720 560 720 590 {lab=VSS}
N 720 590 720 800 {lab=VSS}
N 720 300 750 300 {lab=VSS}
N 720 430 750 430 {lab=VSS}
N 750 300 750 800 {lab=VSS}
N 660 230 660 300 {lab=VCN}
N 660 300 680 300 {lab=VCN}
N 720 200 630 200 {lab=GA}
N 630 200 630 560 {lab=GA}
N 630 430 680 430 {lab=GA}
N 630 560 680 560 {lab=GA}
N 920 330 920 400 {lab=ZTSB}
N 920 460 920 530 {lab=NTSB}
N 920 560 920 590 {lab=VSS}
N 920 590 920 800 {lab=VSS}
N 920 300 950 300 {lab=VSS}
N 920 430 950 430 {lab=VSS}
N 950 300 950 800 {lab=VSS}
N 860 230 860 300 {lab=VCN}
N 860 300 880 300 {lab=VCN}
N 630 500 840 500 {lab=GA}
N 840 430 840 560 {lab=GA}
N 840 430 880 430 {lab=GA}
N 840 560 880 560 {lab=GA}
N 920 270 920 150 {lab=TSB}
N 920 150 5300 150 {lab=TSB}
N 1120 330 1120 400 {lab=ZGB}
N 1120 460 1120 530 {lab=NGB}
N 1120 560 1120 590 {lab=VSS}
N 1120 590 1120 800 {lab=VSS}
N 1120 300 1150 300 {lab=VSS}
N 1120 430 1150 430 {lab=VSS}
N 1150 300 1150 800 {lab=VSS}
N 1060 230 1060 300 {lab=VCN}
N 1060 300 1080 300 {lab=VCN}
N 1120 200 1030 200 {lab=GB}
N 1030 200 1030 560 {lab=GB}
N 1030 430 1080 430 {lab=GB}
N 1030 560 1080 560 {lab=GB}
N 1320 330 1320 400 {lab=ZTSA}
N 1320 460 1320 530 {lab=NTSA}
N 1320 560 1320 590 {lab=VSS}
N 1320 590 1320 800 {lab=VSS}
N 1320 300 1350 300 {lab=VSS}
N 1320 430 1350 430 {lab=VSS}
N 1350 300 1350 800 {lab=VSS}
N 1260 230 1260 300 {lab=VCN}
N 1260 300 1280 300 {lab=VCN}
N 1030 500 1240 500 {lab=GB}
N 1240 430 1240 560 {lab=GB}
N 1240 430 1280 430 {lab=GB}
N 1240 560 1280 560 {lab=GB}
N 1320 270 1320 120 {lab=TSA}
N 1320 120 5300 120 {lab=TSA}
N 720 50 1740 50 {lab=GA}
N 1120 80 1740 80 {lab=GB}
N 1640 50 1640 720 {lab=GA}
N 1640 780 1640 800 {lab=VSS}
N 1700 80 1700 720 {lab=GB}
N 1700 780 1700 800 {lab=VSS}
N 1520 -650 1520 -680 {lab=VDD}
N 1520 -680 1520 -800 {lab=VDD}
N 1520 -620 1520 -560 {lab=YVCN}
N 1460 -760 1460 -650 {lab=PG}
N 1460 -650 1480 -650 {lab=PG}
N 1520 -530 1550 -530 {lab=VDD}
N 1550 -530 1550 -800 {lab=VDD}
N 1460 -460 1460 -530 {lab=PC}
N 1460 -530 1480 -530 {lab=PC}
N 1520 -500 1520 530 {lab=VCN}
N 1520 560 1520 590 {lab=VSS}
N 1520 590 1520 800 {lab=VSS}
N 1520 400 1440 400 {lab=VCN}
N 1440 400 1440 560 {lab=VCN}
N 1440 560 1480 560 {lab=VCN}
N 660 230 1520 230 {lab=VCN}
N 1520 350 1740 350 {lab=VCN}
N 1580 350 1580 720 {lab=VCN}
N 1580 780 1580 800 {lab=VSS}
N 1920 -650 1920 -680 {lab=VDD}
N 1920 -680 1920 -800 {lab=VDD}
N 1920 -620 1920 -560 {lab=Y0}
N 1920 -530 1950 -530 {lab=VDD}
N 1950 -530 1950 -800 {lab=VDD}
N 1860 -740 1860 -650 {lab=PGC}
N 1860 -650 1880 -650 {lab=PGC}
N 1860 -460 1860 -530 {lab=PC}
N 1860 -530 1880 -530 {lab=PC}
N 1920 -500 1920 120 {lab=TSA}
N 2120 -650 2120 -680 {lab=VDD}
N 2120 -680 2120 -800 {lab=VDD}
N 2120 -620 2120 -560 {lab=Y1}
N 2120 -530 2150 -530 {lab=VDD}
N 2150 -530 2150 -800 {lab=VDD}
N 2060 -740 2060 -650 {lab=PGC}
N 2060 -650 2080 -650 {lab=PGC}
N 2060 -460 2060 -530 {lab=PC}
N 2060 -530 2080 -530 {lab=PC}
N 2120 -500 2120 120 {lab=TSA}
N 2320 -650 2320 -680 {lab=VDD}
N 2320 -680 2320 -800 {lab=VDD}
N 2320 -620 2320 -560 {lab=Y2}
N 2320 -530 2350 -530 {lab=VDD}
N 2350 -530 2350 -800 {lab=VDD}
N 2260 -740 2260 -650 {lab=PGC}
N 2260 -650 2280 -650 {lab=PGC}
N 2260 -460 2260 -530 {lab=PC}
N 2260 -530 2280 -530 {lab=PC}
N 2320 -500 2320 120 {lab=TSA}
N 2520 -650 2520 -680 {lab=VDD}
N 2520 -680 2520 -800 {lab=VDD}
N 2520 -620 2520 -560 {lab=Y4}
N 2520 -530 2550 -530 {lab=VDD}
N 2550 -530 2550 -800 {lab=VDD}
N 2460 -760 2460 -650 {lab=PG}
N 2460 -650 2480 -650 {lab=PG}
N 2460 -460 2460 -530 {lab=PC}
N 2460 -530 2480 -530 {lab=PC}
N 2520 -500 2520 120 {lab=TSA}
N 2720 -650 2720 -680 {lab=VDD}
N 2720 -680 2720 -800 {lab=VDD}
N 2720 -620 2720 -560 {lab=Y5}
N 2720 -530 2750 -530 {lab=VDD}
N 2750 -530 2750 -800 {lab=VDD}
N 2660 -740 2660 -650 {lab=PGC}
N 2660 -650 2680 -650 {lab=PGC}
N 2660 -460 2660 -530 {lab=PC}
N 2660 -530 2680 -530 {lab=PC}
N 2720 -500 2720 150 {lab=TSB}
N 2920 -650 2920 -680 {lab=VDD}
N 2920 -680 2920 -800 {lab=VDD}
N 2920 -620 2920 -560 {lab=Y6}
N 2920 -530 2950 -530 {lab=VDD}
N 2950 -530 2950 -800 {lab=VDD}
N 2860 -740 2860 -650 {lab=PGC}
N 2860 -650 2880 -650 {lab=PGC}
N 2860 -460 2860 -530 {lab=PC}
N 2860 -530 2880 -530 {lab=PC}
N 2920 -500 2920 150 {lab=TSB}
N 3120 -650 3120 -680 {lab=VDD}
N 3120 -680 3120 -800 {lab=VDD}
N 3120 -620 3120 -560 {lab=Y7}
N 3120 -530 3150 -530 {lab=VDD}
N 3150 -530 3150 -800 {lab=VDD}
N 3060 -740 3060 -650 {lab=PGC}
N 3060 -650 3080 -650 {lab=PGC}
N 3060 -460 3060 -530 {lab=PC}
N 3060 -530 3080 -530 {lab=PC}
N 3120 -500 3120 150 {lab=TSB}
N 3320 -650 3320 -680 {lab=VDD}
N 3320 -680 3320 -800 {lab=VDD}
N 3320 -620 3320 -560 {lab=Y9}
N 3320 -530 3350 -530 {lab=VDD}
N 3350 -530 3350 -800 {lab=VDD}
N 3260 -760 3260 -650 {lab=PG}
N 3260 -650 3280 -650 {lab=PG}
N 3260 -460 3260 -530 {lab=PC}
N 3260 -530 3280 -530 {lab=PC}
N 3320 -500 3320 150 {lab=TSB}
N 3520 -650 3520 -680 {lab=VDD}
N 3520 -680 3520 -800 {lab=VDD}
N 3520 -620 3520 -560 {lab=Y10}
N 3520 -530 3550 -530 {lab=VDD}
N 3550 -530 3550 -800 {lab=VDD}
N 3460 -740 3460 -650 {lab=PGC}
N 3460 -650 3480 -650 {lab=PGC}
N 3460 -460 3460 -530 {lab=PC}
N 3460 -530 3480 -530 {lab=PC}
N 3520 -500 3520 180 {lab=TCA}
N 3720 -650 3720 -680 {lab=VDD}
N 3720 -680 3720 -800 {lab=VDD}
N 3720 -620 3720 -560 {lab=Y11}
N 3720 -530 3750 -530 {lab=VDD}
N 3750 -530 3750 -800 {lab=VDD}
N 3660 -740 3660 -650 {lab=PGC}
N 3660 -650 3680 -650 {lab=PGC}
N 3660 -460 3660 -530 {lab=PC}
N 3660 -530 3680 -530 {lab=PC}
N 3720 -500 3720 180 {lab=TCA}
N 3920 -650 3920 -680 {lab=VDD}
N 3920 -680 3920 -800 {lab=VDD}
N 3920 -620 3920 -560 {lab=Y12}
N 3920 -530 3950 -530 {lab=VDD}
N 3950 -530 3950 -800 {lab=VDD}
N 3860 -740 3860 -650 {lab=PGC}
N 3860 -650 3880 -650 {lab=PGC}
N 3860 -460 3860 -530 {lab=PC}
N 3860 -530 3880 -530 {lab=PC}
N 3920 -500 3920 180 {lab=TCA}
N 4120 -650 4120 -680 {lab=VDD}
N 4120 -680 4120 -800 {lab=VDD}
N 4120 -620 4120 -560 {lab=Y14}
N 4120 -530 4150 -530 {lab=VDD}
N 4150 -530 4150 -800 {lab=VDD}
N 4060 -760 4060 -650 {lab=PG}
N 4060 -650 4080 -650 {lab=PG}
N 4060 -460 4060 -530 {lab=PC}
N 4060 -530 4080 -530 {lab=PC}
N 4120 -500 4120 180 {lab=TCA}
N 4320 -650 4320 -680 {lab=VDD}
N 4320 -680 4320 -800 {lab=VDD}
N 4320 -620 4320 -560 {lab=Y15}
N 4320 -530 4350 -530 {lab=VDD}
N 4350 -530 4350 -800 {lab=VDD}
N 4260 -740 4260 -650 {lab=PGC}
N 4260 -650 4280 -650 {lab=PGC}
N 4260 -460 4260 -530 {lab=PC}
N 4260 -530 4280 -530 {lab=PC}
N 4320 -500 4320 210 {lab=TCB}
N 4520 -650 4520 -680 {lab=VDD}
N 4520 -680 4520 -800 {lab=VDD}
N 4520 -620 4520 -560 {lab=Y16}
N 4520 -530 4550 -530 {lab=VDD}
N 4550 -530 4550 -800 {lab=VDD}
N 4460 -740 4460 -650 {lab=PGC}
N 4460 -650 4480 -650 {lab=PGC}
N 4460 -460 4460 -530 {lab=PC}
N 4460 -530 4480 -530 {lab=PC}
N 4520 -500 4520 210 {lab=TCB}
N 4720 -650 4720 -680 {lab=VDD}
N 4720 -680 4720 -800 {lab=VDD}
N 4720 -620 4720 -560 {lab=Y17}
N 4720 -530 4750 -530 {lab=VDD}
N 4750 -530 4750 -800 {lab=VDD}
N 4660 -740 4660 -650 {lab=PGC}
N 4660 -650 4680 -650 {lab=PGC}
N 4660 -460 4660 -530 {lab=PC}
N 4660 -530 4680 -530 {lab=PC}
N 4720 -500 4720 210 {lab=TCB}
N 4920 -650 4920 -680 {lab=VDD}
N 4920 -680 4920 -800 {lab=VDD}
N 4920 -620 4920 -560 {lab=Y19}
N 4920 -530 4950 -530 {lab=VDD}
N 4950 -530 4950 -800 {lab=VDD}
N 4860 -760 4860 -650 {lab=PG}
N 4860 -650 4880 -650 {lab=PG}
N 4860 -460 4860 -530 {lab=PC}
N 4860 -530 4880 -530 {lab=PC}
N 4920 -500 4920 210 {lab=TCB}
N 3520 180 5300 180 {lab=TCA}
N 4320 210 5300 210 {lab=TCB}
N 4990 120 4990 720 {lab=TSA}
N 4990 780 4990 800 {lab=VSS}
N 5060 150 5060 720 {lab=TSB}
N 5060 780 5060 800 {lab=VSS}
N 5130 180 5130 720 {lab=TCA}
N 5130 780 5130 800 {lab=VSS}
N 5200 210 5200 720 {lab=TCB}
N 5200 780 5200 800 {lab=VSS}
N 5250 -460 5250 720 {lab=PC}
N 5250 780 5250 800 {lab=VSS}
C {iopin.sym} -2300 -800 0 1 {name=p1 lab=VDD}
C {iopin.sym} -2300 800 0 1 {name=p2 lab=VSS}
C {iopin.sym} -150 -100 0 1 {name=p3 lab=VIP}
C {iopin.sym} 150 -60 0 1 {name=p4 lab=VIN}
C {iopin.sym} -2300 400 0 1 {name=p5 lab=IB_VI}
C {iopin.sym} 5300 120 0 0 {name=p6 lab=TSA}
C {iopin.sym} 5300 150 0 0 {name=p7 lab=TSB}
C {iopin.sym} 5300 180 0 0 {name=p8 lab=TCA}
C {iopin.sym} 5300 210 0 0 {name=p9 lab=TCB}
C {iopin.sym} 1740 50 0 0 {name=p10 lab=GA}
C {iopin.sym} 1740 80 0 0 {name=p11 lab=GB}
C {iopin.sym} 1740 350 0 0 {name=p12 lab=VCN}
C {iopin.sym} 5300 -460 0 0 {name=p13 lab=PC}
C {iopin.sym} -1500 150 0 0 {name=p14 lab=QCO}
C {iopin.sym} -1460 200 0 1 {name=p15 lab=QCI}
T {Vbe/R loop break, QCO to QCI outside} -1560 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2000 550 0 0 {name=MNREF l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long L, mirror accuracy} -1970 598 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1800 550 0 0 {name=MNPD l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MNREF} -1770 618 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1800 -650 0 0 {name=MPD l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -1800 -530 0 0 {name=MPDC l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {PMOS unit, Vov 0.3 V;} -1770 -420 0 0 0.2 0.2 {}
T {stacked diode sets PC} -1770 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -650 0 0 {name=MTAIL[0..4] l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {PTAT tail units, 10 uA at 27 C,} 730 -600 0 0 0.2 0.2 {}
T {no cascode for headroom} 730 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -650 0 0 {name=MTAIL[5..10] l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {Vbe/R tail units, as the PTAT ones} 1130 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -650 0 0 {name=MSUB0 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -530 0 0 {name=MSUBC0 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {Vbe/R unit, tracks the tail's Vbe/R part; cascoded} 1930 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -650 0 0 {name=MSUB1 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -530 0 0 {name=MSUBC1 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -650 0 0 {name=MSUB2 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -530 0 0 {name=MSUBC2 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -650 0 0 {name=MSUB4 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -530 0 0 {name=MSUBC4 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {PTAT half unit, 5 uA,} 2530 -380 0 0 0.2 0.2 {}
T {leaves I0 = 2 PTAT units} 2530 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -650 0 0 {name=MSUB5 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -530 0 0 {name=MSUBC5 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -650 0 0 {name=MSUB6 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -530 0 0 {name=MSUBC6 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -650 0 0 {name=MSUB7 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -530 0 0 {name=MSUBC7 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -650 0 0 {name=MSUB9 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -530 0 0 {name=MSUBC9 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -650 0 0 {name=MSUB10 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -530 0 0 {name=MSUBC10 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -650 0 0 {name=MSUB11 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -530 0 0 {name=MSUBC11 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -650 0 0 {name=MSUB12 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -530 0 0 {name=MSUBC12 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 -650 0 0 {name=MSUB14 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 -530 0 0 {name=MSUBC14 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 -650 0 0 {name=MSUB15 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 -530 0 0 {name=MSUBC15 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 -650 0 0 {name=MSUB16 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 -530 0 0 {name=MSUBC16 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 4700 -650 0 0 {name=MSUB17 l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 4700 -530 0 0 {name=MSUBC17 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 -650 0 0 {name=MSUB19 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 -530 0 0 {name=MSUBC19 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -650 0 0 {name=MVCN l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -530 0 0 {name=MVCNC l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {unit feed} 1530 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 560 0 0 {name=MVCND l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {weak diode, Vgs + 2 Vov} 1530 608 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -150 0 0 {name=MQ1P l=10u w=47u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=15.98p ad=15.98p ps=94.68u pd=94.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -150 0 0 {name=MQ1N l=10u w=47u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=15.98p ad=15.98p ps=94.68u pd=94.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -150 0 0 {name=MQ2P l=10u w=47u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=15.98p ad=15.98p ps=94.68u pd=94.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -150 0 0 {name=MQ2N l=10u w=47u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=15.98p ad=15.98p ps=94.68u pd=94.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {quad, long L for square law} 630 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -650 0 0 {name=MSHP l=10u w=47u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=15.98p ad=15.98p ps=94.68u pd=94.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of the constant-gm current} 30 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -300 0 0 {name=RSHP w=1e-6 l=95.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 20 100 0 0 {name=RSLP w=1e-6 l=95.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {half of Vf each, match RB} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 550 0 0 {name=MSLP l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {returns the string current} 30 618 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -650 0 0 {name=MSHN l=10u w=47u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=15.98p ad=15.98p ps=94.68u pd=94.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 320 -300 0 0 {name=RSHN w=1e-6 l=95.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 320 100 0 0 {name=RSLN w=1e-6 l=95.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 550 0 0 {name=MSLN l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {N string as the P one} 330 618 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 -650 0 0 {name=MGA l=10u w=47u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=15.98p ad=15.98p ps=94.68u pd=94.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same unit as the quad, k tracks} -970 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 -550 0 0 {name=MGB[0..3] l=10u w=47u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=15.98p ad=15.98p ps=94.68u pd=94.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {4x MGA} -770 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -780 -700 0 0 {name=RB w=1e-6 l=92e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {sets k Vf as 1/R} -700 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 550 0 0 {name=MGNB l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {loop mirror, long L} -770 618 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 550 0 0 {name=MGNA l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {loop mirror} -970 618 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -650 0 0 {name=MSU1 l=50u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {weak pull-up, about 1 uA} -570 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 550 0 0 {name=MSU2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {clears SU once the loop runs} -570 618 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 550 0 0 {name=MSU3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {kicks PGM low from zero} -370 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 300 0 0 {name=MMCGB l=1u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 430 0 0 {name=MMBGB l=2u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X as=1.67e-11 ad=1.52e-11 ps=9.668e-05 pd=8.608e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 300 0 0 {name=MMCTSA l=1u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 430 0 0 {name=MMBTSA l=2u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X as=1.67e-11 ad=1.52e-11 ps=9.668e-05 pd=8.608e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=MMCGA l=1u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 430 0 0 {name=MMBGA l=2u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X as=1.67e-11 ad=1.52e-11 ps=9.668e-05 pd=8.608e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=MMCTSB l=1u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 430 0 0 {name=MMBTSB l=2u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X as=1.67e-11 ad=1.52e-11 ps=9.668e-05 pd=8.608e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {capa.sym} -100 20 0 0 {name=CW0 value=50f}
C {capa.sym} 200 40 0 0 {name=CW1 value=50f}
C {capa.sym} -2200 460 0 0 {name=CW2 value=50f}
C {capa.sym} 4990 750 0 0 {name=CW3 value=50f}
C {capa.sym} 5060 750 0 0 {name=CW4 value=50f}
C {capa.sym} 5130 750 0 0 {name=CW5 value=50f}
C {capa.sym} 5200 750 0 0 {name=CW6 value=50f}
C {capa.sym} 1640 750 0 0 {name=CW7 value=50f}
C {capa.sym} 1700 750 0 0 {name=CW8 value=50f}
C {capa.sym} 1580 750 0 0 {name=CW9 value=50f}
C {capa.sym} 5250 750 0 0 {name=CW10 value=50f}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 560 0 0 {name=MMBGBL l=2u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X as=1.67e-11 ad=1.52e-11 ps=9.668e-05 pd=8.608e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 560 0 0 {name=MMBTSAL l=2u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X as=1.67e-11 ad=1.52e-11 ps=9.668e-05 pd=8.608e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 560 0 0 {name=MMBGAL l=2u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X as=1.67e-11 ad=1.52e-11 ps=9.668e-05 pd=8.608e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 560 0 0 {name=MMBTSBL l=2u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X as=1.67e-11 ad=1.52e-11 ps=9.668e-05 pd=8.608e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {diodes and copies: cascode over two in series of 16 x 5u/2u} 640 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1600 -650 0 0 {name=MCQ l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -1600 -530 0 0 {name=MCQC l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {PTAT unit, collector bias of QC} -1570 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -1560 400 0 1 {name=QC model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
T {Vbe at 10 uA PTAT,} -1720 470 0 0 0.2 0.2 {}
T {self-heating off as in the cores} -1720 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1400 200 0 0 {name=MNF l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {forces Vbe across RC} -1320 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1380 480 0 0 {name=RC w=1e-6 l=280e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {Vbe/R of 10 uA at 27 C, long} -1360 560 0 0 0.2 0.2 {}
T {so the body TC dominates} -1360 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1250 480 0 0 {name=CNB model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
T {200 fF: the solver lost QC} -1230 400 0 0 0.2 0.2 {}
T {in the start-up without it} -1230 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1400 -650 0 0 {name=MPGC l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {Vbe/R diode, unit of the tail} -1370 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1680 -200 2 0 {name=CQC model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF dominant pole, to VDD} -1900 -320 0 0 0.2 0.2 {}
T {so the loop starts with the supply} -1900 -300 0 0 0.2 0.2 {}
C {lab_wire.sym} -1210 -760 0 0 {name=l1 lab=PG}
C {lab_wire.sym} -1210 -740 0 0 {name=l2 lab=PGC}
C {lab_wire.sym} -500 -720 0 0 {name=l3 lab=PGM}
C {lab_wire.sym} -1710 -460 0 0 {name=l4 lab=PC}
C {lab_wire.sym} -300 690 0 0 {name=l5 lab=NGM}
C {lab_wire.sym} -580 0 0 0 {name=l6 lab=SU}
C {lab_wire.sym} -1580 -590 0 0 {name=l7 lab=YCQ}
C {lab_wire.sym} -1580 0 0 0 {name=l8 lab=QCO}
C {lab_wire.sym} -1380 300 0 0 {name=l9 lab=NB}
C {lab_wire.sym} -780 -620 0 0 {name=l10 lab=RSB}
C {lab_wire.sym} 20 -500 0 0 {name=l11 lab=G2P}
C {lab_wire.sym} 320 -500 0 0 {name=l12 lab=G2N}
C {lab_wire.sym} 20 450 0 0 {name=l13 lab=G1P}
C {lab_wire.sym} 320 450 0 0 {name=l14 lab=G1N}
C {lab_wire.sym} 900 -220 0 0 {name=l15 lab=S}
C {lab_wire.sym} 720 365 0 0 {name=l16 lab=ZGA}
C {lab_wire.sym} 720 480 0 0 {name=l17 lab=NGA}
C {lab_wire.sym} 920 365 0 0 {name=l18 lab=ZTSB}
C {lab_wire.sym} 920 480 0 0 {name=l19 lab=NTSB}
C {lab_wire.sym} 1120 365 0 0 {name=l20 lab=ZGB}
C {lab_wire.sym} 1120 480 0 0 {name=l21 lab=NGB}
C {lab_wire.sym} 1320 365 0 0 {name=l22 lab=ZTSA}
C {lab_wire.sym} 1320 480 0 0 {name=l23 lab=NTSA}
C {lab_wire.sym} 1520 -590 0 0 {name=l24 lab=YVCN}
C {lab_wire.sym} 1920 -590 0 0 {name=l25 lab=Y0}
C {lab_wire.sym} 2120 -590 0 0 {name=l26 lab=Y1}
C {lab_wire.sym} 2320 -590 0 0 {name=l27 lab=Y2}
C {lab_wire.sym} 2520 -590 0 0 {name=l28 lab=Y4}
C {lab_wire.sym} 2720 -590 0 0 {name=l29 lab=Y5}
C {lab_wire.sym} 2920 -590 0 0 {name=l30 lab=Y6}
C {lab_wire.sym} 3120 -590 0 0 {name=l31 lab=Y7}
C {lab_wire.sym} 3320 -590 0 0 {name=l32 lab=Y9}
C {lab_wire.sym} 3520 -590 0 0 {name=l33 lab=Y10}
C {lab_wire.sym} 3720 -590 0 0 {name=l34 lab=Y11}
C {lab_wire.sym} 3920 -590 0 0 {name=l35 lab=Y12}
C {lab_wire.sym} 4120 -590 0 0 {name=l36 lab=Y14}
C {lab_wire.sym} 4320 -590 0 0 {name=l37 lab=Y15}
C {lab_wire.sym} 4520 -590 0 0 {name=l38 lab=Y16}
C {lab_wire.sym} 4720 -590 0 0 {name=l39 lab=Y17}
C {lab_wire.sym} 4920 -590 0 0 {name=l40 lab=Y19}
C {sg13g2_pr/sg13_hv_nmos.sym} -1560 290 0 1 {name=MNQC l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {diode, drops a Vgs as MNF does,} -1770 190 0 0 0.2 0.2 {}
T {so QC's collector sits just above its base;} -1770 210 0 0 0.2 0.2 {}
T {short L: pole far above 40 MHz} -1770 230 0 0 0.2 0.2 {}
C {lab_wire.sym} -1580 345 0 0 {name=l41 lab=QCC}
