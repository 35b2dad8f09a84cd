v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=lna_in}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=src}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=ld}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=rf_out}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=core_en}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=ref_en}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=hold}
C {ipin.sym} -400 -105 0 0 {name=p10 lab=sel1}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=sel3}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=vdda}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=vss}
T {input stage and load} -60 -40 0 0 0.3 0.3 {}
T {output follower} 440 -40 0 0 0.3 0.3 {}
T {held bias} -60 360 0 0 0.3 0.3 {}
T {enable drivers} 440 360 0 0 0.3 0.3 {}
T {switched input capacitor} -560 -40 0 0 0.3 0.3 {}
C {lna.sym} 0 0 0 0 {name=xlna}
C {lab_pin.sym} 100 20 0 1 {name=l2 sig_type=std_logic lab=src}
C {lab_pin.sym} 100 40 0 1 {name=l3 sig_type=std_logic lab=d2}
C {lab_pin.sym} 100 60 0 1 {name=l4 sig_type=std_logic lab=ld}
C {lab_pin.sym} -100 80 0 0 {name=l5 sig_type=std_logic lab=cg}
C {lab_pin.sym} -100 100 0 0 {name=l6 sig_type=std_logic lab=vb}
C {lab_pin.sym} 100 120 0 1 {name=l7 sig_type=std_logic lab=vss}
C {buffer.sym} 500 0 0 0 {name=xbuf}
C {lab_pin.sym} 400 0 0 0 {name=l8 sig_type=std_logic lab=d2}
C {lab_pin.sym} 600 20 0 1 {name=l9 sig_type=std_logic lab=rf_out}
C {lab_pin.sym} 400 40 0 0 {name=l10 sig_type=std_logic lab=vb}
C {lab_pin.sym} 400 60 0 0 {name=l11 sig_type=std_logic lab=sw_b}
C {lab_pin.sym} 600 80 0 1 {name=l12 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 100 0 1 {name=l13 sig_type=std_logic lab=vss}
C {bias_hold.sym} 0 400 0 0 {name=xbias}
C {lab_pin.sym} -100 400 0 0 {name=l14 sig_type=std_logic lab=ref_on}
C {lab_pin.sym} -100 420 0 0 {name=l15 sig_type=std_logic lab=ref_on_b}
C {lab_pin.sym} -100 440 0 0 {name=l16 sig_type=std_logic lab=hold_on}
C {lab_pin.sym} -100 460 0 0 {name=l17 sig_type=std_logic lab=hold_on_b}
C {lab_pin.sym} 100 480 0 1 {name=l18 sig_type=std_logic lab=vref}
C {lab_pin.sym} 100 500 0 1 {name=l19 sig_type=std_logic lab=vb}
C {lab_pin.sym} 100 520 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 100 540 0 1 {name=l21 sig_type=std_logic lab=vss}
C {enable.sym} 500 400 0 0 {name=xen}
C {lab_pin.sym} 400 400 0 0 {name=l22 sig_type=std_logic lab=core_en}
C {lab_pin.sym} 400 420 0 0 {name=l23 sig_type=std_logic lab=ref_en}
C {lab_pin.sym} 400 440 0 0 {name=l24 sig_type=std_logic lab=hold}
C {lab_pin.sym} 400 460 0 0 {name=l39 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 400 480 0 0 {name=l40 sig_type=std_logic lab=sel3}
C {lab_pin.sym} 600 460 0 1 {name=l25 sig_type=std_logic lab=cg}
C {lab_pin.sym} 600 480 0 1 {name=l26 sig_type=std_logic lab=sw_b}
C {lab_pin.sym} 600 500 0 1 {name=l27 sig_type=std_logic lab=ref_on}
C {lab_pin.sym} 600 520 0 1 {name=l28 sig_type=std_logic lab=ref_on_b}
C {lab_pin.sym} 600 540 0 1 {name=l29 sig_type=std_logic lab=hold_on}
C {lab_pin.sym} 600 560 0 1 {name=l30 sig_type=std_logic lab=hold_on_b}
C {lab_pin.sym} 600 580 0 1 {name=l31 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 600 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 120 0 0 {name=l33 sig_type=std_logic lab=g1}
C {lab_pin.sym} -100 140 0 0 {name=l34 sig_type=std_logic lab=d1}
C {lab_pin.sym} 400 80 0 0 {name=l35 sig_type=std_logic lab=g3}
C {lab_pin.sym} 400 100 0 0 {name=l36 sig_type=std_logic lab=d3}
C {lab_pin.sym} 400 120 0 0 {name=l37 sig_type=std_logic lab=s3}
C {lab_pin.sym} -100 480 0 0 {name=l38 sig_type=std_logic lab=dref}
C {cin_bank.sym} -500 0 0 0 {name=xbank}
C {lab_pin.sym} -600 0 0 0 {name=l41 sig_type=std_logic lab=lna_in}
C {lab_pin.sym} -600 40 0 0 {name=l42 sig_type=std_logic lab=on12}
C {lab_pin.sym} -600 60 0 0 {name=l43 sig_type=std_logic lab=on1}
C {lab_pin.sym} -400 80 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 0 0 1 {name=l45 sig_type=std_logic lab=g1}
C {lab_pin.sym} 600 620 0 1 {name=l46 sig_type=std_logic lab=on12}
C {lab_pin.sym} 600 640 0 1 {name=l47 sig_type=std_logic lab=on1}
C {lab_pin.sym} -100 160 0 0 {name=l48 sig_type=std_logic lab=core_en_b}
C {lab_pin.sym} 600 660 0 1 {name=l49 sig_type=std_logic lab=core_en_b}
