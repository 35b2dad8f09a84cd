* sagpulse: the RF top and its sequencer

.include sagpulse_rf.spice
.include ../build/seq/sagpulse_seq.spice

.subckt sagpulse rf_in rf_out clk rst_n en keep lag ch_1 ch_0 ready vdda vddd vss
xrf rf_in rf_out core_en ref_en hold sel1 sel3 vdda vss sagpulse_rf
xseq clk rst_n en keep lag ch_1 ch_0 core_en ref_en hold ready sel1 sel3 vddd vss sagpulse_seq
.ends sagpulse
