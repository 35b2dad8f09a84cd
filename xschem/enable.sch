v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=core_en}
C {ipin.sym} -600 -560 0 0 {name=p2 lab=ref_en}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=hold}
C {ipin.sym} -600 -160 0 0 {name=p70 lab=sel1}
C {ipin.sym} -600 -120 0 0 {name=p71 lab=sel3}
C {opin.sym} -600 -480 0 0 {name=p4 lab=cg}
C {opin.sym} -600 -440 0 0 {name=p5 lab=sw_b}
C {opin.sym} -600 -400 0 0 {name=p6 lab=ref_on}
C {opin.sym} -600 -360 0 0 {name=p7 lab=ref_on_b}
C {opin.sym} -600 -320 0 0 {name=p8 lab=hold_on}
C {opin.sym} -600 -280 0 0 {name=p9 lab=hold_on_b}
C {opin.sym} -600 -80 0 0 {name=p72 lab=on12}
C {opin.sym} -600 -40 0 0 {name=p73 lab=on1}
C {opin.sym} -600 0 0 0 {name=p98 lab=core_en_b}
C {iopin.sym} -600 -240 0 0 {name=p10 lab=vdda}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p12 sig_type=std_logic lab=core_en_b}
C {lab_pin.sym} -20 0 0 0 {name=p13 sig_type=std_logic lab=core_en}
C {lab_pin.sym} 20 30 0 1 {name=p14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p15 sig_type=std_logic lab=vss}
T {pre-driver, small load on core_en; also drives the kick compensation through its 20 k} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 0 0 0 {name=MI1P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 30 0 1 {name=p16 sig_type=std_logic lab=core_en_b}
C {lab_pin.sym} 430 0 0 0 {name=p17 sig_type=std_logic lab=core_en}
C {lab_pin.sym} 470 -30 0 1 {name=p18 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 470 0 0 1 {name=p19 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MI2N l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=p20 sig_type=std_logic lab=cg}
C {lab_pin.sym} 880 0 0 0 {name=p21 sig_type=std_logic lab=core_en_b}
C {lab_pin.sym} 920 30 0 1 {name=p22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=p23 sig_type=std_logic lab=vss}
T {cg driver: 2 pF decap plus M2 gate in under 1 ns} 960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 0 0 0 {name=MI2P l=0.13u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 30 0 1 {name=p24 sig_type=std_logic lab=cg}
C {lab_pin.sym} 1330 0 0 0 {name=p25 sig_type=std_logic lab=core_en_b}
C {lab_pin.sym} 1370 -30 0 1 {name=p26 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1370 0 0 1 {name=p27 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MI3N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=p28 sig_type=std_logic lab=sw_b}
C {lab_pin.sym} -20 220 0 0 {name=p29 sig_type=std_logic lab=core_en}
C {lab_pin.sym} 20 250 0 1 {name=p30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=p31 sig_type=std_logic lab=vss}
T {drives the 100 um gate of the buffer switch} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 220 0 0 {name=MI3P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 250 0 1 {name=p32 sig_type=std_logic lab=sw_b}
C {lab_pin.sym} 430 220 0 0 {name=p33 sig_type=std_logic lab=core_en}
C {lab_pin.sym} 470 190 0 1 {name=p34 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 470 220 0 1 {name=p35 sig_type=std_logic lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 900 220 0 0 {name=CCG model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 900 190 0 1 {name=p36 sig_type=std_logic lab=cg}
C {lab_pin.sym} 900 250 0 1 {name=p37 sig_type=std_logic lab=vss}
T {cg decoupling, about 2 pF} 960 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MI4N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=p38 sig_type=std_logic lab=ref_on_b}
C {lab_pin.sym} -20 440 0 0 {name=p39 sig_type=std_logic lab=ref_en}
C {lab_pin.sym} 20 470 0 1 {name=p40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=p41 sig_type=std_logic lab=vss}
T {drives the header and pull-downs} 60 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 440 0 0 {name=MI4P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 470 0 1 {name=p42 sig_type=std_logic lab=ref_on_b}
C {lab_pin.sym} 430 440 0 0 {name=p43 sig_type=std_logic lab=ref_en}
C {lab_pin.sym} 470 410 0 1 {name=p44 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 470 440 0 1 {name=p45 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 440 0 0 {name=MI5N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 410 0 1 {name=p46 sig_type=std_logic lab=ref_on}
C {lab_pin.sym} 880 440 0 0 {name=p47 sig_type=std_logic lab=ref_on_b}
C {lab_pin.sym} 920 470 0 1 {name=p48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 440 0 1 {name=p49 sig_type=std_logic lab=vss}
T {drives the gate of MC} 960 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 440 0 0 {name=MI5P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 470 0 1 {name=p50 sig_type=std_logic lab=ref_on}
C {lab_pin.sym} 1330 440 0 0 {name=p51 sig_type=std_logic lab=ref_on_b}
C {lab_pin.sym} 1370 410 0 1 {name=p52 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1370 440 0 1 {name=p53 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MI6N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=p54 sig_type=std_logic lab=hold_on_b}
C {lab_pin.sym} -20 660 0 0 {name=p55 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 690 0 1 {name=p56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=p57 sig_type=std_logic lab=vss}
T {Mh PMOS gate} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 660 0 0 {name=MI6P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 690 0 1 {name=p58 sig_type=std_logic lab=hold_on_b}
C {lab_pin.sym} 430 660 0 0 {name=p59 sig_type=std_logic lab=hold}
C {lab_pin.sym} 470 630 0 1 {name=p60 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 470 660 0 1 {name=p61 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 660 0 0 {name=MI7N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 1 {name=p62 sig_type=std_logic lab=hold_on}
C {lab_pin.sym} 880 660 0 0 {name=p63 sig_type=std_logic lab=hold_on_b}
C {lab_pin.sym} 920 690 0 1 {name=p64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 660 0 1 {name=p65 sig_type=std_logic lab=vss}
T {Mh NMOS gate} 960 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 660 0 0 {name=MI7P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 690 0 1 {name=p66 sig_type=std_logic lab=hold_on}
C {lab_pin.sym} 1330 660 0 0 {name=p67 sig_type=std_logic lab=hold_on_b}
C {lab_pin.sym} 1370 630 0 1 {name=p68 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1370 660 0 1 {name=p69 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MI8N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=p74 sig_type=std_logic lab=on12}
C {lab_pin.sym} -20 880 0 0 {name=p75 sig_type=std_logic lab=sel3}
C {lab_pin.sym} 20 910 0 1 {name=p76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=p77 sig_type=std_logic lab=vss}
T {bank gate of channels 1 and 2, low on channel 3; drives only 20 k into the switch gate, and the minimum length leaks least at ff_hot (0.9 nA, 7 nA at 0.5 um)} 60 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 880 0 0 {name=MI8P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 910 0 1 {name=p78 sig_type=std_logic lab=on12}
T {0.5 um long, 0.3 nA off at ff_hot against 4 nA at 0.13 um} 510 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 430 880 0 0 {name=p79 sig_type=std_logic lab=sel3}
C {lab_pin.sym} 470 850 0 1 {name=p80 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 470 880 0 1 {name=p81 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 880 0 0 {name=MI9N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 850 0 1 {name=p82 sig_type=std_logic lab=sel1_b}
C {lab_pin.sym} 880 880 0 0 {name=p83 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 920 910 0 1 {name=p84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 880 0 1 {name=p85 sig_type=std_logic lab=vss}
T {sel1 inverted, as MI8N and MI8P} 960 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 880 0 0 {name=MI9P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 910 0 1 {name=p86 sig_type=std_logic lab=sel1_b}
T {as MI8P} 1410 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 1330 880 0 0 {name=p87 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 1370 850 0 1 {name=p88 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1370 880 0 1 {name=p89 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MI10N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=p90 sig_type=std_logic lab=on1}
C {lab_pin.sym} -20 1100 0 0 {name=p91 sig_type=std_logic lab=sel1_b}
C {lab_pin.sym} 20 1130 0 1 {name=p92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=p93 sig_type=std_logic lab=vss}
T {bank gate of channel 1, low on channels 2 and 3, as MI8N and MI8P} 60 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1100 0 0 {name=MI10P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 1130 0 1 {name=p94 sig_type=std_logic lab=on1}
T {as MI8P} 510 1080 0 0 0.2 0.2 {}
C {lab_pin.sym} 430 1100 0 0 {name=p95 sig_type=std_logic lab=sel1_b}
C {lab_pin.sym} 470 1070 0 1 {name=p96 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 470 1100 0 1 {name=p97 sig_type=std_logic lab=vdda}
