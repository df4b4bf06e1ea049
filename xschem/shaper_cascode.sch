v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=RAMPP}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=RAMPN}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=IB_CAS}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=SP}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=SN}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=CP}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=CN}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=XSP}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=XSN}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=XCP}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=XCN}
C {iopin.sym} -400 -140 0 0 {name=p14 lab=CMS}
C {iopin.sym} -400 -120 0 0 {name=p15 lab=CMC}
C {iopin.sym} -400 -100 0 0 {name=p16 lab=TSA}
C {iopin.sym} -400 -80 0 0 {name=p17 lab=TSB}
C {iopin.sym} -400 -60 0 0 {name=p18 lab=TCA}
C {iopin.sym} -400 -40 0 0 {name=p19 lab=TCB}
C {iopin.sym} -400 -600 0 0 {name=p20 lab=SMID}
C {iopin.sym} -400 -580 0 0 {name=p21 lab=CMID}
C {iopin.sym} -400 -560 0 0 {name=p22 lab=DIODE}
C {iopin.sym} -400 -540 0 0 {name=p23 lab=BOT}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB0 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB_CAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB_CAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {bias diode, 10 uA, long against CLM} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MS1 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=BOT}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=IB_CAS}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
T {10 uA, chain plus ML} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MS2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=PB}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=IB_CAS}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
T {5 uA to the PMOS mirror} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP1 l=2u w=160u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=54.4p ad=54.4p ps=320.68u pd=320.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 30 0 1 {name=l13 lab=PB}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VDD}
T {mirror diode, 5 uA} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MP2 l=2u w=160u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=54.4p ad=54.4p ps=320.68u pd=320.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 30 0 1 {name=l17 lab=GC}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 820 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VDD}
T {5 uA chain; W/L 80 for low Vdsat at GC at fast, hot and 3.0 V} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MP3 l=2u w=160u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=54.4p ad=54.4p ps=320.68u pd=320.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 30 0 1 {name=l21 lab=FM}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 1020 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=VDD}
T {5 uA into FM} 960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP4 l=2u w=160u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=54.4p ad=54.4p ps=320.68u pd=320.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 30 0 1 {name=l25 lab=FM}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 1220 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=VDD}
T {matches MP3, 10 uA in all} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MF1 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 30 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=TSA}
C {lab_pin.sym} 1420 -30 0 1 {name=l31 lab=FM}
C {lab_pin.sym} 1420 0 0 1 {name=l32 lab=FM}
T {follower, 1.25 uA, body at source} 1360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MF2 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=TSB}
C {lab_pin.sym} 20 170 0 1 {name=l35 lab=FM}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=FM}
T {follower, 1.25 uA, body at source} -40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MF3 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 230 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=TCA}
C {lab_pin.sym} 220 170 0 1 {name=l39 lab=FM}
C {lab_pin.sym} 220 200 0 1 {name=l40 lab=FM}
T {follower, 1.25 uA, body at source} 160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MF4 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 230 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l42 lab=TCB}
C {lab_pin.sym} 420 170 0 1 {name=l43 lab=FM}
C {lab_pin.sym} 420 200 0 1 {name=l44 lab=FM}
T {follower, 1.25 uA, body at source} 360 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=ML1 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 230 0 1 {name=l45 lab=BOT}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=BOT}
C {lab_pin.sym} 620 170 0 1 {name=l47 lab=FM}
C {lab_pin.sym} 620 200 0 1 {name=l48 lab=FM}
T {undoes the follower Vsg, 1.25 uA} 560 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=ML2 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 230 0 1 {name=l49 lab=BOT}
C {lab_pin.sym} 780 200 0 0 {name=l50 lab=BOT}
C {lab_pin.sym} 820 170 0 1 {name=l51 lab=FM}
C {lab_pin.sym} 820 200 0 1 {name=l52 lab=FM}
T {undoes the follower Vsg, 1.25 uA} 760 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=ML3 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 230 0 1 {name=l53 lab=BOT}
C {lab_pin.sym} 980 200 0 0 {name=l54 lab=BOT}
C {lab_pin.sym} 1020 170 0 1 {name=l55 lab=FM}
C {lab_pin.sym} 1020 200 0 1 {name=l56 lab=FM}
T {undoes the follower Vsg, 1.25 uA} 960 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=ML4 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 230 0 1 {name=l57 lab=BOT}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=BOT}
C {lab_pin.sym} 1220 170 0 1 {name=l59 lab=FM}
C {lab_pin.sym} 1220 200 0 1 {name=l60 lab=FM}
T {undoes the follower Vsg, 1.25 uA} 1160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=RO1 w=1e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 170 0 1 {name=l61 lab=TOP}
C {lab_pin.sym} 1400 230 0 1 {name=l62 lab=DIODE}
T {link to the offset diode in cascode_diode, kept so that every later mismatch draw keeps its place} 1360 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MU1 l=0.6u w=15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=5.1p ad=5.1p ps=30.68u pd=30.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 370 0 1 {name=l63 lab=GC}
C {lab_pin.sym} -20 400 0 0 {name=l64 lab=GC}
C {lab_pin.sym} 20 430 0 1 {name=l65 lab=TOP}
C {lab_pin.sym} 20 400 0 1 {name=l66 lab=VSS}
T {cascode replica at quarter current} -40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CG1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 1 {name=l67 lab=GC}
C {lab_pin.sym} 200 430 0 1 {name=l68 lab=VSS}
T {1 pF holds the cascode gates} 160 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MN1 l=0.6u w=60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=20.4p ad=20.4p ps=120.68u pd=120.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 370 0 1 {name=l69 lab=XSP}
C {lab_pin.sym} 380 400 0 0 {name=l70 lab=GC}
C {lab_pin.sym} 420 430 0 1 {name=l71 lab=SP}
C {lab_pin.sym} 420 400 0 1 {name=l72 lab=VSS}
T {wide and short, saves gate headroom} 360 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MN2 l=0.6u w=60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=20.4p ad=20.4p ps=120.68u pd=120.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 370 0 1 {name=l73 lab=XSN}
C {lab_pin.sym} 580 400 0 0 {name=l74 lab=GC}
C {lab_pin.sym} 620 430 0 1 {name=l75 lab=SN}
C {lab_pin.sym} 620 400 0 1 {name=l76 lab=VSS}
T {wide and short, saves gate headroom} 560 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MN3 l=0.6u w=60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=20.4p ad=20.4p ps=120.68u pd=120.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 370 0 1 {name=l77 lab=XCP}
C {lab_pin.sym} 780 400 0 0 {name=l78 lab=GC}
C {lab_pin.sym} 820 430 0 1 {name=l79 lab=CP}
C {lab_pin.sym} 820 400 0 1 {name=l80 lab=VSS}
T {wide and short, saves gate headroom} 760 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=MN4 l=0.6u w=60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=20.4p ad=20.4p ps=120.68u pd=120.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 370 0 1 {name=l81 lab=XCN}
C {lab_pin.sym} 980 400 0 0 {name=l82 lab=GC}
C {lab_pin.sym} 1020 430 0 1 {name=l83 lab=CN}
C {lab_pin.sym} 1020 400 0 1 {name=l84 lab=VSS}
T {wide and short, saves gate headroom} 960 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MQ1 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 430 0 1 {name=l85 lab=XSP}
C {lab_pin.sym} 1180 400 0 0 {name=l86 lab=CMS}
C {lab_pin.sym} 1220 370 0 1 {name=l87 lab=QS1}
C {lab_pin.sym} 1220 400 0 1 {name=l88 lab=VDD}
T {24 uA, low Vov for drain headroom} 1160 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=RQ1 w=1e-6 l=9.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1400 430 0 1 {name=l90 lab=QS1}
T {2.5 kohm degeneration for matching} 1360 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MQ2 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 630 0 1 {name=l91 lab=XSN}
C {lab_pin.sym} -20 600 0 0 {name=l92 lab=CMS}
C {lab_pin.sym} 20 570 0 1 {name=l93 lab=QS2}
C {lab_pin.sym} 20 600 0 1 {name=l94 lab=VDD}
T {24 uA, low Vov for drain headroom} -40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=RQ2 w=1e-6 l=9.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 200 630 0 1 {name=l96 lab=QS2}
T {2.5 kohm degeneration for matching} 160 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MQ3 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 630 0 1 {name=l97 lab=XCP}
C {lab_pin.sym} 380 600 0 0 {name=l98 lab=CMC}
C {lab_pin.sym} 420 570 0 1 {name=l99 lab=QS3}
C {lab_pin.sym} 420 600 0 1 {name=l100 lab=VDD}
T {24 uA, low Vov for drain headroom} 360 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RQ3 w=1e-6 l=9.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 600 630 0 1 {name=l102 lab=QS3}
T {2.5 kohm degeneration for matching} 560 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MQ4 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=13.6p ad=13.6p ps=80.68u pd=80.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 630 0 1 {name=l103 lab=XCN}
C {lab_pin.sym} 780 600 0 0 {name=l104 lab=CMC}
C {lab_pin.sym} 820 570 0 1 {name=l105 lab=QS4}
C {lab_pin.sym} 820 600 0 1 {name=l106 lab=VDD}
T {24 uA, low Vov for drain headroom} 760 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=RQ4 w=1e-6 l=9.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1000 630 0 1 {name=l108 lab=QS4}
T {2.5 kohm degeneration for matching} 960 650 0 0 0.2 0.2 {}
C {capa.sym} 1200 600 0 0 {name=CW1 value=50f}
C {lab_pin.sym} 1200 570 0 1 {name=l109 lab=RAMPP}
C {lab_pin.sym} 1200 630 0 1 {name=l110 lab=VSS}
T {wire load estimate} 1160 650 0 0 0.2 0.2 {}
C {capa.sym} 1400 600 0 0 {name=CW2 value=50f}
C {lab_pin.sym} 1400 570 0 1 {name=l111 lab=RAMPN}
C {lab_pin.sym} 1400 630 0 1 {name=l112 lab=VSS}
T {wire load estimate} 1360 650 0 0 0.2 0.2 {}
C {capa.sym} 0 800 0 0 {name=CW3 value=50f}
C {lab_pin.sym} 0 770 0 1 {name=l113 lab=IB_CAS}
C {lab_pin.sym} 0 830 0 1 {name=l114 lab=VSS}
T {wire load estimate} -40 850 0 0 0.2 0.2 {}
C {capa.sym} 200 800 0 0 {name=CW4 value=50f}
C {lab_pin.sym} 200 770 0 1 {name=l115 lab=SP}
C {lab_pin.sym} 200 830 0 1 {name=l116 lab=VSS}
T {wire load estimate} 160 850 0 0 0.2 0.2 {}
C {capa.sym} 400 800 0 0 {name=CW5 value=50f}
C {lab_pin.sym} 400 770 0 1 {name=l117 lab=SN}
C {lab_pin.sym} 400 830 0 1 {name=l118 lab=VSS}
T {wire load estimate} 360 850 0 0 0.2 0.2 {}
C {capa.sym} 600 800 0 0 {name=CW6 value=50f}
C {lab_pin.sym} 600 770 0 1 {name=l119 lab=CP}
C {lab_pin.sym} 600 830 0 1 {name=l120 lab=VSS}
T {wire load estimate} 560 850 0 0 0.2 0.2 {}
C {capa.sym} 800 800 0 0 {name=CW7 value=50f}
C {lab_pin.sym} 800 770 0 1 {name=l121 lab=CN}
C {lab_pin.sym} 800 830 0 1 {name=l122 lab=VSS}
T {wire load estimate} 760 850 0 0 0.2 0.2 {}
C {capa.sym} 1000 800 0 0 {name=CW8 value=50f}
C {lab_pin.sym} 1000 770 0 1 {name=l123 lab=XSP}
C {lab_pin.sym} 1000 830 0 1 {name=l124 lab=VSS}
T {wire load estimate} 960 850 0 0 0.2 0.2 {}
C {capa.sym} 1200 800 0 0 {name=CW9 value=50f}
C {lab_pin.sym} 1200 770 0 1 {name=l125 lab=XSN}
C {lab_pin.sym} 1200 830 0 1 {name=l126 lab=VSS}
T {wire load estimate} 1160 850 0 0 0.2 0.2 {}
C {capa.sym} 1400 800 0 0 {name=CW10 value=50f}
C {lab_pin.sym} 1400 770 0 1 {name=l127 lab=XCP}
C {lab_pin.sym} 1400 830 0 1 {name=l128 lab=VSS}
T {wire load estimate} 1360 850 0 0 0.2 0.2 {}
C {capa.sym} 0 1000 0 0 {name=CW11 value=50f}
C {lab_pin.sym} 0 970 0 1 {name=l129 lab=XCN}
C {lab_pin.sym} 0 1030 0 1 {name=l130 lab=VSS}
T {wire load estimate} -40 1050 0 0 0.2 0.2 {}
C {capa.sym} 200 1000 0 0 {name=CW12 value=50f}
C {lab_pin.sym} 200 970 0 1 {name=l131 lab=CMS}
C {lab_pin.sym} 200 1030 0 1 {name=l132 lab=VSS}
T {wire load estimate} 160 1050 0 0 0.2 0.2 {}
C {capa.sym} 400 1000 0 0 {name=CW13 value=50f}
C {lab_pin.sym} 400 970 0 1 {name=l133 lab=CMC}
C {lab_pin.sym} 400 1030 0 1 {name=l134 lab=VSS}
T {wire load estimate} 360 1050 0 0 0.2 0.2 {}
C {capa.sym} 600 1000 0 0 {name=CW14 value=50f}
C {lab_pin.sym} 600 970 0 1 {name=l135 lab=TSA}
C {lab_pin.sym} 600 1030 0 1 {name=l136 lab=VSS}
T {wire load estimate} 560 1050 0 0 0.2 0.2 {}
C {capa.sym} 800 1000 0 0 {name=CW15 value=50f}
C {lab_pin.sym} 800 970 0 1 {name=l137 lab=TSB}
C {lab_pin.sym} 800 1030 0 1 {name=l138 lab=VSS}
T {wire load estimate} 760 1050 0 0 0.2 0.2 {}
C {capa.sym} 1000 1000 0 0 {name=CW16 value=50f}
C {lab_pin.sym} 1000 970 0 1 {name=l139 lab=TCA}
C {lab_pin.sym} 1000 1030 0 1 {name=l140 lab=VSS}
T {wire load estimate} 960 1050 0 0 0.2 0.2 {}
C {capa.sym} 1200 1000 0 0 {name=CW17 value=50f}
C {lab_pin.sym} 1200 970 0 1 {name=l141 lab=TCB}
C {lab_pin.sym} 1200 1030 0 1 {name=l142 lab=VSS}
T {wire load estimate} 1160 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MK1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1230 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} -20 1200 0 0 {name=l144 lab=SMID}
C {lab_pin.sym} 20 1170 0 1 {name=l145 lab=TSA}
C {lab_pin.sym} 20 1200 0 1 {name=l146 lab=TSA}
T {tail clamp: 10u/2u sinks the 20 uA subtraction, off by Vbe + Vtp, body at source} -40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1200 0 0 {name=MK2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1230 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 180 1200 0 0 {name=l148 lab=SMID}
C {lab_pin.sym} 220 1170 0 1 {name=l149 lab=TSB}
C {lab_pin.sym} 220 1200 0 1 {name=l150 lab=TSB}
T {tail clamp: 10u/2u sinks the 20 uA subtraction, off by Vbe + Vtp, body at source} 160 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=MK3 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1230 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 380 1200 0 0 {name=l152 lab=CMID}
C {lab_pin.sym} 420 1170 0 1 {name=l153 lab=TCA}
C {lab_pin.sym} 420 1200 0 1 {name=l154 lab=TCA}
T {tail clamp: 10u/2u sinks the 20 uA subtraction, off by Vbe + Vtp, body at source} 360 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1200 0 0 {name=MK4 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 1230 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 580 1200 0 0 {name=l156 lab=CMID}
C {lab_pin.sym} 620 1170 0 1 {name=l157 lab=TCB}
C {lab_pin.sym} 620 1200 0 1 {name=l158 lab=TCB}
T {tail clamp: 10u/2u sinks the 20 uA subtraction, off by Vbe + Vtp, body at source} 560 1250 0 0 0.2 0.2 {}
C {capa.sym} 800 1200 0 0 {name=CW18 value=50f}
C {lab_pin.sym} 800 1170 0 1 {name=l159 lab=SMID}
C {lab_pin.sym} 800 1230 0 1 {name=l160 lab=VSS}
T {wire load estimate} 760 1250 0 0 0.2 0.2 {}
C {capa.sym} 1000 1200 0 0 {name=CW19 value=50f}
C {lab_pin.sym} 1000 1170 0 1 {name=l161 lab=CMID}
C {lab_pin.sym} 1000 1230 0 1 {name=l162 lab=VSS}
T {wire load estimate} 960 1250 0 0 0.2 0.2 {}
T {clamps reference the middle taps of the ladders} -400 40 0 0 0.2 0.2 {}
T {cascode gate follows the mean emitter, not the ramp} -400 0 0 0 0.2 0.2 {}
T {ramp pins unused, kept for port order} -400 20 0 0 0.2 0.2 {}
