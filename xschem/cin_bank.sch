v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=lna_in}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=on12}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=on1}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vss}
C {opin.sym} -400 -140 0 0 {name=p5 lab=g1}
T {fixed MIM} -60 -420 0 0 0.3 0.3 {}
T {branch of channels 1 and 2} 440 -420 0 0 0.3 0.3 {}
T {branch of channel 1} 1040 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=Cfix model=cap_cmim w=14.55u l=14.55u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=p6 sig_type=std_logic lab=g1}
C {lab_pin.sym} 0 -270 0 1 {name=p7 sig_type=std_logic lab=lna_in}
T {0.32 pF centres channel 3 on the extracted core with both branches open; top plate on g1, so the bottom plate loads lna_in} 90 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -300 0 0 {name=C12 model=cap_cmim w=13.1u l=13.1u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -330 0 1 {name=p8 sig_type=std_logic lab=g1}
C {lab_pin.sym} 500 -270 0 1 {name=p9 sig_type=std_logic lab=x12}
T {0.26 pF with Cfix centres channel 2; bottom plate on the switch node} 590 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -100 0 0 {name=MS12 l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -130 0 1 {name=p10 sig_type=std_logic lab=lna_in}
C {lab_pin.sym} 460 -100 0 0 {name=p11 sig_type=std_logic lab=gate12}
C {lab_pin.sym} 500 -70 0 1 {name=p12 sig_type=std_logic lab=x12}
C {lab_pin.sym} 500 -100 0 1 {name=p13 sig_type=std_logic lab=vss}
T {15 fingers of 2 um, 22 ohm on: wider adds more junction to lna_in and g1 than it saves in loss} 560 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 100 0 0 {name=RP12 w=0.5u l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 70 0 1 {name=p14 sig_type=std_logic lab=lna_in}
C {lab_pin.sym} 500 130 0 1 {name=p15 sig_type=std_logic lab=x12}
T {20 k across the switch holds x12 at 0 V when open; loss below 0.1 dB, and the open node settles in about 10 ns} 590 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 300 0 0 {name=RG12 w=0.5u l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 270 0 1 {name=p16 sig_type=std_logic lab=on12}
C {lab_pin.sym} 500 330 0 1 {name=p17 sig_type=std_logic lab=gate12}
T {20 k, so the gate floats at RF and its channel does not load lna_in; slows the switch edge to about 2 ns} 590 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -300 0 0 {name=C1 model=cap_cmim w=27.65u l=27.65u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 1 {name=p18 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1100 -270 0 1 {name=p19 sig_type=std_logic lab=x1}
T {1.15 pF with Cfix and C12 centres channel 1; one MIM, under the 30 um of the generator} 1190 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -100 0 0 {name=MS1 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -130 0 1 {name=p20 sig_type=std_logic lab=lna_in}
C {lab_pin.sym} 1060 -100 0 0 {name=p21 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 1100 -70 0 1 {name=p22 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1100 -100 0 1 {name=p23 sig_type=std_logic lab=vss}
T {20 fingers of 2 um, 16.5 ohm on; open on channels 2 and 3, where its junction loads g1} 1160 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 100 0 0 {name=RP1 w=0.5u l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 70 0 1 {name=p24 sig_type=std_logic lab=lna_in}
C {lab_pin.sym} 1100 130 0 1 {name=p25 sig_type=std_logic lab=x1}
T {20 k, as RP12} 1190 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 300 0 0 {name=RG1 w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 270 0 1 {name=p26 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1100 330 0 1 {name=p27 sig_type=std_logic lab=gate1}
T {5 k, so that a wake into channel 1 from channel 3 settles within 1 ns of one without a change at ss_hot (20 k took 1.4 ns longer)} 1190 280 0 0 0.2 0.2 {}
