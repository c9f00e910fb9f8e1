* Second-order stand-in for the integrator in the settle bench tests
* out follows vref through R and L into the bench's 1.1 pF, with the gain and R
* set by the test's header (standin_gain, standin_r)
.subckt integrator iin vref out ibias open1 open3 close2 vdd vss vwell
Efollow drive 0 vref 0 {standin_gain}
Voffset drive shifted {0.8*standin_gain-0.8}
Rdamp shifted middle {standin_r}
Lloop middle out 23.03m
Rin iin vref 1meg
Rbias ibias vss 1meg
.ends integrator
