* sagpulse_cosim: the RF top with its synthesised sequencer run in Icarus

.include sagpulse_rf.spice

.subckt sagpulse_cosim rf_in rf_out clk rst_n en keep lag ch_1 ch_0 ready vdda vddd vss
xrf rf_in rf_out core_en ref_en hold sel1 sel3 vdda vss sagpulse_rf

* SEQUENCER IN ICARUS
* The kit cells run with zero delay in Icarus, so the output delay of d_cosim stands in for the
* clock gate and flop. With 0.37 ns, core_en and hold follow the clock as in the transistor
* sequencer at tt, within 0.02 ns.
aseq_in [clk rst_n en keep lag ch_1 ch_0] [clk_d rst_n_d en_d keep_d lag_d ch_1_d ch_0_d] seq_in
aseq [clk_d rst_n_d en_d keep_d lag_d ch_1_d ch_0_d] [core_en_d ref_en_d hold_d ready_d sel1_d sel3_d] seq_logic
aseq_out [core_en_d ref_en_d hold_d ready_d sel1_d sel3_d] [core_en_a ref_en_a hold_a ready_a sel1_a sel3_a] seq_out
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/sagpulse_seq_cosim.vvp"] delay=0.37n
* An unknown output sits at mid-supply, so the rail checks of the benches catch it.
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* OUTPUT DRIVERS
* The core and the ready pin see a kit cell's edge and drive, never a bridge's.
xcore_en core_en core_en_a vddd vss sg13g2_buf_1
xref_en ref_en ref_en_a vddd vss sg13g2_buf_1
xhold hold hold_a vddd vss sg13g2_buf_1
xready ready ready_a vddd vss sg13g2_buf_1
xsel1 sel1 sel1_a vddd vss sg13g2_buf_1
xsel3 sel3 sel3_a vddd vss sg13g2_buf_1
.ends sagpulse_cosim
