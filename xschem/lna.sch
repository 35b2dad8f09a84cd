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
C {ipin.sym} -400 60 0 0 {name=p103 lab=core_en_b}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=Rb w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 1 {name=p10 sig_type=std_logic lab=vb}
C {lab_pin.sym} 0 -70 0 1 {name=p11 sig_type=std_logic lab=g1}
T {10 k: with Ckick cancelling the wake kick Rb no longer sets the settling, and 10 k beside the 20 k of Rkick loads g1 less than 5 k did} 90 -120 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 800 -100 0 0 {name=Ckick model=cap_cmim w=4.85u l=4.85u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -130 0 1 {name=p24 sig_type=std_logic lab=g1}
C {lab_pin.sym} 800 -70 0 1 {name=p25 sig_type=std_logic lab=kick}
T {36 fF from core_en_b: core_en_b falls with the wake and takes about the charge that M1's gate gives g1 as d1 rises} 890 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 100 0 0 {name=Rkick1 w=0.5u l=19.25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 70 0 1 {name=p26 sig_type=std_logic lab=kick}
C {lab_pin.sym} 800 130 0 1 {name=p27 sig_type=std_logic lab=kick_mid}
T {20 k in two halves: Ckick looks like 20 k to g1 at RF, and 0.7 ns with Ckick follows the rise of cg} 890 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=Rkick2 w=0.5u l=19.25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 1 {name=p28 sig_type=std_logic lab=kick_mid}
C {lab_pin.sym} 800 330 0 1 {name=p29 sig_type=std_logic lab=core_en_b}
T {as Rkick1} 890 280 0 0 0.2 0.2 {}
