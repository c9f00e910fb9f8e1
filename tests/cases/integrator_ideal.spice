* Ideal stand-in for the integrator in the bench tests
* A high-gain amplifier with C_INT from out to iin, reset by a switch on open1,
* a leakage drawn out of iin and a charge kick into iin at 10.2 us, all set by
* the test's header (standin_cint in fF, standin_leak in fA, standin_kick in nA
* for 11 ns)
.subckt integrator iin vref out ibias open1 open3 close2 vdd vss vwell
Eamp out 0 vref iin 1e6
Cint iin out {standin_cint*1f}
Sreset iin out 0 open1 reset_switch
Ileak iin vss {standin_leak*1f}
Ikick vss iin PULSE(0 {standin_kick*1n} 10.2u 1n 1n 10n 1)
Rbias ibias vss 1meg
.model reset_switch sw vt=-0.9 vh=0.1 ron=1k roff=1e30
.ends integrator
