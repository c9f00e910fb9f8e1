* C_INT in fF for the benches: one 4.5 x 4.5 um MiM unit until the sizing code writes this file
.param cint_ff=43.2
