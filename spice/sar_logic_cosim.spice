* SAR controller in Icarus, for the transistor benches

* The controller runs in Icarus as the synthesised netlist on the kit's cell models
* (build/logic/sar_ctrl.vvp). The netlist simulates cleanly there, so the RTL is not used.
* Replace $ROOT by the project's root for a hand run.

.subckt sar_logic dvdd vss clk rst_n start pd test_mode test_code9 test_code8
+ test_code7 test_code6 test_code5 test_code4 test_code3 test_code2 test_code1
+ test_code0 cmp sample strobe dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1
+ dac0 pd_out code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done
+ cmp_raw

* Sense the inputs
asense [ %vd(clk vss) %vd(rst_n vss) %vd(start vss) %vd(pd vss)
+ %vd(test_mode vss) %vd(test_code9 vss) %vd(test_code8 vss)
+ %vd(test_code7 vss) %vd(test_code6 vss) %vd(test_code5 vss)
+ %vd(test_code4 vss) %vd(test_code3 vss) %vd(test_code2 vss)
+ %vd(test_code1 vss) %vd(test_code0 vss) %vd(cmp vss) ]
+ [ d_clk d_rst_n d_start d_pd d_test_mode d_test_code9 d_test_code8
+ d_test_code7 d_test_code6 d_test_code5 d_test_code4 d_test_code3
+ d_test_code2 d_test_code1 d_test_code0 d_cmp ] sense
.model sense adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p

* Run the controller
actrl [ d_clk d_rst_n d_start d_pd d_test_mode d_test_code9 d_test_code8
+ d_test_code7 d_test_code6 d_test_code5 d_test_code4 d_test_code3
+ d_test_code2 d_test_code1 d_test_code0 d_cmp ]
+ [ d_sample d_strobe d_dac9 d_dac8 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2
+ d_dac1 d_dac0 d_pd_out d_code9 d_code8 d_code7 d_code6 d_code5 d_code4
+ d_code3 d_code2 d_code1 d_code0 d_done d_cmp_raw ] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_ctrl.vvp"] delay=1p

* Drive the output buffers. The bridges switch in 100 ps, and the kit buffers give the
* level shifters real edges and loads.
adrive [ d_sample d_strobe d_dac9 d_dac8 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3
+ d_dac2 d_dac1 d_dac0 d_pd_out d_code9 d_code8 d_code7 d_code6 d_code5
+ d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_cmp_raw ]
+ [ a_sample a_strobe a_dac9 a_dac8 a_dac7 a_dac6 a_dac5 a_dac4 a_dac3 a_dac2
+ a_dac1 a_dac0 a_pd_out a_code9 a_code8 a_code7 a_code6 a_code5 a_code4
+ a_code3 a_code2 a_code1 a_code0 a_done a_cmp_raw ] drive
.model drive dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p input_load=1f

* Buffer every output on dvdd
xbuf_sample sample a_sample dvdd vss sg13g2_buf_1
xbuf_strobe strobe a_strobe dvdd vss sg13g2_buf_1
xbuf_dac9 dac9 a_dac9 dvdd vss sg13g2_buf_1
xbuf_dac8 dac8 a_dac8 dvdd vss sg13g2_buf_1
xbuf_dac7 dac7 a_dac7 dvdd vss sg13g2_buf_1
xbuf_dac6 dac6 a_dac6 dvdd vss sg13g2_buf_1
xbuf_dac5 dac5 a_dac5 dvdd vss sg13g2_buf_1
xbuf_dac4 dac4 a_dac4 dvdd vss sg13g2_buf_1
xbuf_dac3 dac3 a_dac3 dvdd vss sg13g2_buf_1
xbuf_dac2 dac2 a_dac2 dvdd vss sg13g2_buf_1
xbuf_dac1 dac1 a_dac1 dvdd vss sg13g2_buf_1
xbuf_dac0 dac0 a_dac0 dvdd vss sg13g2_buf_1
xbuf_pd_out pd_out a_pd_out dvdd vss sg13g2_buf_1
xbuf_code9 code9 a_code9 dvdd vss sg13g2_buf_1
xbuf_code8 code8 a_code8 dvdd vss sg13g2_buf_1
xbuf_code7 code7 a_code7 dvdd vss sg13g2_buf_1
xbuf_code6 code6 a_code6 dvdd vss sg13g2_buf_1
xbuf_code5 code5 a_code5 dvdd vss sg13g2_buf_1
xbuf_code4 code4 a_code4 dvdd vss sg13g2_buf_1
xbuf_code3 code3 a_code3 dvdd vss sg13g2_buf_1
xbuf_code2 code2 a_code2 dvdd vss sg13g2_buf_1
xbuf_code1 code1 a_code1 dvdd vss sg13g2_buf_1
xbuf_code0 code0 a_code0 dvdd vss sg13g2_buf_1
xbuf_done done a_done dvdd vss sg13g2_buf_1
xbuf_cmp_raw cmp_raw a_cmp_raw dvdd vss sg13g2_buf_1

.ends sar_logic
