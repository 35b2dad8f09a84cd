* sagpulse: the RF top and its sequencer

.include sagpulse_rf.spice
.include ../build/seq/sagpulse_seq.spice

.subckt sagpulse rf_in rf_out clk rst_n en ch_1 ch_0 ready vdda vddd vss
xrf rf_in rf_out core_en ref_en hold vss vss vdda vss sagpulse_rf
xseq clk rst_n en core_en ref_en hold ready vddd vss sagpulse_seq
.ends sagpulse
