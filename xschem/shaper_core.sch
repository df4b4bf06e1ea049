v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Shaper cores: sine and cosine multiple-differential-pair shapers} -200 -800 0 0 0.4 0.4 {}
T {Each ladder is five segments of 4 kohm, two 2 kohm units each (rppd 2u x 15.21u, 0.19 percent rsh sigma per unit).} -200 -760 0 0 0.2 0.2 {}
T {Every HBT group is 16 separate Nx=1 devices, because separate devices match as 1/sqrt(count) and a larger Nx does not.} -200 -740 0 0 0.2 0.2 {}
T {Self-heating is off: a device at about 1 uA warms by 0.01 K, and the thermal node returns NaN at -40 C once it is cut off.} -200 -720 0 0 0.2 0.2 {}
T {sine ladder} 440 -460 0 0 0.2 0.2 {}
T {core A emitters on TSA, core B emitters on TSB} 0 190 0 0 0.2 0.2 {}
T {cosine ladder} 3240 -460 0 0 0.2 0.2 {}
T {core A emitters on TCA, core B emitters on TCB} 2800 190 0 0 0.2 0.2 {}
N -200 300 5200 300 {lab=VSS}
N -100 -500 40 -500 {lab=SNEAR}
N 40 -500 110 -500 {lab=SNEAR}
N 170 -500 310 -500 {lab=SL0_1}
N 370 -500 440 -500 {lab=ST1}
N 440 -500 510 -500 {lab=ST1}
N 570 -500 710 -500 {lab=SL1_1}
N 770 -500 840 -500 {lab=ST2}
N 840 -500 910 -500 {lab=ST2}
N 970 -500 1110 -500 {lab=SL2_1}
N 1170 -500 1240 -500 {lab=ST3}
N 1240 -500 1310 -500 {lab=ST3}
N 1370 -500 1510 -500 {lab=SL3_1}
N 1570 -500 1640 -500 {lab=ST4}
N 1640 -500 1710 -500 {lab=ST4}
N 1770 -500 1910 -500 {lab=SL4_1}
N 1970 -500 2040 -500 {lab=SFAR}
N 2040 -500 2140 -500 {lab=SFAR}
N 440 -500 440 -580 {lab=ST1}
N 840 -500 840 -580 {lab=ST2}
N 1240 -500 1240 -580 {lab=ST3}
N 1640 -500 1640 -580 {lab=ST4}
N 40 -500 40 0 {lab=SNEAR}
N 440 -500 440 0 {lab=ST1}
N 840 -500 840 0 {lab=ST2}
N 1240 -500 1240 0 {lab=ST3}
N 1640 -500 1640 0 {lab=ST4}
N 2040 -500 2040 0 {lab=SFAR}
N -20 -250 2300 -250 {lab=SP}
N 100 -200 2300 -200 {lab=SN}
N -200 100 1980 100 {lab=TSA}
N -200 150 2100 150 {lab=TSB}
N 20 0 60 0 {lab=SNEAR}
N -20 -30 -20 -250 {lab=SP}
N 100 -30 100 -200 {lab=SN}
N -20 30 -20 100 {lab=TSA}
N 100 30 100 150 {lab=TSB}
N -20 0 -50 0 {lab=VSS}
N -50 0 -50 300 {lab=VSS}
N 100 0 130 0 {lab=VSS}
N 130 0 130 300 {lab=VSS}
N 420 0 460 0 {lab=ST1}
N 380 -30 380 -200 {lab=SN}
N 500 -30 500 -250 {lab=SP}
N 380 30 380 100 {lab=TSA}
N 500 30 500 150 {lab=TSB}
N 380 0 350 0 {lab=VSS}
N 350 0 350 300 {lab=VSS}
N 500 0 530 0 {lab=VSS}
N 530 0 530 300 {lab=VSS}
N 820 0 860 0 {lab=ST2}
N 780 -30 780 -250 {lab=SP}
N 900 -30 900 -200 {lab=SN}
N 780 30 780 100 {lab=TSA}
N 900 30 900 150 {lab=TSB}
N 780 0 750 0 {lab=VSS}
N 750 0 750 300 {lab=VSS}
N 900 0 930 0 {lab=VSS}
N 930 0 930 300 {lab=VSS}
N 1220 0 1260 0 {lab=ST3}
N 1180 -30 1180 -200 {lab=SN}
N 1300 -30 1300 -250 {lab=SP}
N 1180 30 1180 100 {lab=TSA}
N 1300 30 1300 150 {lab=TSB}
N 1180 0 1150 0 {lab=VSS}
N 1150 0 1150 300 {lab=VSS}
N 1300 0 1330 0 {lab=VSS}
N 1330 0 1330 300 {lab=VSS}
N 1620 0 1660 0 {lab=ST4}
N 1580 -30 1580 -250 {lab=SP}
N 1700 -30 1700 -200 {lab=SN}
N 1580 30 1580 100 {lab=TSA}
N 1700 30 1700 150 {lab=TSB}
N 1580 0 1550 0 {lab=VSS}
N 1550 0 1550 300 {lab=VSS}
N 1700 0 1730 0 {lab=VSS}
N 1730 0 1730 300 {lab=VSS}
N 2020 0 2060 0 {lab=SFAR}
N 1980 -30 1980 -200 {lab=SN}
N 2100 -30 2100 -250 {lab=SP}
N 1980 30 1980 100 {lab=TSA}
N 2100 30 2100 150 {lab=TSB}
N 1980 0 1950 0 {lab=VSS}
N 1950 0 1950 300 {lab=VSS}
N 2100 0 2130 0 {lab=VSS}
N 2130 0 2130 300 {lab=VSS}
N 2700 -500 2840 -500 {lab=CNEAR}
N 2840 -500 2910 -500 {lab=CNEAR}
N 2970 -500 3110 -500 {lab=CL0_1}
N 3170 -500 3240 -500 {lab=CT1}
N 3240 -500 3310 -500 {lab=CT1}
N 3370 -500 3510 -500 {lab=CL1_1}
N 3570 -500 3640 -500 {lab=CT2}
N 3640 -500 3710 -500 {lab=CT2}
N 3770 -500 3910 -500 {lab=CL2_1}
N 3970 -500 4040 -500 {lab=CT3}
N 4040 -500 4110 -500 {lab=CT3}
N 4170 -500 4310 -500 {lab=CL3_1}
N 4370 -500 4440 -500 {lab=CT4}
N 4440 -500 4510 -500 {lab=CT4}
N 4570 -500 4710 -500 {lab=CL4_1}
N 4770 -500 4840 -500 {lab=CFAR}
N 4840 -500 4940 -500 {lab=CFAR}
N 3240 -500 3240 -580 {lab=CT1}
N 3640 -500 3640 -580 {lab=CT2}
N 4040 -500 4040 -580 {lab=CT3}
N 4440 -500 4440 -580 {lab=CT4}
N 2840 -500 2840 0 {lab=CNEAR}
N 3240 -500 3240 0 {lab=CT1}
N 3640 -500 3640 0 {lab=CT2}
N 4040 -500 4040 0 {lab=CT3}
N 4440 -500 4440 0 {lab=CT4}
N 4840 -500 4840 0 {lab=CFAR}
N 2780 -250 5100 -250 {lab=CP}
N 2900 -200 5100 -200 {lab=CN}
N 2600 100 4780 100 {lab=TCA}
N 2600 150 4900 150 {lab=TCB}
N 2820 0 2860 0 {lab=CNEAR}
N 2780 -30 2780 -250 {lab=CP}
N 2900 -30 2900 -200 {lab=CN}
N 2780 30 2780 100 {lab=TCA}
N 2900 30 2900 150 {lab=TCB}
N 2780 0 2750 0 {lab=VSS}
N 2750 0 2750 300 {lab=VSS}
N 2900 0 2930 0 {lab=VSS}
N 2930 0 2930 300 {lab=VSS}
N 3220 0 3260 0 {lab=CT1}
N 3180 -30 3180 -200 {lab=CN}
N 3300 -30 3300 -250 {lab=CP}
N 3180 30 3180 100 {lab=TCA}
N 3300 30 3300 150 {lab=TCB}
N 3180 0 3150 0 {lab=VSS}
N 3150 0 3150 300 {lab=VSS}
N 3300 0 3330 0 {lab=VSS}
N 3330 0 3330 300 {lab=VSS}
N 3620 0 3660 0 {lab=CT2}
N 3580 -30 3580 -250 {lab=CP}
N 3700 -30 3700 -200 {lab=CN}
N 3580 30 3580 100 {lab=TCA}
N 3700 30 3700 150 {lab=TCB}
N 3580 0 3550 0 {lab=VSS}
N 3550 0 3550 300 {lab=VSS}
N 3700 0 3730 0 {lab=VSS}
N 3730 0 3730 300 {lab=VSS}
N 4020 0 4060 0 {lab=CT3}
N 3980 -30 3980 -200 {lab=CN}
N 4100 -30 4100 -250 {lab=CP}
N 3980 30 3980 100 {lab=TCA}
N 4100 30 4100 150 {lab=TCB}
N 3980 0 3950 0 {lab=VSS}
N 3950 0 3950 300 {lab=VSS}
N 4100 0 4130 0 {lab=VSS}
N 4130 0 4130 300 {lab=VSS}
N 4420 0 4460 0 {lab=CT4}
N 4380 -30 4380 -250 {lab=CP}
N 4500 -30 4500 -200 {lab=CN}
N 4380 30 4380 100 {lab=TCA}
N 4500 30 4500 150 {lab=TCB}
N 4380 0 4350 0 {lab=VSS}
N 4350 0 4350 300 {lab=VSS}
N 4500 0 4530 0 {lab=VSS}
N 4530 0 4530 300 {lab=VSS}
N 4820 0 4860 0 {lab=CFAR}
N 4780 -30 4780 -200 {lab=CN}
N 4900 -30 4900 -250 {lab=CP}
N 4780 30 4780 100 {lab=TCA}
N 4900 30 4900 150 {lab=TCB}
N 4780 0 4750 0 {lab=VSS}
N 4750 0 4750 300 {lab=VSS}
N 4900 0 4930 0 {lab=VSS}
N 4930 0 4930 300 {lab=VSS}
C {iopin.sym} -200 300 0 1 {name=p1 lab=VSS}
C {iopin.sym} -100 -500 0 1 {name=p2 lab=SNEAR}
C {iopin.sym} 2140 -500 0 0 {name=p3 lab=SFAR}
C {iopin.sym} 2700 -500 0 1 {name=p4 lab=CNEAR}
C {iopin.sym} 4940 -500 0 0 {name=p5 lab=CFAR}
C {iopin.sym} 440 -580 3 0 {name=p6 lab=ST1}
C {iopin.sym} 840 -580 3 0 {name=p7 lab=ST2}
C {iopin.sym} 1240 -580 3 0 {name=p8 lab=ST3}
C {iopin.sym} 1640 -580 3 0 {name=p9 lab=ST4}
C {iopin.sym} 3240 -580 3 0 {name=p10 lab=CT1}
C {iopin.sym} 3640 -580 3 0 {name=p11 lab=CT2}
C {iopin.sym} 4040 -580 3 0 {name=p12 lab=CT3}
C {iopin.sym} 4440 -580 3 0 {name=p13 lab=CT4}
C {iopin.sym} -200 100 0 1 {name=p14 lab=TSA}
C {iopin.sym} -200 150 0 1 {name=p15 lab=TSB}
C {iopin.sym} 2600 100 0 1 {name=p16 lab=TCA}
C {iopin.sym} 2600 150 0 1 {name=p17 lab=TCB}
C {iopin.sym} 2300 -250 0 0 {name=p18 lab=SP}
C {iopin.sym} 2300 -200 0 0 {name=p19 lab=SN}
C {iopin.sym} 5100 -250 0 0 {name=p20 lab=CP}
C {iopin.sym} 5100 -200 0 0 {name=p21 lab=CN}
C {sg13g2_pr/rppd.sym} 140 -500 3 0 {name=RSL00 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 340 -500 3 0 {name=RSL01 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 540 -500 3 0 {name=RSL10 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 740 -500 3 0 {name=RSL11 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 940 -500 3 0 {name=RSL20 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1140 -500 3 0 {name=RSL21 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1340 -500 3 0 {name=RSL30 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1540 -500 3 0 {name=RSL31 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1740 -500 3 0 {name=RSL40 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1940 -500 3 0 {name=RSL41 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 0 0 0 1 {name=QSA0_[0..15] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 400 0 0 1 {name=QSA1_[0..15] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 800 0 0 1 {name=QSA2_[0..15] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 1 {name=QSA3_[0..15] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 1 {name=QSA4_[0..15] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 1 {name=QSA5_[0..15] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 80 0 0 0 {name=QSB0_[0..15] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=QSB1_[0..15] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 880 0 0 0 {name=QSB2_[0..15] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 1280 0 0 0 {name=QSB3_[0..15] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 1680 0 0 0 {name=QSB4_[0..15] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 2080 0 0 0 {name=QSB5_[0..15] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/rppd.sym} 2940 -500 3 0 {name=RCL00 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3140 -500 3 0 {name=RCL01 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3340 -500 3 0 {name=RCL10 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3540 -500 3 0 {name=RCL11 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3740 -500 3 0 {name=RCL20 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3940 -500 3 0 {name=RCL21 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4140 -500 3 0 {name=RCL30 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4340 -500 3 0 {name=RCL31 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4540 -500 3 0 {name=RCL40 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4740 -500 3 0 {name=RCL41 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 2800 0 0 1 {name=QCA0_[0..15] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 3200 0 0 1 {name=QCA1_[0..15] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 3600 0 0 1 {name=QCA2_[0..15] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 4000 0 0 1 {name=QCA3_[0..15] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 4400 0 0 1 {name=QCA4_[0..15] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 4800 0 0 1 {name=QCA5_[0..15] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 2880 0 0 0 {name=QCB0_[0..15] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 3280 0 0 0 {name=QCB1_[0..15] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 3680 0 0 0 {name=QCB2_[0..15] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 4080 0 0 0 {name=QCB3_[0..15] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 4480 0 0 0 {name=QCB4_[0..15] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 4880 0 0 0 {name=QCB5_[0..15] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_wire.sym} 270 -500 0 0 {name=l1 lab=SL0_1}
C {lab_wire.sym} 670 -500 0 0 {name=l2 lab=SL1_1}
C {lab_wire.sym} 1070 -500 0 0 {name=l3 lab=SL2_1}
C {lab_wire.sym} 1470 -500 0 0 {name=l4 lab=SL3_1}
C {lab_wire.sym} 1870 -500 0 0 {name=l5 lab=SL4_1}
C {lab_wire.sym} 3070 -500 0 0 {name=l6 lab=CL0_1}
C {lab_wire.sym} 3470 -500 0 0 {name=l7 lab=CL1_1}
C {lab_wire.sym} 3870 -500 0 0 {name=l8 lab=CL2_1}
C {lab_wire.sym} 4270 -500 0 0 {name=l9 lab=CL3_1}
C {lab_wire.sym} 4670 -500 0 0 {name=l10 lab=CL4_1}
