* Record timing of the whole-circuit benches
* With RST_N released at 15 ns, P1 of DAC period 0 starts on the CLK54 edge at
* 5 ns + 6 x 18.5185 ns. The record is DAC periods 3 to 66, whose first output
* sample (the end of P2 of period 3) is the first after 0.25 us.
.param first_p1=116.111e-9 record_period=37.037e-9
.param record_start={first_p1 + 3 * record_period} record_end={first_p1 + 67 * record_period}
.param tstop={record_end + record_period / 2 + 2e-9}
