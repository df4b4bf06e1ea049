v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Level shifter, core logic to VDD} -240 -420 0 0 0.4 0.4 {}
T {wire load estimate} -150 96 0 0 0.2 0.2 {}
T {latch wire load estimate} 390 96 0 0 0.2 0.2 {}
T {latch wire load estimate} 590 156 0 0 0.2 0.2 {}
T {wire load estimate} 910 46 0 0 0.2 0.2 {}
T {wire load estimate} 1210 126 0 0 0.2 0.2 {}
N -100 -300 1070 -300 {lab=VDD}
N -240 300 1200 300 {lab=VSS}
N -160 -200 60 -200 {lab=VDDD}
N 20 -100 20 -130 {lab=VDDD}
N 20 -130 20 -200 {lab=VDDD}
N 20 100 20 130 {lab=VSS}
N 20 130 20 300 {lab=VSS}
N 20 -70 20 70 {lab=AB}
N -240 0 -60 0 {lab=A}
N -60 -100 -60 100 {lab=A}
N -60 -100 -20 -100 {lab=A}
N -60 100 -20 100 {lab=A}
N -160 0 -160 30 {lab=A}
N -160 90 -160 300 {lab=VSS}
N -60 100 -60 220 {lab=A}
N -60 220 440 220 {lab=A}
N 440 220 440 160 {lab=A}
N 440 160 480 160 {lab=A}
N 20 0 240 0 {lab=AB}
N 240 0 240 160 {lab=AB}
N 240 160 280 160 {lab=AB}
N 320 -150 320 -180 {lab=VDD}
N 320 -180 320 -300 {lab=VDD}
N 520 -150 520 -180 {lab=VDD}
N 520 -180 520 -300 {lab=VDD}
N 320 160 320 190 {lab=VSS}
N 320 190 320 300 {lab=VSS}
N 520 160 520 190 {lab=VSS}
N 520 190 520 300 {lab=VSS}
N 320 -120 320 130 {lab=Q}
N 520 -120 520 130 {lab=QB}
N 320 -60 440 -60 {lab=Q}
N 440 -60 440 -150 {lab=Q}
N 440 -150 480 -150 {lab=Q}
N 520 -30 260 -30 {lab=QB}
N 260 -30 260 -150 {lab=QB}
N 260 -150 280 -150 {lab=QB}
N 320 0 380 0 {lab=Q}
N 380 0 380 30 {lab=Q}
N 380 90 380 300 {lab=VSS}
N 580 60 580 90 {lab=QB}
N 580 150 580 300 {lab=VSS}
N 520 60 740 60 {lab=QB}
N 740 -150 740 160 {lab=QB}
N 740 -150 780 -150 {lab=QB}
N 740 160 780 160 {lab=QB}
N 820 -150 820 -180 {lab=VDD}
N 820 -180 820 -300 {lab=VDD}
N 820 160 820 190 {lab=VSS}
N 820 190 820 300 {lab=VSS}
N 820 -120 820 130 {lab=Y}
N 440 -150 440 -240 {lab=Q}
N 440 -240 990 -240 {lab=Q}
N 990 -240 990 -150 {lab=Q}
N 990 -150 990 160 {lab=Q}
N 990 -150 1030 -150 {lab=Q}
N 990 160 1030 160 {lab=Q}
N 1070 -150 1070 -180 {lab=VDD}
N 1070 -180 1070 -300 {lab=VDD}
N 1070 160 1070 190 {lab=VSS}
N 1070 190 1070 300 {lab=VSS}
N 1070 -120 1070 130 {lab=YB}
N 820 -40 1300 -40 {lab=Y}
N 900 -40 900 -20 {lab=Y}
N 900 40 900 300 {lab=VSS}
N 1070 40 1300 40 {lab=YB}
N 1200 40 1200 60 {lab=YB}
N 1200 120 1200 300 {lab=VSS}
C {iopin.sym} -100 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} -240 300 0 1 {name=p2 lab=VSS}
C {iopin.sym} -160 -200 0 1 {name=p3 lab=VDDD}
C {iopin.sym} -240 0 0 1 {name=p4 lab=A}
C {iopin.sym} 1300 -40 0 0 {name=p5 lab=Y}
C {iopin.sym} 1300 40 0 0 {name=p6 lab=YB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {complement, core supply} 30 -52 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {core pull-down} 30 148 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 160 0 0 {name=MN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {beats MP1 at 1.08 V drive} 530 208 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 160 0 0 {name=MN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches MN1} 330 208 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -150 0 0 {name=MP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {weak latch load} 530 -102 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -150 0 0 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches MP1} 330 -102 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -150 0 0 {name=MP3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {few ns into 50 fF} 830 -102 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 160 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {few ns into 50 fF} 830 208 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -150 0 0 {name=MP4 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches MP3} 1080 -102 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 160 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matches MN3} 1080 208 0 0 0.2 0.2 {}
C {capa.sym} -160 60 0 0 {name=CW1 value=30f}
C {capa.sym} 900 10 0 0 {name=CW2 value=30f}
C {capa.sym} 1200 90 0 0 {name=CW3 value=30f}
C {capa.sym} 380 60 0 0 {name=CW4 value=5f}
C {capa.sym} 580 120 0 0 {name=CW5 value=5f}
C {lab_wire.sym} 200 0 0 0 {name=l1 lab=AB}
C {lab_wire.sym} 420 -60 0 0 {name=l2 lab=Q}
C {lab_wire.sym} 700 60 0 0 {name=l3 lab=QB}
