v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=src}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=d2}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=ld}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=cg}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=vb}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
C {opin.sym} -400 -20 0 0 {name=p101 lab=g1}
C {opin.sym} -400 20 0 0 {name=p102 lab=d1}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=Rb w=0.5u l=9.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 1 {name=p10 sig_type=std_logic lab=vb}
C {lab_pin.sym} 0 -70 0 1 {name=p11 sig_type=std_logic lab=g1}
T {5 k, Rb (Cin + Cgs) from 4 to 14 ns over the channels for the wake} 90 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1 l=0.13u w=200u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p12 sig_type=std_logic lab=d1}
C {lab_pin.sym} 380 0 0 0 {name=p13 sig_type=std_logic lab=g1}
C {lab_pin.sym} 420 30 0 1 {name=p14 sig_type=std_logic lab=src}
C {lab_pin.sym} 420 0 0 1 {name=p15 sig_type=std_logic lab=vss}
T {100 unit fingers, 5 mA at 25 uA/um, Cgs 0.25 pF keeps Lg at 4.5 nH} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -250 0 0 {name=M2 l=0.13u w=100u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=p16 sig_type=std_logic lab=d2}
C {lab_pin.sym} 380 -250 0 0 {name=p17 sig_type=std_logic lab=cg}
C {lab_pin.sym} 420 -220 0 1 {name=p18 sig_type=std_logic lab=d1}
C {lab_pin.sym} 420 -250 0 1 {name=p19 sig_type=std_logic lab=vss}
T {half of M1, so the larger Vgs2 leaves room for the load drop} 460 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -500 0 0 {name=RL w=10u l=1.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -530 0 1 {name=p20 sig_type=std_logic lab=ld}
C {lab_pin.sym} 400 -470 0 1 {name=p21 sig_type=std_logic lab=d2}
T {about 34 ohm, so the load drop stays below 0.3 V at ff_hot (7 mA); Lpk sets the gain} 490 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -700 0 0 {name=Cpk model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -730 0 1 {name=p22 sig_type=std_logic lab=d2}
C {lab_pin.sym} 400 -670 0 1 {name=p23 sig_type=std_logic lab=vss}
T {50 fF moves the load peak down, so channel 1 keeps 10.6 dB at ss_hot while channel 3 gives up what it has to spare} 490 -720 0 0 0.2 0.2 {}
