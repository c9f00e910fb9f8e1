* Stand-in bench deck that never prints its gain
R1 node 0 1k
V1 node 0 1
.control
op
let s4_step_mv = 30

let reset_start_v = 0.3
let settle_us = 0.9
let idd_reset_ua = 5.95
let idd_amplifying_ua = 5.9
let idd_ua = 5.95
print s4_step_mv reset_start_v settle_us
print idd_reset_ua idd_amplifying_ua idd_ua
.endc
.end
