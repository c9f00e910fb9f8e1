* post-amplifier-like cell without a MiM between sum and out
.subckt postamp vin vcm out ibias open4 vdd vss
X0 sum vin sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X5 zero out sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 sum vin 2e-15
.ends postamp
