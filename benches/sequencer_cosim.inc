* sequencer by d_cosim, @VVP@ is the absolute path of sequencer.vvp
* d_cosim lists vector bits from the top, so in_vec is [rst_n clk] and out_vec [clr .. dump]

* clock and reset into the event domain
asequencer_in [clk rst_n] [sequencer_clk_d sequencer_rst_n_d] sequencer_adc
.model sequencer_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

asequencer [sequencer_rst_n_d sequencer_clk_d]
+ [sequencer_clr_d sequencer_cmp_d sequencer_int_d sequencer_fb_d sequencer_cds_d sequencer_iso_d sequencer_rst_d sequencer_dump_d]
+ sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=1e-9

* phase outputs, a kit flip-flop and buffer's delay, edges and drive
asequencer_out [sequencer_clr_d sequencer_cmp_d sequencer_int_d sequencer_fb_d sequencer_cds_d sequencer_iso_d sequencer_rst_d sequencer_dump_d]
+ [sequencer_clr_a sequencer_cmp_a sequencer_int_a sequencer_fb_a sequencer_cds_a sequencer_iso_a sequencer_rst_a sequencer_dump_a]
+ sequencer_dac
.model sequencer_dac dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=300p t_fall=300p input_load=1e-15

* output resistance of a kit buffer (about 1.5 kohm)
rsequencer_clr sequencer_clr_a clr 1.5k
rsequencer_cmp sequencer_cmp_a cmp 1.5k
rsequencer_int sequencer_int_a int 1.5k
rsequencer_fb sequencer_fb_a fb 1.5k
rsequencer_cds sequencer_cds_a cds 1.5k
rsequencer_iso sequencer_iso_a iso 1.5k
rsequencer_rst sequencer_rst_a rst 1.5k
rsequencer_dump sequencer_dump_a dump 1.5k
