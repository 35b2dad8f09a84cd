v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=ref_on}
C {ipin.sym} -600 -560 0 0 {name=p2 lab=ref_on_b}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=hold_on}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=hold_on_b}
C {opin.sym} -600 -440 0 0 {name=p5 lab=vref}
C {opin.sym} -600 -400 0 0 {name=p6 lab=vb}
C {iopin.sym} -600 -360 0 0 {name=p7 lab=vdda}
C {iopin.sym} -600 -320 0 0 {name=p8 lab=vss}
C {opin.sym} -600 -280 0 0 {name=p101 lab=dref}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MH0 l=0.3u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=p9 sig_type=std_logic lab=vr}
C {lab_pin.sym} -20 0 0 0 {name=p10 sig_type=std_logic lab=ref_on_b}
C {lab_pin.sym} 20 -30 0 1 {name=p11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 0 0 1 {name=p12 sig_type=std_logic lab=vdda}
T {header: 60 mV drop at 0.6 mA, L = 0.3u cuts off leakage 8x} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 0 0 0 {name=MP1 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 30 0 1 {name=p13 sig_type=std_logic lab=pg}
C {lab_pin.sym} 430 0 0 0 {name=p14 sig_type=std_logic lab=pg}
C {lab_pin.sym} 470 -30 0 1 {name=p15 sig_type=std_logic lab=vr}
C {lab_pin.sym} 470 0 0 1 {name=p16 sig_type=std_logic lab=vdda}
T {loop PMOS diode, 8 fingers, long L for output resistance} 510 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP2 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=p17 sig_type=std_logic lab=ng}
C {lab_pin.sym} 880 0 0 0 {name=p18 sig_type=std_logic lab=pg}
C {lab_pin.sym} 920 -30 0 1 {name=p19 sig_type=std_logic lab=vr}
C {lab_pin.sym} 920 0 0 1 {name=p20 sig_type=std_logic lab=vdda}
T {loop PMOS, 8 fingers, matches MP1} 960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 0 0 0 {name=MP3 l=0.5u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 30 0 1 {name=p21 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1330 0 0 0 {name=p22 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1370 -30 0 1 {name=p23 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1370 0 0 1 {name=p24 sig_type=std_logic lab=vdda}
T {4x MP1: 0.4 mA output branch from a 0.1 mA loop} 1410 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MN1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=p25 sig_type=std_logic lab=ng}
C {lab_pin.sym} -20 220 0 0 {name=p26 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 250 0 1 {name=p27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=p28 sig_type=std_logic lab=vss}
T {loop diode, 8 unit fingers} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 220 0 0 {name=MN2 l=0.13u w=256u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 190 0 1 {name=p29 sig_type=std_logic lab=pg}
C {lab_pin.sym} 430 220 0 0 {name=p30 sig_type=std_logic lab=ng}
C {lab_pin.sym} 470 250 0 1 {name=p31 sig_type=std_logic lab=ns}
C {lab_pin.sym} 470 220 0 1 {name=p32 sig_type=std_logic lab=vss}
T {16x MN1, so I R reaches 116 mV at 0.1 mA} 510 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 220 0 0 {name=MC l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 190 0 1 {name=p33 sig_type=std_logic lab=vref}
C {lab_pin.sym} 880 220 0 0 {name=p34 sig_type=std_logic lab=ref_on}
C {lab_pin.sym} 920 250 0 1 {name=p35 sig_type=std_logic lab=dref}
C {lab_pin.sym} 920 220 0 1 {name=p36 sig_type=std_logic lab=vss}
T {M2 scaled 12/100 so DIBL leaves dref level with d1; gate on ref_on, so it conducts in precharge} 960 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 220 0 0 {name=MREF l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 190 0 1 {name=p37 sig_type=std_logic lab=dref}
C {lab_pin.sym} 1330 220 0 0 {name=p38 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1370 250 0 1 {name=p39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1370 220 0 1 {name=p40 sig_type=std_logic lab=vss}
T {8 unit fingers at 0.4 mA, 1:12.5 to M1 and M4} 1410 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=RS w=1u l=4.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 410 0 1 {name=p41 sig_type=std_logic lab=ns}
C {lab_pin.sym} 0 470 0 1 {name=p42 sig_type=std_logic lab=vss}
T {about 1.15 kohm: 0.1 mA loop, 0.4 mA out at tt} 60 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 440 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 470 0 1 {name=p43 sig_type=std_logic lab=ng}
C {lab_pin.sym} 430 440 0 0 {name=p44 sig_type=std_logic lab=su}
C {lab_pin.sym} 470 410 0 1 {name=p45 sig_type=std_logic lab=vr}
C {lab_pin.sym} 470 440 0 1 {name=p46 sig_type=std_logic lab=vdda}
T {start-up: feeds ng while su is low} 510 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 440 0 0 {name=MS2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=p47 sig_type=std_logic lab=su}
C {lab_pin.sym} 880 440 0 0 {name=p48 sig_type=std_logic lab=pg}
C {lab_pin.sym} 920 410 0 1 {name=p49 sig_type=std_logic lab=vr}
C {lab_pin.sym} 920 440 0 1 {name=p50 sig_type=std_logic lab=vdda}
T {lifts su once the loop runs, 1/4 of MP1} 960 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 440 0 0 {name=MS3 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 410 0 1 {name=p51 sig_type=std_logic lab=su}
C {lab_pin.sym} 1330 440 0 0 {name=p52 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1370 470 0 1 {name=p53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1370 440 0 1 {name=p54 sig_type=std_logic lab=vss}
T {long weak pull-down arms the start-up} 1410 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=p55 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 660 0 0 {name=p56 sig_type=std_logic lab=ref_on_b}
C {lab_pin.sym} 20 690 0 1 {name=p57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=p58 sig_type=std_logic lab=vss}
T {holds pg low when off, so every PMOS starts fully on} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 660 0 0 {name=MD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 630 0 1 {name=p59 sig_type=std_logic lab=ng}
C {lab_pin.sym} 430 660 0 0 {name=p60 sig_type=std_logic lab=ref_on_b}
C {lab_pin.sym} 470 690 0 1 {name=p61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 660 0 1 {name=p62 sig_type=std_logic lab=vss}
T {holds ng low when off} 510 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 660 0 0 {name=MD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 1 {name=p63 sig_type=std_logic lab=vref}
C {lab_pin.sym} 880 660 0 0 {name=p64 sig_type=std_logic lab=ref_on_b}
C {lab_pin.sym} 920 690 0 1 {name=p65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 660 0 1 {name=p66 sig_type=std_logic lab=vss}
T {holds vref low when off} 960 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MHN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=p67 sig_type=std_logic lab=vref}
C {lab_pin.sym} -20 880 0 0 {name=p68 sig_type=std_logic lab=hold_on}
C {lab_pin.sym} 20 910 0 1 {name=p69 sig_type=std_logic lab=vb}
C {lab_pin.sym} 20 880 0 1 {name=p70 sig_type=std_logic lab=vss}
T {small Mh: 0.4 mV droop in 1 us at ff_hot} 60 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 880 0 0 {name=MHP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 910 0 1 {name=p71 sig_type=std_logic lab=vb}
C {lab_pin.sym} 430 880 0 0 {name=p72 sig_type=std_logic lab=hold_on_b}
C {lab_pin.sym} 470 850 0 1 {name=p73 sig_type=std_logic lab=vref}
C {lab_pin.sym} 470 880 0 1 {name=p74 sig_type=std_logic lab=vdda}
T {PMOS half, L = 0.3u for leakage} 510 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 880 0 0 {name=CH model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 900 850 0 1 {name=p75 sig_type=std_logic lab=vb}
C {lab_pin.sym} 900 910 0 1 {name=p76 sig_type=std_logic lab=vss}
T {Chold about 4 pF, on vb only} 960 860 0 0 0.2 0.2 {}
