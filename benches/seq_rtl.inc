* ============================================================================
* seq_rtl.inc   sequencer RTL in d_cosim, outputs through kit buffers
* ============================================================================
* The kit-cell sequencer runs too slowly for millisecond records, so the benches that
* flip for long run the RTL.

aseq_in  [clk en range cond_l pol_l vddl_ok restart]
+        [d_clk d_en d_range d_cond d_pol d_ok d_restart] seq_adc
.model seq_adc adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p
aseq     [d_clk d_en d_range d_cond d_pol d_ok d_restart] [d_phi_p d_phi_0 d_phi_n d_sr d_flip] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sshc_seq_cosim.vvp"] delay=1p
aseq_out [d_phi_p d_phi_0 d_phi_n d_sr_late d_flip] [phi_p_r phi_0_r phi_n_r sr_r flip_r] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vddl} t_rise=100p t_fall=100p

* driver skew on SR: a deck sets sr_skew after including this file to move SR late
.param sr_skew = 1p
asr_skew d_sr d_sr_late seq_skew
.model seq_skew d_buffer rise_delay={sr_skew} fall_delay={sr_skew}

* kit buffers give the outputs a real cell's edge
xbuf_p phi_p_r 0 0 vddl vddl phi_p_l sky130_fd_sc_hd__buf_2
xbuf_0 phi_0_r 0 0 vddl vddl phi_0_l sky130_fd_sc_hd__buf_2
xbuf_n phi_n_r 0 0 vddl vddl phi_n_l sky130_fd_sc_hd__buf_2
xbuf_s sr_r    0 0 vddl vddl sr_l    sky130_fd_sc_hd__buf_2
xbuf_f flip_r  0 0 vddl vddl flip_l  sky130_fd_sc_hd__buf_2
