* Controller in d_cosim, one conversion of 281 cycles
.option noinit

* The clock rises at 10 ns + k 20 ns, so both rising edges of out lie midway
* between clock edges. The first comes long after arming at 15.2 us.
.param vdd=1.8 width=281 period=20n first=20u

* clock and comparator output
aclock 0 clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[50Meg 50Meg]
Vreset vreset 0 0
Vout vout 0 PULSE(0 {vdd} {first} 1n 1n 1u {width*period})
ainputs [vreset vout] [reset out] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}

* controller, ports in the order of its Verilator headers
actrl [clk reset out]
+ [open1 open3 open4 open5 close2 sel_hi sel_lo ready valid overflow timeout overrange
+  code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0]
+ controller
.model controller d_cosim simulation="$ROOT/build/channel_ctrl.so"

* code and flags back to analog
aoutputs [code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ sel_lo ready valid overflow timeout overrange]
+ [bit15 bit14 bit13 bit12 bit11 bit10 bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0
+ v_sel_lo v_ready v_valid v_overflow v_timeout v_overrange]
+ to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd}

.control
tran 1n 30u

* times of the first edge and of ready
let threshold = 0.9
meas tran first_edge when v(v_sel_lo)=threshold rise=1
meas tran ready_at when v(v_ready)=threshold rise=1
let first_edge_us = first_edge * 1e6
let ready_us = ready_at * 1e6
echo "first_edge_us = $&first_edge_us"
echo "ready_us = $&ready_us"

* code and flags at the end
let last = length(time) - 1
let code = 0
let weight = 1
foreach bit bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9 bit10 bit11 bit12 bit13 bit14 bit15
    let code = code + weight * (v($bit)[last] gt threshold)
    let weight = weight * 2
end
echo "code = $&code"
foreach flag valid overflow timeout overrange
    let level = v(v_$flag)[last] gt threshold
    echo "$flag = $&level"
end
.endc

.end
