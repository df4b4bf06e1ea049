v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Span replica} -400 -560 0 0 0.4 0.4 {}
T {The replica strings carry the same units as the ladder strings in quad_string, tapped or not,} -400 -520 0 0 0.2 0.2 {}
T {so RSPANP - RSPANN tracks the ladder span in value and temperature coefficient. VDD is not used.} -400 -500 0 0 0.2 0.2 {}
T {near string replica} -60 -420 0 0 0.2 0.2 {}
T {ladder replica} 340 -420 0 0 0.2 0.2 {}
T {far string replica} 740 -420 0 0 0.2 0.2 {}
T {foot} 1140 -420 0 0 0.2 0.2 {}
N -400 400 1300 400 {lab=VSS}
N 0 -330 0 -350 {lab=LADDER_NEAR}
N 0 -270 0 -250 {lab=RN_FT63}
N 0 -180 0 -200 {bus=true lab=RN_FT[63..1]}
N 0 -120 0 -100 {bus=true lab=RN_FT[62..0]}
N 0 -30 0 -50 {lab=RN_FT0}
N 0 30 0 90 {lab=RNP_1}
N 0 150 0 220 {lab=RSPANP}
N -400 -50 -200 -50 {lab=ISPAN}
N -200 -50 -200 70 {lab=ISPAN}
N -300 -50 -300 30 {lab=ISPAN}
N -300 90 -300 400 {lab=VSS}
N -200 130 -200 220 {lab=RSPANP}
N -200 220 100 220 {lab=RSPANP}
N 50 220 50 250 {lab=RSPANP}
N 50 310 50 400 {lab=VSS}
N 400 -180 400 -200 {bus=true lab=LADDER_NEAR,RL_[1..9]}
N 400 -120 400 -100 {bus=true lab=RL_[1..9],LADDER_FAR}
N 800 -330 800 -350 {lab=LADDER_FAR}
N 800 -270 800 -250 {lab=RF_FT63}
N 800 -180 800 -200 {bus=true lab=RF_FT[63..1]}
N 800 -120 800 -100 {bus=true lab=RF_FT[62..0]}
N 800 -30 800 -50 {lab=RF_FT0}
N 800 30 800 90 {lab=RFP_1}
N 800 150 800 220 {lab=RSPANN}
N 800 220 900 220 {lab=RSPANN}
N 850 220 850 250 {lab=RSPANN}
N 850 310 850 400 {lab=VSS}
N 1200 -180 1200 -200 {bus=true lab=RSPANN,RB_[1..5]}
N 1200 -120 1200 -100 {bus=true lab=RB_[1..5],VSS}
C {iopin.sym} -300 -420 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 400 0 1 {name=p2 lab=VSS}
C {iopin.sym} -400 -50 0 1 {name=p3 lab=ISPAN}
C {iopin.sym} 100 220 0 0 {name=p4 lab=RSPANP}
C {iopin.sym} 900 220 0 0 {name=p5 lab=RSPANN}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RRNE0 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -150 0 0 {name=RRNF[63..1] w=63.6e-6 l=3.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {fine block, 63 x 16.6 ohm} 110 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RRNP0 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 120 0 0 {name=RRNP1 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {2k units as the ladder's} 110 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -150 0 0 {name=RRL[0..9] w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {10 x 2k, 0.19 % rsh sigma each} 510 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -300 0 0 {name=RRFE0 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 800 -150 0 0 {name=RRFF[63..1] w=63.6e-6 l=3.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {fine block, as the near one} 910 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RRFP0 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 800 120 0 0 {name=RRFP1 w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1200 -150 0 0 {name=RRB[0..5] w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {6 units keep RSPANN} 1310 -60 0 0 0.2 0.2 {}
T {above 0.3 V cold} 1310 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 100 0 0 {name=RIN w=4e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {ISPAN enters at RSPANP} -180 160 0 0 0.2 0.2 {}
C {capa.sym} -300 60 0 0 {name=CISPAN value=50f}
C {capa.sym} 50 280 0 0 {name=CRSPANP value=50f}
C {capa.sym} 850 280 0 0 {name=CRSPANN value=50f}
T {wire load estimates} 60 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -350 0 0 {name=l1 lab=LADDER_NEAR}
C {lab_pin.sym} 0 -250 0 0 {name=l2 lab=RN_FT63}
C {lab_pin.sym} 0 -200 0 0 {name=l3 lab=RN_FT[63..1]}
C {lab_pin.sym} 0 -100 0 0 {name=l4 lab=RN_FT[62..0]}
C {lab_pin.sym} 0 -50 0 0 {name=l5 lab=RN_FT0}
C {lab_wire.sym} 0 60 0 0 {name=l6 lab=RNP_1}
C {lab_pin.sym} 400 -200 0 0 {name=l7 lab=LADDER_NEAR,RL_[1..9]}
C {lab_pin.sym} 400 -100 0 0 {name=l8 lab=RL_[1..9],LADDER_FAR}
C {lab_pin.sym} 800 -350 0 0 {name=l9 lab=LADDER_FAR}
C {lab_pin.sym} 800 -250 0 0 {name=l10 lab=RF_FT63}
C {lab_pin.sym} 800 -200 0 0 {name=l11 lab=RF_FT[63..1]}
C {lab_pin.sym} 800 -100 0 0 {name=l12 lab=RF_FT[62..0]}
C {lab_pin.sym} 800 -50 0 0 {name=l13 lab=RF_FT0}
C {lab_wire.sym} 800 60 0 0 {name=l14 lab=RFP_1}
C {lab_pin.sym} 1200 -200 0 0 {name=l15 lab=RSPANN,RB_[1..5]}
C {lab_pin.sym} 1200 -100 0 0 {name=l16 lab=RB_[1..5],VSS}
