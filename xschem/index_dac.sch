v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Index DAC} -1900 -920 0 0 0.4 0.4 {}
T {IB_DAC feeds a trimmed and a plain cascoded PMOS reference. The trimmed one is IB + (code - 16) IB/512: the code current} -1900 -880 0 0 0.2 0.2 {}
T {of the binary DAC is summed into GT and a fixed half step is taken back, so code 16 is nominal. Every source below is a} -1900 -860 0 0 0.2 0.2 {}
T {copy of a reference at the same L and density (gm/ID 3.6), so its ratio to the taps holds over temperature.} -1900 -840 0 0 0.2 0.2 {}
T {code complements} -1040 -780 0 0 0.2 0.2 {}
T {references} 0 -780 0 0 0.2 0.2 {}
T {code current} 1000 -780 0 0 0.2 0.2 {}
T {tap, offset and span currents} 2560 -780 0 0 0.2 0.2 {}
T {wire load estimates} -1860 720 0 0 0.2 0.2 {}
N -1900 -700 6350 -700 {lab=VDD}
N -1900 700 6350 700 {lab=VSS}
N -1900 380 20 380 {lab=IB_DAC}
N -1850 380 -1850 410 {lab=IB_DAC}
N -1850 470 -1850 700 {lab=VSS}
N -1900 -250 -1040 -250 {lab=INDEX0}
N -1040 -250 1260 -250 {lab=INDEX0}
N -1900 -210 -840 -210 {lab=INDEX1}
N -840 -210 1510 -210 {lab=INDEX1}
N -1900 -170 -640 -170 {lab=INDEX2}
N -640 -170 1760 -170 {lab=INDEX2}
N -1900 -130 -440 -130 {lab=INDEX3}
N -440 -130 2010 -130 {lab=INDEX3}
N -1900 -90 -240 -90 {lab=INDEX4}
N -240 -90 2260 -90 {lab=INDEX4}
N -980 -230 1360 -230 {lab=INDEX0B}
N -780 -190 1610 -190 {lab=INDEX1B}
N -580 -150 1860 -150 {lab=INDEX2B}
N -380 -110 2110 -110 {lab=INDEX3B}
N -180 -70 2360 -70 {lab=INDEX4B}
N -1780 -250 -1780 610 {lab=INDEX0}
N -1780 670 -1780 700 {lab=VSS}
N -1700 -210 -1700 610 {lab=INDEX1}
N -1700 670 -1700 700 {lab=VSS}
N -1620 -170 -1620 610 {lab=INDEX2}
N -1620 670 -1620 700 {lab=VSS}
N -1540 -130 -1540 610 {lab=INDEX3}
N -1540 670 -1540 700 {lab=VSS}
N -1460 -90 -1460 610 {lab=INDEX4}
N -1460 670 -1460 700 {lab=VSS}
N -980 -550 -980 -580 {lab=VDD}
N -980 -580 -980 -700 {lab=VDD}
N -980 450 -980 480 {lab=VSS}
N -980 480 -980 700 {lab=VSS}
N -980 -520 -980 420 {lab=INDEX0B}
N -1040 -550 -1040 450 {lab=INDEX0}
N -1040 -550 -1020 -550 {lab=INDEX0}
N -1040 450 -1020 450 {lab=INDEX0}
N -780 -550 -780 -580 {lab=VDD}
N -780 -580 -780 -700 {lab=VDD}
N -780 450 -780 480 {lab=VSS}
N -780 480 -780 700 {lab=VSS}
N -780 -520 -780 420 {lab=INDEX1B}
N -840 -550 -840 450 {lab=INDEX1}
N -840 -550 -820 -550 {lab=INDEX1}
N -840 450 -820 450 {lab=INDEX1}
N -580 -550 -580 -580 {lab=VDD}
N -580 -580 -580 -700 {lab=VDD}
N -580 450 -580 480 {lab=VSS}
N -580 480 -580 700 {lab=VSS}
N -580 -520 -580 420 {lab=INDEX2B}
N -640 -550 -640 450 {lab=INDEX2}
N -640 -550 -620 -550 {lab=INDEX2}
N -640 450 -620 450 {lab=INDEX2}
N -380 -550 -380 -580 {lab=VDD}
N -380 -580 -380 -700 {lab=VDD}
N -380 450 -380 480 {lab=VSS}
N -380 480 -380 700 {lab=VSS}
N -380 -520 -380 420 {lab=INDEX3B}
N -440 -550 -440 450 {lab=INDEX3}
N -440 -550 -420 -550 {lab=INDEX3}
N -440 450 -420 450 {lab=INDEX3}
N -180 -550 -180 -580 {lab=VDD}
N -180 -580 -180 -700 {lab=VDD}
N -180 450 -180 480 {lab=VSS}
N -180 480 -180 700 {lab=VSS}
N -180 -520 -180 420 {lab=INDEX4B}
N -240 -550 -240 450 {lab=INDEX4}
N -240 -550 -220 -550 {lab=INDEX4}
N -240 450 -220 450 {lab=INDEX4}
N 20 420 20 380 {lab=IB_DAC}
N -40 380 -40 540 {lab=IB_DAC}
N -40 450 -20 450 {lab=IB_DAC}
N 20 450 20 480 {lab=VSS}
N 20 480 20 700 {lab=VSS}
N -40 540 810 540 {lab=IB_DAC}
N 270 -550 270 -580 {lab=VDD}
N 270 -580 270 -700 {lab=VDD}
N 270 -520 270 -460 {lab=XT}
N 270 -430 270 -460 {lab=XT}
N 270 -400 270 420 {lab=GT}
N 270 450 270 480 {lab=VSS}
N 270 480 270 700 {lab=VSS}
N 210 -660 210 -550 {lab=GT}
N 210 -550 230 -550 {lab=GT}
N 210 -360 210 -430 {lab=VCP}
N 210 -430 230 -430 {lab=VCP}
N 210 540 210 450 {lab=IB_DAC}
N 210 450 230 450 {lab=IB_DAC}
N 270 -300 190 -300 {lab=GT}
N 190 -300 190 -660 {lab=GT}
N 190 -660 5360 -660 {lab=GT}
N 270 -300 1220 -300 {lab=GT}
N 470 -550 470 -580 {lab=VDD}
N 470 -580 470 -700 {lab=VDD}
N 470 -520 470 -460 {lab=XU}
N 470 -430 470 -460 {lab=XU}
N 470 -400 470 420 {lab=GU}
N 470 450 470 480 {lab=VSS}
N 470 480 470 700 {lab=VSS}
N 410 -640 410 -550 {lab=GU}
N 410 -550 430 -550 {lab=GU}
N 410 -360 410 -430 {lab=VCP}
N 410 -430 430 -430 {lab=VCP}
N 410 540 410 450 {lab=IB_DAC}
N 410 450 430 450 {lab=IB_DAC}
N 470 -280 390 -280 {lab=GU}
N 390 -280 390 -640 {lab=GU}
N 390 -640 6210 -640 {lab=GU}
N 670 -550 670 -580 {lab=VDD}
N 670 -580 670 -700 {lab=VDD}
N 670 -520 670 420 {lab=VCP}
N 670 450 670 480 {lab=VSS}
N 670 480 670 700 {lab=VSS}
N 610 -550 630 -550 {lab=VCP}
N 610 -550 610 -360 {lab=VCP}
N 210 -360 670 -360 {lab=VCP}
N 670 -360 6210 -360 {lab=VCP}
N 610 540 610 450 {lab=IB_DAC}
N 610 450 630 450 {lab=IB_DAC}
N 870 -550 870 -580 {lab=VDD}
N 870 -580 870 -700 {lab=VDD}
N 870 -520 870 420 {lab=GB}
N 870 450 870 480 {lab=VSS}
N 870 480 870 700 {lab=VSS}
N 870 -270 790 -270 {lab=GB}
N 790 -270 790 -620 {lab=GB}
N 790 -550 830 -550 {lab=GB}
N 790 -620 2260 -620 {lab=GB}
N 810 540 810 450 {lab=IB_DAC}
N 810 450 830 450 {lab=IB_DAC}
N 1070 -550 1070 -580 {lab=VDD}
N 1070 -580 1070 -700 {lab=VDD}
N 1070 -520 1070 -460 {lab=XHALF}
N 1070 -430 1070 -460 {lab=XHALF}
N 1070 -400 1070 -300 {lab=GT}
N 1010 -620 1010 -550 {lab=GB}
N 1010 -550 1030 -550 {lab=GB}
N 1010 -360 1010 -430 {lab=VCP}
N 1010 -430 1030 -430 {lab=VCP}
N 1120 420 1120 130 {lab=SUM}
N 1120 130 2320 130 {lab=SUM}
N 1060 450 1080 450 {lab=SUM}
N 1060 450 1060 200 {lab=SUM}
N 1060 200 1120 200 {lab=SUM}
N 1120 200 1160 200 {lab=SUM}
N 1160 200 1160 450 {lab=SUM}
N 1160 450 1180 450 {lab=SUM}
N 1120 450 1120 480 {lab=VSS}
N 1120 480 1120 700 {lab=VSS}
N 1220 420 1220 -300 {lab=GT}
N 1220 450 1220 480 {lab=VSS}
N 1220 480 1220 700 {lab=VSS}
N 1320 -550 1320 -580 {lab=VDD}
N 1320 -580 1320 -700 {lab=VDD}
N 1320 -520 1320 -460 {lab=XBIT0}
N 1320 -430 1320 -460 {lab=XBIT0}
N 1320 -400 1320 20 {lab=BIT0}
N 1320 0 1420 0 {lab=BIT0}
N 1420 0 1420 20 {lab=BIT0}
N 1260 -620 1260 -550 {lab=GB}
N 1260 -550 1280 -550 {lab=GB}
N 1260 -360 1260 -430 {lab=VCP}
N 1260 -430 1280 -430 {lab=VCP}
N 1320 80 1320 130 {lab=SUM}
N 1320 50 1350 50 {lab=VSS}
N 1350 50 1350 700 {lab=VSS}
N 1420 50 1420 80 {lab=VSS}
N 1420 80 1420 700 {lab=VSS}
N 1260 -250 1260 50 {lab=INDEX0}
N 1260 50 1280 50 {lab=INDEX0}
N 1360 -230 1360 50 {lab=INDEX0B}
N 1360 50 1380 50 {lab=INDEX0B}
N 1570 -550 1570 -580 {lab=VDD}
N 1570 -580 1570 -700 {lab=VDD}
N 1570 -520 1570 -460 {lab=XBIT1}
N 1570 -430 1570 -460 {lab=XBIT1}
N 1570 -400 1570 20 {lab=BIT1}
N 1570 0 1670 0 {lab=BIT1}
N 1670 0 1670 20 {lab=BIT1}
N 1510 -620 1510 -550 {lab=GB}
N 1510 -550 1530 -550 {lab=GB}
N 1510 -360 1510 -430 {lab=VCP}
N 1510 -430 1530 -430 {lab=VCP}
N 1570 80 1570 130 {lab=SUM}
N 1570 50 1600 50 {lab=VSS}
N 1600 50 1600 700 {lab=VSS}
N 1670 50 1670 80 {lab=VSS}
N 1670 80 1670 700 {lab=VSS}
N 1510 -210 1510 50 {lab=INDEX1}
N 1510 50 1530 50 {lab=INDEX1}
N 1610 -190 1610 50 {lab=INDEX1B}
N 1610 50 1630 50 {lab=INDEX1B}
N 1820 -550 1820 -580 {lab=VDD}
N 1820 -580 1820 -700 {lab=VDD}
N 1820 -520 1820 -460 {lab=XBIT2}
N 1820 -430 1820 -460 {lab=XBIT2}
N 1820 -400 1820 20 {lab=BIT2}
N 1820 0 1920 0 {lab=BIT2}
N 1920 0 1920 20 {lab=BIT2}
N 1760 -620 1760 -550 {lab=GB}
N 1760 -550 1780 -550 {lab=GB}
N 1760 -360 1760 -430 {lab=VCP}
N 1760 -430 1780 -430 {lab=VCP}
N 1820 80 1820 130 {lab=SUM}
N 1820 50 1850 50 {lab=VSS}
N 1850 50 1850 700 {lab=VSS}
N 1920 50 1920 80 {lab=VSS}
N 1920 80 1920 700 {lab=VSS}
N 1760 -170 1760 50 {lab=INDEX2}
N 1760 50 1780 50 {lab=INDEX2}
N 1860 -150 1860 50 {lab=INDEX2B}
N 1860 50 1880 50 {lab=INDEX2B}
N 2070 -550 2070 -580 {lab=VDD}
N 2070 -580 2070 -700 {lab=VDD}
N 2070 -520 2070 -460 {lab=XBIT3}
N 2070 -430 2070 -460 {lab=XBIT3}
N 2070 -400 2070 20 {lab=BIT3}
N 2070 0 2170 0 {lab=BIT3}
N 2170 0 2170 20 {lab=BIT3}
N 2010 -620 2010 -550 {lab=GB}
N 2010 -550 2030 -550 {lab=GB}
N 2010 -360 2010 -430 {lab=VCP}
N 2010 -430 2030 -430 {lab=VCP}
N 2070 80 2070 130 {lab=SUM}
N 2070 50 2100 50 {lab=VSS}
N 2100 50 2100 700 {lab=VSS}
N 2170 50 2170 80 {lab=VSS}
N 2170 80 2170 700 {lab=VSS}
N 2010 -130 2010 50 {lab=INDEX3}
N 2010 50 2030 50 {lab=INDEX3}
N 2110 -110 2110 50 {lab=INDEX3B}
N 2110 50 2130 50 {lab=INDEX3B}
N 2320 -550 2320 -580 {lab=VDD}
N 2320 -580 2320 -700 {lab=VDD}
N 2320 -520 2320 -460 {lab=XBIT4}
N 2320 -430 2320 -460 {lab=XBIT4}
N 2320 -400 2320 20 {lab=BIT4}
N 2320 0 2420 0 {lab=BIT4}
N 2420 0 2420 20 {lab=BIT4}
N 2260 -620 2260 -550 {lab=GB}
N 2260 -550 2280 -550 {lab=GB}
N 2260 -360 2260 -430 {lab=VCP}
N 2260 -430 2280 -430 {lab=VCP}
N 2320 80 2320 130 {lab=SUM}
N 2320 50 2350 50 {lab=VSS}
N 2350 50 2350 700 {lab=VSS}
N 2420 50 2420 80 {lab=VSS}
N 2420 80 2420 700 {lab=VSS}
N 2260 -90 2260 50 {lab=INDEX4}
N 2260 50 2280 50 {lab=INDEX4}
N 2360 -70 2360 50 {lab=INDEX4B}
N 2360 50 2380 50 {lab=INDEX4B}
N 2620 -550 2620 -580 {lab=VDD}
N 2620 -580 2620 -700 {lab=VDD}
N 2620 -520 2620 -460 {lab=XST1}
N 2620 -430 2620 -460 {lab=XST1}
N 2560 -660 2560 -550 {lab=GT}
N 2560 -550 2580 -550 {lab=GT}
N 2560 -360 2560 -430 {lab=VCP}
N 2560 -430 2580 -430 {lab=VCP}
N 2620 -400 2620 250 {lab=ST1}
N 2620 200 2670 200 {lab=ST1}
N 2670 200 2670 230 {lab=ST1}
N 2670 290 2670 700 {lab=VSS}
N 2820 -550 2820 -580 {lab=VDD}
N 2820 -580 2820 -700 {lab=VDD}
N 2820 -520 2820 -460 {lab=XST2}
N 2820 -430 2820 -460 {lab=XST2}
N 2760 -660 2760 -550 {lab=GT}
N 2760 -550 2780 -550 {lab=GT}
N 2760 -360 2760 -430 {lab=VCP}
N 2760 -430 2780 -430 {lab=VCP}
N 2820 -400 2820 250 {lab=ST2}
N 2820 200 2870 200 {lab=ST2}
N 2870 200 2870 230 {lab=ST2}
N 2870 290 2870 700 {lab=VSS}
N 3020 -550 3020 -580 {lab=VDD}
N 3020 -580 3020 -700 {lab=VDD}
N 3020 -520 3020 -460 {lab=XST3}
N 3020 -430 3020 -460 {lab=XST3}
N 2960 -660 2960 -550 {lab=GT}
N 2960 -550 2980 -550 {lab=GT}
N 2960 -360 2960 -430 {lab=VCP}
N 2960 -430 2980 -430 {lab=VCP}
N 3020 -400 3020 250 {lab=ST3}
N 3020 200 3070 200 {lab=ST3}
N 3070 200 3070 230 {lab=ST3}
N 3070 290 3070 700 {lab=VSS}
N 3220 -550 3220 -580 {lab=VDD}
N 3220 -580 3220 -700 {lab=VDD}
N 3220 -520 3220 -460 {lab=XST4}
N 3220 -430 3220 -460 {lab=XST4}
N 3160 -660 3160 -550 {lab=GT}
N 3160 -550 3180 -550 {lab=GT}
N 3160 -360 3160 -430 {lab=VCP}
N 3160 -430 3180 -430 {lab=VCP}
N 3220 -400 3220 250 {lab=ST4}
N 3220 200 3270 200 {lab=ST4}
N 3270 200 3270 230 {lab=ST4}
N 3270 290 3270 700 {lab=VSS}
N 3420 -550 3420 -580 {lab=VDD}
N 3420 -580 3420 -700 {lab=VDD}
N 3420 -520 3420 -460 {lab=XCT1}
N 3420 -430 3420 -460 {lab=XCT1}
N 3360 -660 3360 -550 {lab=GT}
N 3360 -550 3380 -550 {lab=GT}
N 3360 -360 3360 -430 {lab=VCP}
N 3360 -430 3380 -430 {lab=VCP}
N 3420 -400 3420 250 {lab=CT1}
N 3420 200 3470 200 {lab=CT1}
N 3470 200 3470 230 {lab=CT1}
N 3470 290 3470 700 {lab=VSS}
N 3620 -550 3620 -580 {lab=VDD}
N 3620 -580 3620 -700 {lab=VDD}
N 3620 -520 3620 -460 {lab=XCT2}
N 3620 -430 3620 -460 {lab=XCT2}
N 3560 -660 3560 -550 {lab=GT}
N 3560 -550 3580 -550 {lab=GT}
N 3560 -360 3560 -430 {lab=VCP}
N 3560 -430 3580 -430 {lab=VCP}
N 3620 -400 3620 250 {lab=CT2}
N 3620 200 3670 200 {lab=CT2}
N 3670 200 3670 230 {lab=CT2}
N 3670 290 3670 700 {lab=VSS}
N 3820 -550 3820 -580 {lab=VDD}
N 3820 -580 3820 -700 {lab=VDD}
N 3820 -520 3820 -460 {lab=XCT3}
N 3820 -430 3820 -460 {lab=XCT3}
N 3760 -660 3760 -550 {lab=GT}
N 3760 -550 3780 -550 {lab=GT}
N 3760 -360 3760 -430 {lab=VCP}
N 3760 -430 3780 -430 {lab=VCP}
N 3820 -400 3820 250 {lab=CT3}
N 3820 200 3870 200 {lab=CT3}
N 3870 200 3870 230 {lab=CT3}
N 3870 290 3870 700 {lab=VSS}
N 4020 -550 4020 -580 {lab=VDD}
N 4020 -580 4020 -700 {lab=VDD}
N 4020 -520 4020 -460 {lab=XCT4}
N 4020 -430 4020 -460 {lab=XCT4}
N 3960 -660 3960 -550 {lab=GT}
N 3960 -550 3980 -550 {lab=GT}
N 3960 -360 3960 -430 {lab=VCP}
N 3960 -430 3980 -430 {lab=VCP}
N 4020 -400 4020 250 {lab=CT4}
N 4020 200 4070 200 {lab=CT4}
N 4070 200 4070 230 {lab=CT4}
N 4070 290 4070 700 {lab=VSS}
N 4220 -550 4220 -580 {lab=VDD}
N 4220 -580 4220 -700 {lab=VDD}
N 4220 -520 4220 -460 {lab=XQ}
N 4220 -430 4220 -460 {lab=XQ}
N 4160 -660 4160 -550 {lab=GT}
N 4160 -550 4180 -550 {lab=GT}
N 4160 -360 4160 -430 {lab=VCP}
N 4160 -430 4180 -430 {lab=VCP}
N 4220 -400 4220 250 {lab=IQ}
N 4220 200 4270 200 {lab=IQ}
N 4270 200 4270 230 {lab=IQ}
N 4270 290 4270 700 {lab=VSS}
N 4420 -550 4420 -580 {lab=VDD}
N 4420 -580 4420 -700 {lab=VDD}
N 4420 -520 4420 -460 {lab=XP}
N 4420 -430 4420 -460 {lab=XP}
N 4360 -660 4360 -550 {lab=GT}
N 4360 -550 4380 -550 {lab=GT}
N 4360 -360 4360 -430 {lab=VCP}
N 4360 -430 4380 -430 {lab=VCP}
N 4420 -400 4420 250 {lab=IP}
N 4420 200 4470 200 {lab=IP}
N 4470 200 4470 230 {lab=IP}
N 4470 290 4470 700 {lab=VSS}
N 4620 -550 4620 -580 {lab=VDD}
N 4620 -580 4620 -700 {lab=VDD}
N 4620 -520 4620 -460 {lab=XPM}
N 4620 -430 4620 -460 {lab=XPM}
N 4560 -660 4560 -550 {lab=GT}
N 4560 -550 4580 -550 {lab=GT}
N 4560 -360 4560 -430 {lab=VCP}
N 4560 -430 4580 -430 {lab=VCP}
N 4620 -400 4620 250 {lab=IPMID}
N 4620 200 4670 200 {lab=IPMID}
N 4670 200 4670 230 {lab=IPMID}
N 4670 290 4670 700 {lab=VSS}
N 4820 -550 4820 -580 {lab=VDD}
N 4820 -580 4820 -700 {lab=VDD}
N 4820 -520 4820 -460 {lab=XQF}
N 4820 -430 4820 -460 {lab=XQF}
N 4760 -660 4760 -550 {lab=GT}
N 4760 -550 4780 -550 {lab=GT}
N 4760 -360 4760 -430 {lab=VCP}
N 4760 -430 4780 -430 {lab=VCP}
N 4820 -400 4820 420 {lab=QD}
N 4820 450 4820 480 {lab=VSS}
N 4820 480 4820 700 {lab=VSS}
N 4760 450 4780 450 {lab=QD}
N 4760 450 4760 300 {lab=QD}
N 4760 300 4820 300 {lab=QD}
N 4820 300 4960 300 {lab=QD}
N 4960 300 4960 450 {lab=QD}
N 4960 450 4980 450 {lab=QD}
N 5020 450 5020 480 {lab=VSS}
N 5020 480 5020 700 {lab=VSS}
N 5020 420 5020 350 {lab=IQRET}
N 5020 350 5160 350 {lab=IQRET}
N 5120 350 5120 360 {lab=IQRET}
N 5120 420 5120 700 {lab=VSS}
N 5420 -550 5420 -580 {lab=VDD}
N 5420 -580 5420 -700 {lab=VDD}
N 5420 -520 5420 -460 {lab=XPF}
N 5420 -430 5420 -460 {lab=XPF}
N 5360 -660 5360 -550 {lab=GT}
N 5360 -550 5380 -550 {lab=GT}
N 5360 -360 5360 -430 {lab=VCP}
N 5360 -430 5380 -430 {lab=VCP}
N 5420 -400 5420 420 {lab=PD}
N 5420 450 5420 480 {lab=VSS}
N 5420 480 5420 700 {lab=VSS}
N 5360 450 5380 450 {lab=PD}
N 5360 450 5360 300 {lab=PD}
N 5360 300 5420 300 {lab=PD}
N 5420 300 5860 300 {lab=PD}
N 5560 300 5560 450 {lab=PD}
N 5560 450 5580 450 {lab=PD}
N 5620 450 5620 480 {lab=VSS}
N 5620 480 5620 700 {lab=VSS}
N 5620 420 5620 350 {lab=IPRETN}
N 5620 350 5760 350 {lab=IPRETN}
N 5720 350 5720 360 {lab=IPRETN}
N 5720 420 5720 700 {lab=VSS}
N 5860 300 5860 450 {lab=PD}
N 5860 450 5880 450 {lab=PD}
N 5920 450 5920 480 {lab=VSS}
N 5920 480 5920 700 {lab=VSS}
N 5920 420 5920 350 {lab=IPRETF}
N 5920 350 6060 350 {lab=IPRETF}
N 6020 350 6020 360 {lab=IPRETF}
N 6020 420 6020 700 {lab=VSS}
N 6270 -550 6270 -580 {lab=VDD}
N 6270 -580 6270 -700 {lab=VDD}
N 6270 -520 6270 -460 {lab=XS}
N 6270 -430 6270 -460 {lab=XS}
N 6210 -640 6210 -550 {lab=GU}
N 6210 -550 6230 -550 {lab=GU}
N 6210 -360 6210 -430 {lab=VCP}
N 6210 -430 6230 -430 {lab=VCP}
N 6270 -400 6270 250 {lab=ISPAN}
N 6270 200 6320 200 {lab=ISPAN}
N 6320 200 6320 230 {lab=ISPAN}
N 6320 290 6320 700 {lab=VSS}
C {iopin.sym} -1900 -700 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1900 700 0 1 {name=p2 lab=VSS}
C {iopin.sym} -1900 380 0 1 {name=p3 lab=IB_DAC}
C {iopin.sym} -1900 -250 0 1 {name=p4 lab=INDEX0}
C {iopin.sym} -1900 -210 0 1 {name=p5 lab=INDEX1}
C {iopin.sym} -1900 -170 0 1 {name=p6 lab=INDEX2}
C {iopin.sym} -1900 -130 0 1 {name=p7 lab=INDEX3}
C {iopin.sym} -1900 -90 0 1 {name=p8 lab=INDEX4}
C {iopin.sym} 2620 250 1 0 {name=p9 lab=ST1}
C {iopin.sym} 2820 250 1 0 {name=p10 lab=ST2}
C {iopin.sym} 3020 250 1 0 {name=p11 lab=ST3}
C {iopin.sym} 3220 250 1 0 {name=p12 lab=ST4}
C {iopin.sym} 3420 250 1 0 {name=p13 lab=CT1}
C {iopin.sym} 3620 250 1 0 {name=p14 lab=CT2}
C {iopin.sym} 3820 250 1 0 {name=p15 lab=CT3}
C {iopin.sym} 4020 250 1 0 {name=p16 lab=CT4}
C {iopin.sym} 4220 250 1 0 {name=p17 lab=IQ}
C {iopin.sym} 5160 350 0 0 {name=p18 lab=IQRET}
C {iopin.sym} 4420 250 1 0 {name=p19 lab=IP}
C {iopin.sym} 4620 250 1 0 {name=p20 lab=IPMID}
C {iopin.sym} 5760 350 0 0 {name=p21 lab=IPRETN}
C {iopin.sym} 6060 350 0 0 {name=p22 lab=IPRETF}
C {iopin.sym} 6270 250 1 0 {name=p23 lab=ISPAN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 450 0 0 {name=MNREF l=14u w=32u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X as=6.38e-12 ad=6.08e-12 ps=4.676e-05 pd=4.416e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {input diode, 32 x 1u/14u at the 0.91 V of an 8u/4u} -60 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 450 0 0 {name=MNTRIM l=14u w=32u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X as=6.38e-12 ad=6.08e-12 ps=4.676e-05 pd=4.416e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 450 0 0 {name=MNPLAIN l=14u w=32u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X as=6.38e-12 ad=6.08e-12 ps=4.676e-05 pd=4.416e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 450 0 0 {name=MNCAS l=14u w=32u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X as=6.38e-12 ad=6.08e-12 ps=4.676e-05 pd=4.416e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {1:1 copies} 280 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 450 0 0 {name=MNSTEP l=14u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X as=7.2e-13 ad=7.2e-13 ps=5.44e-06 pd=5.44e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {3 IB/32, LSB 3 IB/1024} 880 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 -550 0 0 {name=MPCAS l=8u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=4.08e-12 ad=4.08e-12 ps=2.468e-05 pd=2.468e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {1.4 V below VDD,} 680 -502 0 0 0.2 0.2 {}
T {0.25 V over saturation} 680 -482 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -550 0 0 {name=MPTRIM l=8u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -430 0 0 {name=MPTRIMC l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {trimmed reference,} 280 -260 0 0 0.2 0.2 {}
T {10 uA, gm/ID 3.6} 280 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -550 0 0 {name=MPPLAIN l=8u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -430 0 0 {name=MPPLAINC l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {plain reference} 480 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 -550 0 0 {name=MPSTEP l=8u w=32u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X as=6.38e-12 ad=6.08e-12 ps=4.676e-05 pd=4.416e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {diode of 32 units 1u/8u} 880 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -550 0 0 {name=MPHALF l=8u w=16u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X as=3.34e-12 ad=3.04e-12 ps=2.468e-05 pd=2.208e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {half step, 16 units} 1080 -502 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -550 0 0 {name=MPBIT0 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1550 -550 0 0 {name=MPBIT1 l=8u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=3.8e-13 ps=5.36e-06 pd=2.76e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -550 0 0 {name=MPBIT2 l=8u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=1.06e-12 ad=7.6e-13 ps=8.12e-06 pd=5.52e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2050 -550 0 0 {name=MPBIT3 l=8u w=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X as=1.82e-12 ad=1.52e-12 ps=1.364e-05 pd=1.104e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -550 0 0 {name=MPBIT4 l=8u w=16u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X as=3.34e-12 ad=3.04e-12 ps=2.468e-05 pd=2.208e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -430 0 0 {name=MPHALFC l=1u w=16u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X as=3.34e-12 ad=3.04e-12 ps=2.468e-05 pd=2.208e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -430 0 0 {name=MPBIT0C l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {bit 0, 1 unit} 1330 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1550 -430 0 0 {name=MPBIT1C l=1u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=3.8e-13 ps=5.36e-06 pd=2.76e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {bit 1, 2 units} 1580 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -430 0 0 {name=MPBIT2C l=1u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=1.06e-12 ad=7.6e-13 ps=8.12e-06 pd=5.52e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {bit 2, 4 units} 1830 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2050 -430 0 0 {name=MPBIT3C l=1u w=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X as=1.82e-12 ad=1.52e-12 ps=1.364e-05 pd=1.104e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {bit 3, 8 units} 2080 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -430 0 0 {name=MPBIT4C l=1u w=16u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X as=3.34e-12 ad=3.04e-12 ps=2.468e-05 pd=2.208e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {bit 4, 16 units} 2330 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 50 0 0 {name=MNON0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 50 0 0 {name=MNOFF0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 -550 0 0 {name=MPI0 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 450 0 0 {name=MNI0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 50 0 0 {name=MNON1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 50 0 0 {name=MNOFF1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 -550 0 0 {name=MPI1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 450 0 0 {name=MNI1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 50 0 0 {name=MNON2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 50 0 0 {name=MNOFF2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -550 0 0 {name=MPI2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 450 0 0 {name=MNI2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2050 50 0 0 {name=MNON3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2150 50 0 0 {name=MNOFF3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -550 0 0 {name=MPI3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 450 0 0 {name=MNI3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 50 0 0 {name=MNON4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 50 0 0 {name=MNOFF4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {steering switches, minimum size} 1330 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -550 0 0 {name=MPI4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 450 0 0 {name=MNI4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {minimum inverters} -970 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 450 0 0 {name=MNSUM l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 450 0 0 {name=MNSUMC l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {code sum 1:1, long for low DIBL} 1130 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -550 0 0 {name=MPST1 l=8u w=38.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.319e-11 ad=1.319e-11 ps=7.828e-05 pd=7.828e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -430 0 0 {name=MPST1C l=1u w=38.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.319e-11 ad=1.319e-11 ps=7.828e-05 pd=7.828e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -550 0 0 {name=MPST2 l=8u w=38.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.319e-11 ad=1.319e-11 ps=7.828e-05 pd=7.828e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -430 0 0 {name=MPST2C l=1u w=38.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.319e-11 ad=1.319e-11 ps=7.828e-05 pd=7.828e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -550 0 0 {name=MPST3 l=8u w=38.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.319e-11 ad=1.319e-11 ps=7.828e-05 pd=7.828e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -430 0 0 {name=MPST3C l=1u w=38.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.319e-11 ad=1.319e-11 ps=7.828e-05 pd=7.828e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -550 0 0 {name=MPST4 l=8u w=38.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.319e-11 ad=1.319e-11 ps=7.828e-05 pd=7.828e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -430 0 0 {name=MPST4C l=1u w=38.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.319e-11 ad=1.319e-11 ps=7.828e-05 pd=7.828e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -550 0 0 {name=MPCT1 l=8u w=38.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.319e-11 ad=1.319e-11 ps=7.828e-05 pd=7.828e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -430 0 0 {name=MPCT1C l=1u w=38.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.319e-11 ad=1.319e-11 ps=7.828e-05 pd=7.828e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -550 0 0 {name=MPCT2 l=8u w=38.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.319e-11 ad=1.319e-11 ps=7.828e-05 pd=7.828e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -430 0 0 {name=MPCT2C l=1u w=38.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.319e-11 ad=1.319e-11 ps=7.828e-05 pd=7.828e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -550 0 0 {name=MPCT3 l=8u w=38.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.319e-11 ad=1.319e-11 ps=7.828e-05 pd=7.828e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -430 0 0 {name=MPCT3C l=1u w=38.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.319e-11 ad=1.319e-11 ps=7.828e-05 pd=7.828e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -550 0 0 {name=MPCT4 l=8u w=38.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.319e-11 ad=1.319e-11 ps=7.828e-05 pd=7.828e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -430 0 0 {name=MPCT4C l=1u w=38.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.319e-11 ad=1.319e-11 ps=7.828e-05 pd=7.828e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {taps 38.8u/8u = 1.94 x reference, cascodes of equal width} 2630 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -550 0 0 {name=MPIQ l=8u w=57.11u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.942e-11 ad=1.942e-11 ps=0.0001149 pd=0.0001149
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -430 0 0 {name=MPIQC l=1u w=57.11u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.942e-11 ad=1.942e-11 ps=0.0001149 pd=0.0001149
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {Iq 57.11u/8u} 4230 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -550 0 0 {name=MPIP l=8u w=42.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.442e-11 ad=1.442e-11 ps=8.548e-05 pd=8.548e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -430 0 0 {name=MPIPC l=1u w=42.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.442e-11 ad=1.442e-11 ps=8.548e-05 pd=8.548e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 -550 0 0 {name=MPIPM l=8u w=42.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.442e-11 ad=1.442e-11 ps=8.548e-05 pd=8.548e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 -430 0 0 {name=MPIPMC l=1u w=42.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.442e-11 ad=1.442e-11 ps=8.548e-05 pd=8.548e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {Ip 42.4u/8u} 4430 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 -550 0 0 {name=MPQF l=8u w=57.11u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.942e-11 ad=1.942e-11 ps=0.0001149 pd=0.0001149
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 -430 0 0 {name=MPQFC l=1u w=57.11u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.942e-11 ad=1.942e-11 ps=0.0001149 pd=0.0001149
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of Iq for its return} 4830 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 450 0 0 {name=MNQD l=16u w=34.27u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.165e-11 ad=1.165e-11 ps=6.922e-05 pd=6.922e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 450 0 0 {name=MNRET l=16u w=34.27u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.165e-11 ad=1.165e-11 ps=6.922e-05 pd=6.922e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {diode and 1:1 sink at L 16u, gm/ID 3.9} 4830 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 -550 0 0 {name=MPPF l=8u w=42.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.442e-11 ad=1.442e-11 ps=8.548e-05 pd=8.548e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 -430 0 0 {name=MPPFC l=1u w=42.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.442e-11 ad=1.442e-11 ps=8.548e-05 pd=8.548e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of Ip for its returns} 5430 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 450 0 0 {name=MNPD l=16u w=25.44u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=8.65e-12 ad=8.65e-12 ps=5.156e-05 pd=5.156e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 450 0 0 {name=MNRETN l=16u w=25.44u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=8.65e-12 ad=8.65e-12 ps=5.156e-05 pd=5.156e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 5900 450 0 0 {name=MNRETF l=16u w=25.44u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=8.65e-12 ad=8.65e-12 ps=5.156e-05 pd=5.156e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {diode and two 1:1 sinks at L 16u} 5430 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6250 -550 0 0 {name=MPSPAN l=8u w=77.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=2.645e-11 ad=2.645e-11 ps=0.0001563 pd=0.0001563
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 6250 -430 0 0 {name=MPSPANC l=1u w=77.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=2.645e-11 ad=2.645e-11 ps=0.0001563 pd=0.0001563
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {plain, 2 x 1.94 x + 0.08 %} 6280 -280 0 0 0.2 0.2 {}
C {capa.sym} -1850 440 0 0 {name=CIB_DAC value=50f}
C {capa.sym} -1780 640 0 0 {name=CINDEX0 value=50f}
C {capa.sym} -1700 640 0 0 {name=CINDEX1 value=50f}
C {capa.sym} -1620 640 0 0 {name=CINDEX2 value=50f}
C {capa.sym} -1540 640 0 0 {name=CINDEX3 value=50f}
C {capa.sym} -1460 640 0 0 {name=CINDEX4 value=50f}
C {capa.sym} 2670 260 0 0 {name=CST1 value=50f}
C {capa.sym} 2870 260 0 0 {name=CST2 value=50f}
C {capa.sym} 3070 260 0 0 {name=CST3 value=50f}
C {capa.sym} 3270 260 0 0 {name=CST4 value=50f}
C {capa.sym} 3470 260 0 0 {name=CCT1 value=50f}
C {capa.sym} 3670 260 0 0 {name=CCT2 value=50f}
C {capa.sym} 3870 260 0 0 {name=CCT3 value=50f}
C {capa.sym} 4070 260 0 0 {name=CCT4 value=50f}
C {capa.sym} 4270 260 0 0 {name=CIQ value=50f}
C {capa.sym} 5120 390 0 0 {name=CIQRET value=50f}
C {capa.sym} 4470 260 0 0 {name=CIP value=50f}
C {capa.sym} 4670 260 0 0 {name=CIPMID value=50f}
C {capa.sym} 5720 390 0 0 {name=CIPRETN value=50f}
C {capa.sym} 6020 390 0 0 {name=CIPRETF value=50f}
C {capa.sym} 6320 260 0 0 {name=CISPAN value=50f}
C {lab_wire.sym} -940 -230 0 0 {name=l1 lab=INDEX0B}
C {lab_wire.sym} -740 -190 0 0 {name=l2 lab=INDEX1B}
C {lab_wire.sym} -540 -150 0 0 {name=l3 lab=INDEX2B}
C {lab_wire.sym} -340 -110 0 0 {name=l4 lab=INDEX3B}
C {lab_wire.sym} -140 -70 0 0 {name=l5 lab=INDEX4B}
C {lab_wire.sym} 1150 -300 0 0 {name=l6 lab=GT}
C {lab_wire.sym} 470 0 0 0 {name=l7 lab=GU}
C {lab_wire.sym} 670 0 0 0 {name=l8 lab=VCP}
C {lab_wire.sym} 870 0 0 0 {name=l9 lab=GB}
C {lab_wire.sym} 270 -490 0 0 {name=l10 lab=XT}
C {lab_wire.sym} 470 -490 0 0 {name=l11 lab=XU}
C {lab_wire.sym} 1070 -490 0 0 {name=l12 lab=XHALF}
C {lab_wire.sym} 1320 -490 0 0 {name=l13 lab=XBIT0}
C {lab_wire.sym} 1570 -490 0 0 {name=l14 lab=XBIT1}
C {lab_wire.sym} 1820 -490 0 0 {name=l15 lab=XBIT2}
C {lab_wire.sym} 2070 -490 0 0 {name=l16 lab=XBIT3}
C {lab_wire.sym} 2320 -490 0 0 {name=l17 lab=XBIT4}
C {lab_wire.sym} 1410 0 0 0 {name=l18 lab=BIT0}
C {lab_wire.sym} 1660 0 0 0 {name=l19 lab=BIT1}
C {lab_wire.sym} 1910 0 0 0 {name=l20 lab=BIT2}
C {lab_wire.sym} 2160 0 0 0 {name=l21 lab=BIT3}
C {lab_wire.sym} 2410 0 0 0 {name=l22 lab=BIT4}
C {lab_wire.sym} 1450 130 0 0 {name=l23 lab=SUM}
C {lab_wire.sym} 2620 -490 0 0 {name=l24 lab=XST1}
C {lab_wire.sym} 2820 -490 0 0 {name=l25 lab=XST2}
C {lab_wire.sym} 3020 -490 0 0 {name=l26 lab=XST3}
C {lab_wire.sym} 3220 -490 0 0 {name=l27 lab=XST4}
C {lab_wire.sym} 3420 -490 0 0 {name=l28 lab=XCT1}
C {lab_wire.sym} 3620 -490 0 0 {name=l29 lab=XCT2}
C {lab_wire.sym} 3820 -490 0 0 {name=l30 lab=XCT3}
C {lab_wire.sym} 4020 -490 0 0 {name=l31 lab=XCT4}
C {lab_wire.sym} 4220 -490 0 0 {name=l32 lab=XQ}
C {lab_wire.sym} 4420 -490 0 0 {name=l33 lab=XP}
C {lab_wire.sym} 4620 -490 0 0 {name=l34 lab=XPM}
C {lab_wire.sym} 4820 -490 0 0 {name=l35 lab=XQF}
C {lab_wire.sym} 4820 0 0 0 {name=l36 lab=QD}
C {lab_wire.sym} 5420 -490 0 0 {name=l37 lab=XPF}
C {lab_wire.sym} 5420 0 0 0 {name=l38 lab=PD}
C {lab_wire.sym} 6270 -490 0 0 {name=l39 lab=XS}
