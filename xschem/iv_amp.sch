v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=IB}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=INP}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=INN}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=OUTP}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=OUTN}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=FBP}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=FBN}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=CMO}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=CMI}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=ICO}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB0 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {bias diode, 10 uA unit} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MT1 l=1u w=6.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.176p ad=2.176p ps=13.48u pd=13.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
T {8 uA per input device} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M1 l=6u w=60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=20.4p ad=20.4p ps=120.68u pd=120.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=S1N}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
T {gm1 sets GBW with Cc; 60/6 um, 360 um2 for 0.37 mV Vt sigma, W/L kept for gm} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M2 l=6u w=60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=20.4p ad=20.4p ps=120.68u pd=120.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=S1P}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VSS}
T {matches M1} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M3 l=6u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=8.16p ad=8.16p ps=48.68u pd=48.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 30 0 1 {name=l17 lab=S1N}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=CMI}
C {lab_pin.sym} 820 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VDD}
T {1.6x CMFB diode, 8 uA; 24/6 um, 144 um2 for 0.38 mV Vt sigma} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=M4 l=6u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=8.16p ad=8.16p ps=48.68u pd=48.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 30 0 1 {name=l21 lab=S1P}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=CMI}
C {lab_pin.sym} 1020 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=VDD}
T {matches M3} 960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M5 l=0.6u w=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=20.4p ad=20.4p ps=120.68u pd=120.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 30 0 1 {name=l25 lab=OUTP}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=S1P}
C {lab_pin.sym} 1220 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=VDD}
T {gm2 near 1 mS puts p2 past 2 GBW} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=M6 l=0.6u w=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=20.4p ad=20.4p ps=120.68u pd=120.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 30 0 1 {name=l29 lab=OUTN}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=S1N}
C {lab_pin.sym} 1420 -30 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1420 0 0 1 {name=l32 lab=VDD}
T {matches M5} 1360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M7 l=1u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=10.88p ad=10.88p ps=64.68u pd=64.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=OUTP}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=IB}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=VSS}
T {80 uA, saturated down to 0.25 V} -40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M8 l=1u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=10.88p ad=10.88p ps=64.68u pd=64.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 170 0 1 {name=l37 lab=OUTN}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=IB}
C {lab_pin.sym} 220 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l40 lab=VSS}
T {matches M7} 160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RZ1 w=1e-6 l=7.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 1 {name=l41 lab=S1P}
C {lab_pin.sym} 400 230 0 1 {name=l42 lab=ZP}
T {2 kohm nulls the Miller zero} 360 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CC1 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 1 {name=l43 lab=ZP}
C {lab_pin.sym} 600 230 0 1 {name=l44 lab=OUTP}
T {4.5 pF for 60 deg with 10 pF load} 560 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=RZ2 w=1e-6 l=7.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 1 {name=l45 lab=S1N}
C {lab_pin.sym} 800 230 0 1 {name=l46 lab=ZN}
T {matches RZ1} 760 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=CC2 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l47 lab=ZN}
C {lab_pin.sym} 1000 230 0 1 {name=l48 lab=OUTN}
T {matches CC1} 960 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RF1 w=2e-6 l=1670.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 1 {name=l49 lab=FBP}
C {lab_pin.sym} 1200 230 0 1 {name=l50 lab=INP}
T {216 kohm transimpedance; 2 um wide, because its mismatch acts on the 1.15 V DC drop} 1160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=CF1 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 1 {name=l51 lab=FBP}
C {lab_pin.sym} 1400 230 0 1 {name=l52 lab=INP}
T {9.6 pF, 77 kHz feedback pole} 1360 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RF2 w=2e-6 l=1670.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l53 lab=FBN}
C {lab_pin.sym} 0 430 0 1 {name=l54 lab=INN}
T {matches RF1} -40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CF2 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 1 {name=l55 lab=FBN}
C {lab_pin.sym} 200 430 0 1 {name=l56 lab=INN}
T {matches CF1} 160 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=RS1 w=1e-6 l=1167e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 1 {name=l57 lab=OUTP}
C {lab_pin.sym} 400 430 0 1 {name=l58 lab=OCM}
T {300 kohm output CM sense} 360 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RS2 w=1e-6 l=1167e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 1 {name=l59 lab=OUTN}
C {lab_pin.sym} 600 430 0 1 {name=l60 lab=OCM}
T {matches RS1} 560 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=CS1 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l61 lab=OUTP}
C {lab_pin.sym} 800 430 0 1 {name=l62 lab=OCM}
T {0.4 pF feedforward across the sense} 760 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=CS2 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=l63 lab=OUTN}
C {lab_pin.sym} 1000 430 0 1 {name=l64 lab=OCM}
T {matches CS1} 960 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RD1 w=0.5e-6 l=769e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1200 430 0 1 {name=l66 lab=VCMR}
T {400 kohm, half supply reference} 1160 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=RD2 w=0.5e-6 l=769e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 1 {name=l67 lab=VCMR}
C {lab_pin.sym} 1400 430 0 1 {name=l68 lab=VSS}
T {matches RD1} 1360 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MC1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 570 0 1 {name=l69 lab=CMO}
C {lab_pin.sym} -20 600 0 0 {name=l70 lab=OCM}
C {lab_pin.sym} 20 630 0 1 {name=l71 lab=CTAIL}
C {lab_pin.sym} 20 600 0 1 {name=l72 lab=VSS}
T {CMFB pair} -40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MC2 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 570 0 1 {name=l73 lab=CMX}
C {lab_pin.sym} 180 600 0 0 {name=l74 lab=VCMR}
C {lab_pin.sym} 220 630 0 1 {name=l75 lab=CTAIL}
C {lab_pin.sym} 220 600 0 1 {name=l76 lab=VSS}
T {matches MC1} 160 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MC3 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 570 0 1 {name=l77 lab=CTAIL}
C {lab_pin.sym} 380 600 0 0 {name=l78 lab=IB}
C {lab_pin.sym} 420 630 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l80 lab=VSS}
T {10 uA CMFB tail} 360 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MC4 l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 630 0 1 {name=l81 lab=CMO}
C {lab_pin.sym} 580 600 0 0 {name=l82 lab=CMO}
C {lab_pin.sym} 620 570 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 620 600 0 1 {name=l84 lab=VDD}
T {5 uA diode, low CMFB gain} 560 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MC5 l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 630 0 1 {name=l85 lab=CMX}
C {lab_pin.sym} 780 600 0 0 {name=l86 lab=CMX}
C {lab_pin.sym} 820 570 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 820 600 0 1 {name=l88 lab=VDD}
T {balances MC4} 760 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=RR1 w=0.5e-6 l=192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1000 630 0 1 {name=l90 lab=VREF}
T {100 kohm, 0.5 V below VDD at 5 uA} 960 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MR1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 570 0 1 {name=l91 lab=VREF}
C {lab_pin.sym} 1180 600 0 0 {name=l92 lab=IB}
C {lab_pin.sym} 1220 630 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l94 lab=VSS}
T {5 uA reference sink} 1160 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=MA1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 570 0 1 {name=l95 lab=ICX}
C {lab_pin.sym} 1380 600 0 0 {name=l96 lab=INP}
C {lab_pin.sym} 1420 630 0 1 {name=l97 lab=DT1}
C {lab_pin.sym} 1420 600 0 1 {name=l98 lab=VSS}
T {input CM sense pair} 1360 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MA2 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 770 0 1 {name=l99 lab=ICO}
C {lab_pin.sym} -20 800 0 0 {name=l100 lab=VREF}
C {lab_pin.sym} 20 830 0 1 {name=l101 lab=DT1}
C {lab_pin.sym} 20 800 0 1 {name=l102 lab=VSS}
T {matches MA1} -40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=MA3 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 770 0 1 {name=l103 lab=ICX}
C {lab_pin.sym} 180 800 0 0 {name=l104 lab=INN}
C {lab_pin.sym} 220 830 0 1 {name=l105 lab=DT2}
C {lab_pin.sym} 220 800 0 1 {name=l106 lab=VSS}
T {matches MA1} 160 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=MA4 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 770 0 1 {name=l107 lab=ICO}
C {lab_pin.sym} 380 800 0 0 {name=l108 lab=VREF}
C {lab_pin.sym} 420 830 0 1 {name=l109 lab=DT2}
C {lab_pin.sym} 420 800 0 1 {name=l110 lab=VSS}
T {matches MA1} 360 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=MA5 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 770 0 1 {name=l111 lab=DT1}
C {lab_pin.sym} 580 800 0 0 {name=l112 lab=IB}
C {lab_pin.sym} 620 830 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 620 800 0 1 {name=l114 lab=VSS}
T {10 uA sense tail} 560 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=MA6 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 770 0 1 {name=l115 lab=DT2}
C {lab_pin.sym} 780 800 0 0 {name=l116 lab=IB}
C {lab_pin.sym} 820 830 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 820 800 0 1 {name=l118 lab=VSS}
T {matches MA5} 760 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 800 0 0 {name=MA7 l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 830 0 1 {name=l119 lab=ICO}
C {lab_pin.sym} 980 800 0 0 {name=l120 lab=ICO}
C {lab_pin.sym} 1020 770 0 1 {name=l121 lab=SO}
C {lab_pin.sym} 1020 800 0 1 {name=l122 lab=VDD}
T {mirrors 1:2.5, wide keeps ICO high} 960 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=RA1 w=1e-6 l=24e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 1200 830 0 1 {name=l124 lab=SO}
T {6.25 kohm, 2.5x the CM source degeneration} 1160 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 800 0 0 {name=MA8 l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 830 0 1 {name=l125 lab=ICX}
C {lab_pin.sym} 1380 800 0 0 {name=l126 lab=ICX}
C {lab_pin.sym} 1420 770 0 1 {name=l127 lab=SX}
C {lab_pin.sym} 1420 800 0 1 {name=l128 lab=VDD}
T {balances MA7} 1360 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RA2 w=1e-6 l=24e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 0 1030 0 1 {name=l130 lab=SX}
T {matches RA1} -40 1050 0 0 0.2 0.2 {}
C {capa.sym} 200 1000 0 0 {name=CW1 value=50f}
C {lab_pin.sym} 200 970 0 1 {name=l131 lab=IB}
C {lab_pin.sym} 200 1030 0 1 {name=l132 lab=VSS}
T {wire load estimate} 160 1050 0 0 0.2 0.2 {}
C {capa.sym} 400 1000 0 0 {name=CW2 value=50f}
C {lab_pin.sym} 400 970 0 1 {name=l133 lab=INP}
C {lab_pin.sym} 400 1030 0 1 {name=l134 lab=VSS}
T {wire load estimate} 360 1050 0 0 0.2 0.2 {}
C {capa.sym} 600 1000 0 0 {name=CW3 value=50f}
C {lab_pin.sym} 600 970 0 1 {name=l135 lab=INN}
C {lab_pin.sym} 600 1030 0 1 {name=l136 lab=VSS}
T {wire load estimate} 560 1050 0 0 0.2 0.2 {}
C {capa.sym} 800 1000 0 0 {name=CW4 value=50f}
C {lab_pin.sym} 800 970 0 1 {name=l137 lab=OUTP}
C {lab_pin.sym} 800 1030 0 1 {name=l138 lab=VSS}
T {wire load estimate} 760 1050 0 0 0.2 0.2 {}
C {capa.sym} 1000 1000 0 0 {name=CW5 value=50f}
C {lab_pin.sym} 1000 970 0 1 {name=l139 lab=OUTN}
C {lab_pin.sym} 1000 1030 0 1 {name=l140 lab=VSS}
T {wire load estimate} 960 1050 0 0 0.2 0.2 {}
C {capa.sym} 1200 1000 0 0 {name=CW6 value=50f}
C {lab_pin.sym} 1200 970 0 1 {name=l141 lab=ICO}
C {lab_pin.sym} 1200 1030 0 1 {name=l142 lab=VSS}
T {wire load estimate} 1160 1050 0 0 0.2 0.2 {}
