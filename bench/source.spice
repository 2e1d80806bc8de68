* Bench fixture shared by the whole-circuit decks

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* CLK54, 0.2 ns edges through 50 ohm, first rise centred on 5 ns
Vclk clk_source 0 PULSE(0 {vddd} 4.9n 0.2n 0.2n 9.059n 18.5185n)
Rclk clk_source clk54 50

* RST_N released at 15 ns, between the first two clock edges
Vrst rst_source 0 PWL(0 0 15n 0 15.2n {vddd})
Rrst rst_source rst_n 1k

* test pins
Vte te_source 0 {te_level}
Rte te_source te 1k
Vsel0 sel0_source 0 {sel0_level}
Rsel0 sel0_source sel0 1k
Vsel1 sel1_source 0 {sel1_level}
Rsel1 sel1_source sel1 1k
Vsel2 sel2_source 0 {sel2_level}
Rsel2 sel2_source sel2 1k

* DAC, 250 ohm and 0.5 pF on each side
Rdacp dacp inp 250
Rdacn dacn inn 250
XCdacp inp 0 cap_cmim w=18u l=18u
XCdacn inn 0 cap_cmim w=18u l=18u

* reference current sunk by the IP
Iref vdda iref 10u

Xdut inp inn outp outn iref clk54 dacclk rst_n te sel0 sel1 sel2 vdda vddd 0 nitfir2

* 1 pF loads
XCloadp outp 0 cap_cmim w=25.8u l=25.8u
XCloadn outn 0 cap_cmim w=25.8u l=25.8u
