* CLOCK
* 32.768 kHz from a digital oscillator, so the analog solver never sees the clock edges.
* Its control input is tied to vddl and its frequency is flat over every control level.
aclock vddl clock_logic seq_clock
.model seq_clock d_osc cntl_array=[-10 10] freq_array=[32768 32768] duty_cycle=0.5 init_phase=0
+ rise_delay=100p fall_delay=100p

* INPUTS
* Every deck raises pd from 0 V in its first nanosecond: ivlng hands Icarus its first inputs before the
* always blocks wait, so a pd that is high from t=0 makes no edge and the clear never happens.
xinv_cmp cmp_b 0 0 vddl vddl cmp sky130_fd_sc_hd__inv_1 ; x1, the smallest load on ls_down
ainputs [pd c0 c1 c2 c3 cmp] [pd_logic c0_logic c1_logic c2_logic c3_logic cmp_logic] seq_input
.model seq_input adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=100p fall_delay=100p

* SEQUENCER
* d_cosim maps ports in declaration order and every vector MSB first.
asequencer [clock_logic pd_logic c3_logic c2_logic c1_logic c0_logic cmp_logic]
+ [bias_en_logic boost_logic hold_logic recharge_logic rst_logic tie_logic set_logic
+ t4_logic t3_logic t2_logic t1_logic t0_logic ready_logic detect_logic] seq_rtl
* Outputs leave 25 us after the clock edge that makes them. d_cosim cannot take back a step, and an output
* that falls inside an analog step longer than this delay forces a shorter retry, which then lands before
* the time that Icarus has already reached. Every deck keeps its maximum step at 20 us.
.model seq_rtl d_cosim delay=25u simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* OUTPUT BRIDGES
* Bridge edges are those of a sky130_fd_sc_hd flop output (0.1 ns), not the XSPICE default of 1 ns.
aoutputs [bias_en_logic boost_logic hold_logic recharge_logic rst_logic tie_logic set_logic
+ t0_logic t1_logic t2_logic t3_logic t4_logic ready_logic detect_logic]
+ [bias_en_drive boost_drive hold_drive recharge_drive rst_drive tie_drive set_drive
+ t0_drive t1_drive t2_drive t3_drive t4_drive ready_drive detect_drive] seq_output
.model seq_output dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=100p t_fall=100p

* OUTPUT BUFFERS
xbuf_bias_en bias_en_drive 0 0 vddl vddl bias_en sky130_fd_sc_hd__buf_1 ; x1 drive for one level-shifter gate
xbuf_boost boost_drive 0 0 vddl vddl boost sky130_fd_sc_hd__buf_1 ; x1 drive for one level-shifter gate
xbuf_hold hold_drive 0 0 vddl vddl hold sky130_fd_sc_hd__buf_1 ; x1 drive for one level-shifter gate
xbuf_recharge recharge_drive 0 0 vddl vddl recharge sky130_fd_sc_hd__buf_1 ; x1 drive for one level-shifter gate
xbuf_rst rst_drive 0 0 vddl vddl rst sky130_fd_sc_hd__buf_1 ; x1 drive for one level-shifter gate
xbuf_tie tie_drive 0 0 vddl vddl tie sky130_fd_sc_hd__buf_1 ; x1 drive for one level-shifter gate
xbuf_set set_drive 0 0 vddl vddl set sky130_fd_sc_hd__buf_1 ; x1 drive for one level-shifter gate
xbuf_t0 t0_drive 0 0 vddl vddl t0 sky130_fd_sc_hd__buf_1 ; x1 drive for one level-shifter gate
xbuf_t1 t1_drive 0 0 vddl vddl t1 sky130_fd_sc_hd__buf_1 ; x1 drive for one level-shifter gate
xbuf_t2 t2_drive 0 0 vddl vddl t2 sky130_fd_sc_hd__buf_1 ; x1 drive for one level-shifter gate
xbuf_t3 t3_drive 0 0 vddl vddl t3 sky130_fd_sc_hd__buf_1 ; x1 drive for one level-shifter gate
xbuf_t4 t4_drive 0 0 vddl vddl t4 sky130_fd_sc_hd__buf_1 ; x1 drive for one level-shifter gate
xbuf_ready ready_drive 0 0 vddl vddl ready sky130_fd_sc_hd__buf_1 ; x1 drive for a lightly loaded output pin
xbuf_detect detect_drive 0 0 vddl vddl detect sky130_fd_sc_hd__buf_1 ; x1 drive for a lightly loaded output pin
