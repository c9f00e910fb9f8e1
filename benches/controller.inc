* Channel controller in d_cosim, its clock and bridges

* controller at 50 MHz, the model named controller by the deck; its ports
* follow Verilator's headers, not the Verilog port list
.model clock d_osc(cntl_array=[-1 1] freq_array=[{fclk} {fclk}] duty_cycle=0.5)
Vclock clock_control 0 0
aclock clock_control clk clock
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2})
Vreset reset_level 0 0
areset [reset_level out] [reset_d out_d] to_digital
acontroller [clk reset_d out_d]
+ [open1_d open3_d open4_d open5_d close2_d sel_hi_d sel_lo_d ready_d valid_d overflow_d timeout_d overrange_d
+ code15_d code14_d code13_d code12_d code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ controller
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
acontrols [open1_d open3_d open4_d open5_d close2_d sel_hi_d sel_lo_d] [open1 open3 open4 open5 close2 sel_hi sel_lo] to_analog
aflags [ready_d valid_d overflow_d timeout_d overrange_d] [ready valid overflow timeout overrange] to_analog
acode [code15_d code14_d code13_d code12_d code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] to_analog

* Analog time points on every rising clock edge while the controller's
* outputs can change: from the end of a cycle through arming, and while V_N
* moves towards its trip level and is within 2 mV, plus what it moves in
* 1.5 us, of it, which covers a crossing and the controller's answer to it.
* d_cosim cannot step the Verilator model back, so a rejected analog step
* across one of its events replays clock edges that the model has already
* counted (the log's "XSPICE time is behind vtime"). The trip at the slow
* ramp also snaps within one step of about 1 us, which neither the
* controller's input nor .meas could place more closely. The trip level is
* V_N held at the end of auto-zero, moved as V_P has. A V_N that parks at
* its trip level with a railed chain (740 pA at 1.62 V) drifts at under
* 0.3 V/s, while 50 fA moves it at about 22 V/s, so below 5 V/s the steps
* stay coarse and a 2 ms cycle does not take 500,000 points. The slope comes
* from a high-pass of 1 us, because ddt() keeps its state from one tran to
* the next and read a parked V_N as moving in every later run.
Bcopy vn_copy 0 V = v(xdut.xcomparator.vn)
.model hold_switch sw(vt={-vdd/2} vh=0.01 ron=1k roff=1e15)
Shold vn_copy vn_held 0 open5 hold_switch
Chold vn_held 0 1p
Cslope vn_copy slope 1p
Rslope slope 0 1meg
Bfine fine 0 V = (v(sel_hi) + v(sel_lo) < {vdd/2})
+ + (abs(v(vn_copy) - v(vn_held) - v(xdut.xcomparator.vp) + {vcmp}) < 2m + 1.5u * abs(1e6 * v(slope)))
+ * (abs(1e6 * v(slope)) > 5) > 0.5
.model to_digital_unit adc_bridge(in_low=0.5 in_high=0.5)
afine [fine] [fine_d] to_digital_unit
* one analog step edge on every rising clock edge: a flip-flop that toggles
.model toggle d_tff
astepper fine_d clk null null step_d null toggle
.model step_bridge dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
astep [step_d] [step_a] step_bridge
Rstep step_a 0 1meg

