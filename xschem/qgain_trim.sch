v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Q gain trim of the cosine tails} -1900 -920 0 0 0.4 0.4 {}
T {Each tail sinks 17/16 of the quad output and takes back (32 - code)/256 through a PMOS copy of a 1/8 branch,} -1900 -880 0 0 0.2 0.2 {}
T {so the cosine tail is (240 + code)/256 of the sine tail. Every NMOS here, the quad output diodes and the sine} -1900 -860 0 0 0.2 0.2 {}
T {copies are two 5u/2u fingers in series, because a stack against a single device drifted by 0.44 percent to 125 C.} -1900 -840 0 0 0.2 0.2 {}
T {A set bit dumps its current to VSS, a clear bit returns it to the tail.} -1900 -820 0 0 0.2 0.2 {}
T {wire load estimates} -1860 720 0 0 0.2 0.2 {}
T {code complements} -1040 -780 0 0 0.2 0.2 {}
T {tail A, fed from GB} 0 -780 0 0 0.2 0.2 {}
T {tail B, fed from GA} 2100 -780 0 0 0.2 0.2 {}
N -1900 -700 4100 -700 {lab=VDD}
N -1900 700 4100 700 {lab=VSS}
N -1900 -360 3810 -360 {lab=PC}
N -1900 180 2310 180 {lab=VCN}
N -1900 540 210 540 {lab=GB}
N -1900 560 2310 560 {lab=GA}
N -1900 -250 -1040 -250 {lab=QGAIN0}
N -1040 -250 2910 -250 {lab=QGAIN0}
N -1900 -210 -840 -210 {lab=QGAIN1}
N -840 -210 3160 -210 {lab=QGAIN1}
N -1900 -170 -640 -170 {lab=QGAIN2}
N -640 -170 3410 -170 {lab=QGAIN2}
N -1900 -130 -440 -130 {lab=QGAIN3}
N -440 -130 3660 -130 {lab=QGAIN3}
N -1900 -90 -240 -90 {lab=QGAIN4}
N -240 -90 3910 -90 {lab=QGAIN4}
N -980 -230 2810 -230 {lab=QGAIN0B}
N -780 -190 3060 -190 {lab=QGAIN1B}
N -580 -150 3310 -150 {lab=QGAIN2B}
N -380 -110 3560 -110 {lab=QGAIN3B}
N -180 -70 3810 -70 {lab=QGAIN4B}
N -1860 -360 -1860 610 {lab=PC}
N -1860 670 -1860 700 {lab=VSS}
N -1780 -250 -1780 610 {lab=QGAIN0}
N -1780 670 -1780 700 {lab=VSS}
N -1700 -210 -1700 610 {lab=QGAIN1}
N -1700 670 -1700 700 {lab=VSS}
N -1620 -170 -1620 610 {lab=QGAIN2}
N -1620 670 -1620 700 {lab=VSS}
N -1540 -130 -1540 610 {lab=QGAIN3}
N -1540 670 -1540 700 {lab=VSS}
N -1460 -90 -1460 610 {lab=QGAIN4}
N -1460 670 -1460 700 {lab=VSS}
N -1380 180 -1380 610 {lab=VCN}
N -1380 670 -1380 700 {lab=VSS}
N -1300 540 -1300 610 {lab=GB}
N -1300 670 -1300 700 {lab=VSS}
N -1220 560 -1220 610 {lab=GA}
N -1220 670 -1220 700 {lab=VSS}
N -980 -550 -980 -580 {lab=VDD}
N -980 -580 -980 -700 {lab=VDD}
N -980 450 -980 480 {lab=VSS}
N -980 480 -980 700 {lab=VSS}
N -980 -520 -980 420 {lab=QGAIN0B}
N -1040 -550 -1040 450 {lab=QGAIN0}
N -1040 -550 -1020 -550 {lab=QGAIN0}
N -1040 450 -1020 450 {lab=QGAIN0}
N -780 -550 -780 -580 {lab=VDD}
N -780 -580 -780 -700 {lab=VDD}
N -780 450 -780 480 {lab=VSS}
N -780 480 -780 700 {lab=VSS}
N -780 -520 -780 420 {lab=QGAIN1B}
N -840 -550 -840 450 {lab=QGAIN1}
N -840 -550 -820 -550 {lab=QGAIN1}
N -840 450 -820 450 {lab=QGAIN1}
N -580 -550 -580 -580 {lab=VDD}
N -580 -580 -580 -700 {lab=VDD}
N -580 450 -580 480 {lab=VSS}
N -580 480 -580 700 {lab=VSS}
N -580 -520 -580 420 {lab=QGAIN2B}
N -640 -550 -640 450 {lab=QGAIN2}
N -640 -550 -620 -550 {lab=QGAIN2}
N -640 450 -620 450 {lab=QGAIN2}
N -380 -550 -380 -580 {lab=VDD}
N -380 -580 -380 -700 {lab=VDD}
N -380 450 -380 480 {lab=VSS}
N -380 480 -380 700 {lab=VSS}
N -380 -520 -380 420 {lab=QGAIN3B}
N -440 -550 -440 450 {lab=QGAIN3}
N -440 -550 -420 -550 {lab=QGAIN3}
N -440 450 -420 450 {lab=QGAIN3}
N -180 -550 -180 -580 {lab=VDD}
N -180 -580 -180 -700 {lab=VDD}
N -180 450 -180 480 {lab=VSS}
N -180 480 -180 700 {lab=VSS}
N -180 -520 -180 420 {lab=QGAIN4B}
N -240 -550 -240 450 {lab=QGAIN4}
N -240 -550 -220 -550 {lab=QGAIN4}
N -240 450 -220 450 {lab=QGAIN4}
N -60 -620 1710 -620 {lab=PGA}
N 20 -550 20 -580 {lab=VDD}
N 20 -580 20 -700 {lab=VDD}
N 20 -520 20 -460 {lab=XDA}
N 20 -430 50 -430 {lab=VDD}
N 50 -430 50 -700 {lab=VDD}
N 20 -400 20 220 {lab=PGA}
N 20 -300 -60 -300 {lab=PGA}
N -60 -300 -60 -620 {lab=PGA}
N -60 -550 -20 -550 {lab=PGA}
N -40 -360 -40 -430 {lab=PC}
N -40 -430 -20 -430 {lab=PC}
N 20 280 20 320 {lab=ZBA}
N 20 380 20 420 {lab=NBA}
N 20 450 20 480 {lab=VSS}
N 20 480 20 700 {lab=VSS}
N 20 250 50 250 {lab=VSS}
N 20 350 50 350 {lab=VSS}
N 50 250 50 700 {lab=VSS}
N -40 180 -40 250 {lab=VCN}
N -40 250 -20 250 {lab=VCN}
N -40 540 -40 350 {lab=GB}
N -40 450 -20 450 {lab=GB}
N -40 350 -20 350 {lab=GB}
N 270 220 270 130 {lab=TCA}
N 270 280 270 320 {lab=ZFA}
N 270 380 270 420 {lab=NFA}
N 270 450 270 480 {lab=VSS}
N 270 480 270 700 {lab=VSS}
N 270 250 300 250 {lab=VSS}
N 270 350 300 350 {lab=VSS}
N 300 250 300 700 {lab=VSS}
N 210 180 210 250 {lab=VCN}
N 210 250 230 250 {lab=VCN}
N 210 540 210 350 {lab=GB}
N 210 450 230 450 {lab=GB}
N 210 350 230 350 {lab=GB}
N 270 130 1960 130 {lab=TCA}
N 1920 130 1920 610 {lab=TCA}
N 1920 670 1920 700 {lab=VSS}
N 520 -550 520 -580 {lab=VDD}
N 520 -580 520 -700 {lab=VDD}
N 520 -520 520 -460 {lab=XUA}
N 520 -430 550 -430 {lab=VDD}
N 550 -430 550 -700 {lab=VDD}
N 520 -400 520 130 {lab=TCA}
N 460 -620 460 -550 {lab=PGA}
N 460 -550 480 -550 {lab=PGA}
N 460 -360 460 -430 {lab=PC}
N 460 -430 480 -430 {lab=PC}
N 770 -550 770 -580 {lab=VDD}
N 770 -580 770 -700 {lab=VDD}
N 770 -520 770 -460 {lab=XBA0}
N 770 -430 800 -430 {lab=VDD}
N 800 -430 800 -700 {lab=VDD}
N 770 -400 770 20 {lab=PBA0}
N 770 0 870 0 {lab=PBA0}
N 870 0 870 20 {lab=PBA0}
N 710 -620 710 -550 {lab=PGA}
N 710 -550 730 -550 {lab=PGA}
N 710 -360 710 -430 {lab=PC}
N 710 -430 730 -430 {lab=PC}
N 770 80 770 130 {lab=TCA}
N 770 50 800 50 {lab=VSS}
N 800 50 800 700 {lab=VSS}
N 870 50 870 80 {lab=VSS}
N 870 80 870 700 {lab=VSS}
N 710 -230 710 50 {lab=QGAIN0B}
N 710 50 730 50 {lab=QGAIN0B}
N 810 -250 810 50 {lab=QGAIN0}
N 810 50 830 50 {lab=QGAIN0}
N 1020 -550 1020 -580 {lab=VDD}
N 1020 -580 1020 -700 {lab=VDD}
N 1020 -520 1020 -460 {lab=XBA1}
N 1020 -430 1050 -430 {lab=VDD}
N 1050 -430 1050 -700 {lab=VDD}
N 1020 -400 1020 20 {lab=PBA1}
N 1020 0 1120 0 {lab=PBA1}
N 1120 0 1120 20 {lab=PBA1}
N 960 -620 960 -550 {lab=PGA}
N 960 -550 980 -550 {lab=PGA}
N 960 -360 960 -430 {lab=PC}
N 960 -430 980 -430 {lab=PC}
N 1020 80 1020 130 {lab=TCA}
N 1020 50 1050 50 {lab=VSS}
N 1050 50 1050 700 {lab=VSS}
N 1120 50 1120 80 {lab=VSS}
N 1120 80 1120 700 {lab=VSS}
N 960 -190 960 50 {lab=QGAIN1B}
N 960 50 980 50 {lab=QGAIN1B}
N 1060 -210 1060 50 {lab=QGAIN1}
N 1060 50 1080 50 {lab=QGAIN1}
N 1270 -550 1270 -580 {lab=VDD}
N 1270 -580 1270 -700 {lab=VDD}
N 1270 -520 1270 -460 {lab=XBA2}
N 1270 -430 1300 -430 {lab=VDD}
N 1300 -430 1300 -700 {lab=VDD}
N 1270 -400 1270 20 {lab=PBA2}
N 1270 0 1370 0 {lab=PBA2}
N 1370 0 1370 20 {lab=PBA2}
N 1210 -620 1210 -550 {lab=PGA}
N 1210 -550 1230 -550 {lab=PGA}
N 1210 -360 1210 -430 {lab=PC}
N 1210 -430 1230 -430 {lab=PC}
N 1270 80 1270 130 {lab=TCA}
N 1270 50 1300 50 {lab=VSS}
N 1300 50 1300 700 {lab=VSS}
N 1370 50 1370 80 {lab=VSS}
N 1370 80 1370 700 {lab=VSS}
N 1210 -150 1210 50 {lab=QGAIN2B}
N 1210 50 1230 50 {lab=QGAIN2B}
N 1310 -170 1310 50 {lab=QGAIN2}
N 1310 50 1330 50 {lab=QGAIN2}
N 1520 -550 1520 -580 {lab=VDD}
N 1520 -580 1520 -700 {lab=VDD}
N 1520 -520 1520 -460 {lab=XBA3}
N 1520 -430 1550 -430 {lab=VDD}
N 1550 -430 1550 -700 {lab=VDD}
N 1520 -400 1520 20 {lab=PBA3}
N 1520 0 1620 0 {lab=PBA3}
N 1620 0 1620 20 {lab=PBA3}
N 1460 -620 1460 -550 {lab=PGA}
N 1460 -550 1480 -550 {lab=PGA}
N 1460 -360 1460 -430 {lab=PC}
N 1460 -430 1480 -430 {lab=PC}
N 1520 80 1520 130 {lab=TCA}
N 1520 50 1550 50 {lab=VSS}
N 1550 50 1550 700 {lab=VSS}
N 1620 50 1620 80 {lab=VSS}
N 1620 80 1620 700 {lab=VSS}
N 1460 -110 1460 50 {lab=QGAIN3B}
N 1460 50 1480 50 {lab=QGAIN3B}
N 1560 -130 1560 50 {lab=QGAIN3}
N 1560 50 1580 50 {lab=QGAIN3}
N 1770 -550 1770 -580 {lab=VDD}
N 1770 -580 1770 -700 {lab=VDD}
N 1770 -520 1770 -460 {lab=XBA4}
N 1770 -430 1800 -430 {lab=VDD}
N 1800 -430 1800 -700 {lab=VDD}
N 1770 -400 1770 20 {lab=PBA4}
N 1770 0 1870 0 {lab=PBA4}
N 1870 0 1870 20 {lab=PBA4}
N 1710 -620 1710 -550 {lab=PGA}
N 1710 -550 1730 -550 {lab=PGA}
N 1710 -360 1710 -430 {lab=PC}
N 1710 -430 1730 -430 {lab=PC}
N 1770 80 1770 130 {lab=TCA}
N 1770 50 1800 50 {lab=VSS}
N 1800 50 1800 700 {lab=VSS}
N 1870 50 1870 80 {lab=VSS}
N 1870 80 1870 700 {lab=VSS}
N 1710 -70 1710 50 {lab=QGAIN4B}
N 1710 50 1730 50 {lab=QGAIN4B}
N 1810 -90 1810 50 {lab=QGAIN4}
N 1810 50 1830 50 {lab=QGAIN4}
N 2040 -620 3810 -620 {lab=PGB}
N 2120 -550 2120 -580 {lab=VDD}
N 2120 -580 2120 -700 {lab=VDD}
N 2120 -520 2120 -460 {lab=XDB}
N 2120 -430 2150 -430 {lab=VDD}
N 2150 -430 2150 -700 {lab=VDD}
N 2120 -400 2120 220 {lab=PGB}
N 2120 -300 2040 -300 {lab=PGB}
N 2040 -300 2040 -620 {lab=PGB}
N 2040 -550 2080 -550 {lab=PGB}
N 2060 -360 2060 -430 {lab=PC}
N 2060 -430 2080 -430 {lab=PC}
N 2120 280 2120 320 {lab=ZBB}
N 2120 380 2120 420 {lab=NBB}
N 2120 450 2120 480 {lab=VSS}
N 2120 480 2120 700 {lab=VSS}
N 2120 250 2150 250 {lab=VSS}
N 2120 350 2150 350 {lab=VSS}
N 2150 250 2150 700 {lab=VSS}
N 2060 180 2060 250 {lab=VCN}
N 2060 250 2080 250 {lab=VCN}
N 2060 560 2060 350 {lab=GA}
N 2060 450 2080 450 {lab=GA}
N 2060 350 2080 350 {lab=GA}
N 2370 220 2370 130 {lab=TCB}
N 2370 280 2370 320 {lab=ZFB}
N 2370 380 2370 420 {lab=NFB}
N 2370 450 2370 480 {lab=VSS}
N 2370 480 2370 700 {lab=VSS}
N 2370 250 2400 250 {lab=VSS}
N 2370 350 2400 350 {lab=VSS}
N 2400 250 2400 700 {lab=VSS}
N 2310 180 2310 250 {lab=VCN}
N 2310 250 2330 250 {lab=VCN}
N 2310 560 2310 350 {lab=GA}
N 2310 450 2330 450 {lab=GA}
N 2310 350 2330 350 {lab=GA}
N 2370 130 4060 130 {lab=TCB}
N 4020 130 4020 610 {lab=TCB}
N 4020 670 4020 700 {lab=VSS}
N 2620 -550 2620 -580 {lab=VDD}
N 2620 -580 2620 -700 {lab=VDD}
N 2620 -520 2620 -460 {lab=XUB}
N 2620 -430 2650 -430 {lab=VDD}
N 2650 -430 2650 -700 {lab=VDD}
N 2620 -400 2620 130 {lab=TCB}
N 2560 -620 2560 -550 {lab=PGB}
N 2560 -550 2580 -550 {lab=PGB}
N 2560 -360 2560 -430 {lab=PC}
N 2560 -430 2580 -430 {lab=PC}
N 2870 -550 2870 -580 {lab=VDD}
N 2870 -580 2870 -700 {lab=VDD}
N 2870 -520 2870 -460 {lab=XBB0}
N 2870 -430 2900 -430 {lab=VDD}
N 2900 -430 2900 -700 {lab=VDD}
N 2870 -400 2870 20 {lab=PBB0}
N 2870 0 2970 0 {lab=PBB0}
N 2970 0 2970 20 {lab=PBB0}
N 2810 -620 2810 -550 {lab=PGB}
N 2810 -550 2830 -550 {lab=PGB}
N 2810 -360 2810 -430 {lab=PC}
N 2810 -430 2830 -430 {lab=PC}
N 2870 80 2870 130 {lab=TCB}
N 2870 50 2900 50 {lab=VSS}
N 2900 50 2900 700 {lab=VSS}
N 2970 50 2970 80 {lab=VSS}
N 2970 80 2970 700 {lab=VSS}
N 2810 -230 2810 50 {lab=QGAIN0B}
N 2810 50 2830 50 {lab=QGAIN0B}
N 2910 -250 2910 50 {lab=QGAIN0}
N 2910 50 2930 50 {lab=QGAIN0}
N 3120 -550 3120 -580 {lab=VDD}
N 3120 -580 3120 -700 {lab=VDD}
N 3120 -520 3120 -460 {lab=XBB1}
N 3120 -430 3150 -430 {lab=VDD}
N 3150 -430 3150 -700 {lab=VDD}
N 3120 -400 3120 20 {lab=PBB1}
N 3120 0 3220 0 {lab=PBB1}
N 3220 0 3220 20 {lab=PBB1}
N 3060 -620 3060 -550 {lab=PGB}
N 3060 -550 3080 -550 {lab=PGB}
N 3060 -360 3060 -430 {lab=PC}
N 3060 -430 3080 -430 {lab=PC}
N 3120 80 3120 130 {lab=TCB}
N 3120 50 3150 50 {lab=VSS}
N 3150 50 3150 700 {lab=VSS}
N 3220 50 3220 80 {lab=VSS}
N 3220 80 3220 700 {lab=VSS}
N 3060 -190 3060 50 {lab=QGAIN1B}
N 3060 50 3080 50 {lab=QGAIN1B}
N 3160 -210 3160 50 {lab=QGAIN1}
N 3160 50 3180 50 {lab=QGAIN1}
N 3370 -550 3370 -580 {lab=VDD}
N 3370 -580 3370 -700 {lab=VDD}
N 3370 -520 3370 -460 {lab=XBB2}
N 3370 -430 3400 -430 {lab=VDD}
N 3400 -430 3400 -700 {lab=VDD}
N 3370 -400 3370 20 {lab=PBB2}
N 3370 0 3470 0 {lab=PBB2}
N 3470 0 3470 20 {lab=PBB2}
N 3310 -620 3310 -550 {lab=PGB}
N 3310 -550 3330 -550 {lab=PGB}
N 3310 -360 3310 -430 {lab=PC}
N 3310 -430 3330 -430 {lab=PC}
N 3370 80 3370 130 {lab=TCB}
N 3370 50 3400 50 {lab=VSS}
N 3400 50 3400 700 {lab=VSS}
N 3470 50 3470 80 {lab=VSS}
N 3470 80 3470 700 {lab=VSS}
N 3310 -150 3310 50 {lab=QGAIN2B}
N 3310 50 3330 50 {lab=QGAIN2B}
N 3410 -170 3410 50 {lab=QGAIN2}
N 3410 50 3430 50 {lab=QGAIN2}
N 3620 -550 3620 -580 {lab=VDD}
N 3620 -580 3620 -700 {lab=VDD}
N 3620 -520 3620 -460 {lab=XBB3}
N 3620 -430 3650 -430 {lab=VDD}
N 3650 -430 3650 -700 {lab=VDD}
N 3620 -400 3620 20 {lab=PBB3}
N 3620 0 3720 0 {lab=PBB3}
N 3720 0 3720 20 {lab=PBB3}
N 3560 -620 3560 -550 {lab=PGB}
N 3560 -550 3580 -550 {lab=PGB}
N 3560 -360 3560 -430 {lab=PC}
N 3560 -430 3580 -430 {lab=PC}
N 3620 80 3620 130 {lab=TCB}
N 3620 50 3650 50 {lab=VSS}
N 3650 50 3650 700 {lab=VSS}
N 3720 50 3720 80 {lab=VSS}
N 3720 80 3720 700 {lab=VSS}
N 3560 -110 3560 50 {lab=QGAIN3B}
N 3560 50 3580 50 {lab=QGAIN3B}
N 3660 -130 3660 50 {lab=QGAIN3}
N 3660 50 3680 50 {lab=QGAIN3}
N 3870 -550 3870 -580 {lab=VDD}
N 3870 -580 3870 -700 {lab=VDD}
N 3870 -520 3870 -460 {lab=XBB4}
N 3870 -430 3900 -430 {lab=VDD}
N 3900 -430 3900 -700 {lab=VDD}
N 3870 -400 3870 20 {lab=PBB4}
N 3870 0 3970 0 {lab=PBB4}
N 3970 0 3970 20 {lab=PBB4}
N 3810 -620 3810 -550 {lab=PGB}
N 3810 -550 3830 -550 {lab=PGB}
N 3810 -360 3810 -430 {lab=PC}
N 3810 -430 3830 -430 {lab=PC}
N 3870 80 3870 130 {lab=TCB}
N 3870 50 3900 50 {lab=VSS}
N 3900 50 3900 700 {lab=VSS}
N 3970 50 3970 80 {lab=VSS}
N 3970 80 3970 700 {lab=VSS}
N 3810 -70 3810 50 {lab=QGAIN4B}
N 3810 50 3830 50 {lab=QGAIN4B}
N 3910 -90 3910 50 {lab=QGAIN4}
N 3910 50 3930 50 {lab=QGAIN4}
C {iopin.sym} -1900 -700 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1900 700 0 1 {name=p2 lab=VSS}
C {iopin.sym} -1900 560 0 1 {name=p3 lab=GA}
C {iopin.sym} -1900 540 0 1 {name=p4 lab=GB}
C {iopin.sym} -1900 180 0 1 {name=p5 lab=VCN}
C {iopin.sym} -1900 -360 0 1 {name=p6 lab=PC}
C {iopin.sym} 1960 130 0 0 {name=p7 lab=TCA}
C {iopin.sym} 4060 130 0 0 {name=p8 lab=TCB}
C {iopin.sym} -1900 -250 0 1 {name=p9 lab=QGAIN0}
C {iopin.sym} -1900 -210 0 1 {name=p10 lab=QGAIN1}
C {iopin.sym} -1900 -170 0 1 {name=p11 lab=QGAIN2}
C {iopin.sym} -1900 -130 0 1 {name=p12 lab=QGAIN3}
C {iopin.sym} -1900 -90 0 1 {name=p13 lab=QGAIN4}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 450 0 0 {name=MNFAL l=2u w=85u ng=17 m=1 model=sg13_hv_nmos spiceprefix=X as=1.69e-11 ad=1.69e-11 ps=9.676e-05 pd=9.676e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 350 0 0 {name=MNFAU l=2u w=85u ng=17 m=1 model=sg13_hv_nmos spiceprefix=X as=1.69e-11 ad=1.69e-11 ps=9.676e-05 pd=9.676e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {fixed 17/16 of the quad copy,} 310 600 0 0 0.2 0.2 {}
T {2 in series x 17 fingers 5u/2u} 310 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 250 0 0 {name=MNFAC l=1u w=42.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.445e-11 ad=1.445e-11 ps=8.568e-05 pd=8.568e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {sine cascode density} 310 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 450 0 0 {name=MNBAL l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-12 ad=1.9e-12 ps=2.136e-05 pd=1.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 350 0 0 {name=MNBAU l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-12 ad=1.9e-12 ps=2.136e-05 pd=1.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MNBAC l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {feed 1/8, 2 in series} 60 600 0 0 0.2 0.2 {}
T {x 2 fingers 5u/2u} 60 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -550 0 0 {name=MPDA l=8u w=64u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X as=1.276e-11 ad=1.216e-11 ps=8.076e-05 pd=7.616e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -430 0 0 {name=MPDAC l=1u w=64u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X as=1.276e-11 ad=1.216e-11 ps=8.076e-05 pd=7.616e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {diode of 32 units 2u/8u,} 60 -300 0 0 0.2 0.2 {}
T {cascoded from PC} 60 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -550 0 0 {name=MPUA l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -430 0 0 {name=MPUAC l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {one unit to the tail} 560 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -550 0 0 {name=MPBA0 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -430 0 0 {name=MPBA0C l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {bit 0, 1 unit} 780 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -550 0 0 {name=MPBA1 l=8u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36e-12 ad=7.6e-13 ps=9.36e-06 pd=4.76e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -430 0 0 {name=MPBA1C l=1u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36e-12 ad=7.6e-13 ps=9.36e-06 pd=4.76e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {bit 1, 2 units} 1030 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 -550 0 0 {name=MPBA2 l=8u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=2.12e-12 ad=1.52e-12 ps=1.412e-05 pd=9.52e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 -430 0 0 {name=MPBA2C l=1u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=2.12e-12 ad=1.52e-12 ps=1.412e-05 pd=9.52e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {bit 2, 4 units} 1280 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -550 0 0 {name=MPBA3 l=8u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X as=3.64e-12 ad=3.04e-12 ps=2.364e-05 pd=1.904e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -430 0 0 {name=MPBA3C l=1u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X as=3.64e-12 ad=3.04e-12 ps=2.364e-05 pd=1.904e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {bit 3, 8 units} 1530 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 -550 0 0 {name=MPBA4 l=8u w=32u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X as=6.68e-12 ad=6.08e-12 ps=4.268e-05 pd=3.808e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 -430 0 0 {name=MPBA4C l=1u w=32u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X as=6.68e-12 ad=6.08e-12 ps=4.268e-05 pd=3.808e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {bit 4, 16 units} 1780 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 50 0 0 {name=MNSA0T l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 50 0 0 {name=MNSA0D l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 50 0 0 {name=MNSA1T l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 50 0 0 {name=MNSA1D l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 50 0 0 {name=MNSA2T l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 50 0 0 {name=MNSA2D l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 50 0 0 {name=MNSA3T l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 50 0 0 {name=MNSA3D l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 50 0 0 {name=MNSA4T l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1850 50 0 0 {name=MNSA4D l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {steering 1u/0.5u, 2 V of gate drive at the tail} 780 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2350 450 0 0 {name=MNFBL l=2u w=85u ng=17 m=1 model=sg13_hv_nmos spiceprefix=X as=1.69e-11 ad=1.69e-11 ps=9.676e-05 pd=9.676e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2350 350 0 0 {name=MNFBU l=2u w=85u ng=17 m=1 model=sg13_hv_nmos spiceprefix=X as=1.69e-11 ad=1.69e-11 ps=9.676e-05 pd=9.676e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {as tail A} 2410 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2350 250 0 0 {name=MNFBC l=1u w=42.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.445e-11 ad=1.445e-11 ps=8.568e-05 pd=8.568e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 450 0 0 {name=MNBBL l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-12 ad=1.9e-12 ps=2.136e-05 pd=1.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 350 0 0 {name=MNBBU l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-12 ad=1.9e-12 ps=2.136e-05 pd=1.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 250 0 0 {name=MNBBC l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -550 0 0 {name=MPDB l=8u w=64u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X as=1.276e-11 ad=1.216e-11 ps=8.076e-05 pd=7.616e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -430 0 0 {name=MPDBC l=1u w=64u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X as=1.276e-11 ad=1.216e-11 ps=8.076e-05 pd=7.616e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -550 0 0 {name=MPUB l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -430 0 0 {name=MPUBC l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2850 -550 0 0 {name=MPBB0 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2850 -430 0 0 {name=MPBB0C l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -550 0 0 {name=MPBB1 l=8u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36e-12 ad=7.6e-13 ps=9.36e-06 pd=4.76e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -430 0 0 {name=MPBB1C l=1u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36e-12 ad=7.6e-13 ps=9.36e-06 pd=4.76e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3350 -550 0 0 {name=MPBB2 l=8u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=2.12e-12 ad=1.52e-12 ps=1.412e-05 pd=9.52e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3350 -430 0 0 {name=MPBB2C l=1u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=2.12e-12 ad=1.52e-12 ps=1.412e-05 pd=9.52e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -550 0 0 {name=MPBB3 l=8u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X as=3.64e-12 ad=3.04e-12 ps=2.364e-05 pd=1.904e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -430 0 0 {name=MPBB3C l=1u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X as=3.64e-12 ad=3.04e-12 ps=2.364e-05 pd=1.904e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3850 -550 0 0 {name=MPBB4 l=8u w=32u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X as=6.68e-12 ad=6.08e-12 ps=4.268e-05 pd=3.808e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3850 -430 0 0 {name=MPBB4C l=1u w=32u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X as=6.68e-12 ad=6.08e-12 ps=4.268e-05 pd=3.808e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2850 50 0 0 {name=MNSB0T l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2950 50 0 0 {name=MNSB0D l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 50 0 0 {name=MNSB1T l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 50 0 0 {name=MNSB1D l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3350 50 0 0 {name=MNSB2T l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3450 50 0 0 {name=MNSB2D l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 50 0 0 {name=MNSB3T l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 50 0 0 {name=MNSB3D l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3850 50 0 0 {name=MNSB4T l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 3950 50 0 0 {name=MNSB4D l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 -550 0 0 {name=MPIQGAIN0 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 450 0 0 {name=MNIQGAIN0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 -550 0 0 {name=MPIQGAIN1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 450 0 0 {name=MNIQGAIN1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -550 0 0 {name=MPIQGAIN2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 450 0 0 {name=MNIQGAIN2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -550 0 0 {name=MPIQGAIN3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 450 0 0 {name=MNIQGAIN3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -550 0 0 {name=MPIQGAIN4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 450 0 0 {name=MNIQGAIN4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {minimum inverters} -970 500 0 0 0.2 0.2 {}
C {capa.sym} -1220 640 0 0 {name=CGA value=50f}
C {capa.sym} -1300 640 0 0 {name=CGB value=50f}
C {capa.sym} -1380 640 0 0 {name=CVCN value=50f}
C {capa.sym} -1860 640 0 0 {name=CPC value=50f}
C {capa.sym} 1920 640 0 0 {name=CTCA value=50f}
C {capa.sym} 4020 640 0 0 {name=CTCB value=50f}
C {capa.sym} -1780 640 0 0 {name=CQGAIN0 value=50f}
C {capa.sym} -1700 640 0 0 {name=CQGAIN1 value=50f}
C {capa.sym} -1620 640 0 0 {name=CQGAIN2 value=50f}
C {capa.sym} -1540 640 0 0 {name=CQGAIN3 value=50f}
C {capa.sym} -1460 640 0 0 {name=CQGAIN4 value=50f}
C {lab_wire.sym} -940 -230 0 0 {name=l1 lab=QGAIN0B}
C {lab_wire.sym} -740 -190 0 0 {name=l2 lab=QGAIN1B}
C {lab_wire.sym} -540 -150 0 0 {name=l3 lab=QGAIN2B}
C {lab_wire.sym} -340 -110 0 0 {name=l4 lab=QGAIN3B}
C {lab_wire.sym} -140 -70 0 0 {name=l5 lab=QGAIN4B}
C {lab_wire.sym} 300 -620 0 0 {name=l6 lab=PGA}
C {lab_wire.sym} 20 -490 0 0 {name=l7 lab=XDA}
C {lab_wire.sym} 20 300 0 0 {name=l8 lab=ZBA}
C {lab_wire.sym} 20 400 0 0 {name=l9 lab=NBA}
C {lab_wire.sym} 270 300 0 0 {name=l10 lab=ZFA}
C {lab_wire.sym} 270 400 0 0 {name=l11 lab=NFA}
C {lab_wire.sym} 520 -490 0 0 {name=l12 lab=XUA}
C {lab_wire.sym} 770 -490 0 0 {name=l13 lab=XBA0}
C {lab_wire.sym} 1020 -490 0 0 {name=l14 lab=XBA1}
C {lab_wire.sym} 1270 -490 0 0 {name=l15 lab=XBA2}
C {lab_wire.sym} 1520 -490 0 0 {name=l16 lab=XBA3}
C {lab_wire.sym} 1770 -490 0 0 {name=l17 lab=XBA4}
C {lab_wire.sym} 860 0 0 0 {name=l18 lab=PBA0}
C {lab_wire.sym} 1110 0 0 0 {name=l19 lab=PBA1}
C {lab_wire.sym} 1360 0 0 0 {name=l20 lab=PBA2}
C {lab_wire.sym} 1610 0 0 0 {name=l21 lab=PBA3}
C {lab_wire.sym} 1860 0 0 0 {name=l22 lab=PBA4}
C {lab_wire.sym} 2400 -620 0 0 {name=l23 lab=PGB}
C {lab_wire.sym} 2120 -490 0 0 {name=l24 lab=XDB}
C {lab_wire.sym} 2120 300 0 0 {name=l25 lab=ZBB}
C {lab_wire.sym} 2120 400 0 0 {name=l26 lab=NBB}
C {lab_wire.sym} 2370 300 0 0 {name=l27 lab=ZFB}
C {lab_wire.sym} 2370 400 0 0 {name=l28 lab=NFB}
C {lab_wire.sym} 2620 -490 0 0 {name=l29 lab=XUB}
C {lab_wire.sym} 2870 -490 0 0 {name=l30 lab=XBB0}
C {lab_wire.sym} 3120 -490 0 0 {name=l31 lab=XBB1}
C {lab_wire.sym} 3370 -490 0 0 {name=l32 lab=XBB2}
C {lab_wire.sym} 3620 -490 0 0 {name=l33 lab=XBB3}
C {lab_wire.sym} 3870 -490 0 0 {name=l34 lab=XBB4}
C {lab_wire.sym} 2960 0 0 0 {name=l35 lab=PBB0}
C {lab_wire.sym} 3210 0 0 0 {name=l36 lab=PBB1}
C {lab_wire.sym} 3460 0 0 0 {name=l37 lab=PBB2}
C {lab_wire.sym} 3710 0 0 0 {name=l38 lab=PBB3}
C {lab_wire.sym} 3960 0 0 0 {name=l39 lab=PBB4}
