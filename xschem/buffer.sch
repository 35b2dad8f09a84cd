v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=d2}
C {opin.sym} -400 -260 0 0 {name=p2 lab=rf_out}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=vb}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=sw_b}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
C {opin.sym} -400 -60 0 0 {name=p101 lab=g3}
C {opin.sym} -400 -20 0 0 {name=p102 lab=d3}
C {opin.sym} -400 20 0 0 {name=p103 lab=s3}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=Cc model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=p7 sig_type=std_logic lab=d2}
C {lab_pin.sym} 0 -270 0 1 {name=p8 sig_type=std_logic lab=g3}
T {1.18 pF, Rg3 Cc = 3 ns for the wake} 90 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -500 0 0 {name=Rg3 w=0.5u l=4.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -530 0 1 {name=p9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 0 -470 0 1 {name=p10 sig_type=std_logic lab=g3}
T {2.5 k, holds g3 at vdda} 90 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -550 0 0 {name=Msw l=0.13u w=100u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -520 0 1 {name=p11 sig_type=std_logic lab=d3}
C {lab_pin.sym} 380 -550 0 0 {name=p12 sig_type=std_logic lab=sw_b}
C {lab_pin.sym} 420 -580 0 1 {name=p13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 -550 0 1 {name=p14 sig_type=std_logic lab=vdda}
T {0.11 V drop at 5 mA, 0.4 uA off leakage at ff_hot} 460 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=M3 l=0.13u w=200u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=p15 sig_type=std_logic lab=d3}
C {lab_pin.sym} 380 -300 0 0 {name=p16 sig_type=std_logic lab=g3}
C {lab_pin.sym} 420 -270 0 1 {name=p17 sig_type=std_logic lab=s3}
C {lab_pin.sym} 420 -300 0 1 {name=p18 sig_type=std_logic lab=vss}
T {as wide as M1, gm3 near 48 mS into 50 ohm} 460 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -50 0 0 {name=M4 l=0.13u w=200u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=p19 sig_type=std_logic lab=s3}
C {lab_pin.sym} 380 -50 0 0 {name=p20 sig_type=std_logic lab=vb}
C {lab_pin.sym} 420 -20 0 1 {name=p21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -50 0 1 {name=p22 sig_type=std_logic lab=vss}
T {100 unit fingers, 5 mA mirror of Mref} 460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -300 0 0 {name=Cout model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 1 {name=p23 sig_type=std_logic lab=s3}
C {lab_pin.sym} 800 -270 0 1 {name=p24 sig_type=std_logic lab=rf_out}
T {4 pF, 10 ohm reactance at 4 GHz} 890 -320 0 0 0.2 0.2 {}
