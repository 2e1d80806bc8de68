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

* DAC
* The stimulus loads each sample in the middle of P2, while the DAC holds. The DAC takes
* it dac_delay after the simulated DACCLK rises, from the spice include of the configuration,
* so the update follows the logic's own delay at every corner. The hold and its 200 ohm give
* the step an edge of about 0.5 ns.
Adacclk [dacclk] [dac_clock] dac_clock_input
Adelay dac_clock dac_update_late dac_update_delay
Aupdate [dac_update_late] [dac_update] dac_update_drive
.model dac_clock_input adc_bridge in_low={vddd / 2} in_high={vddd / 2} rise_delay=1p fall_delay=1p
.model dac_update_delay d_buffer rise_delay={dac_delay} fall_delay={dac_delay}
.model dac_update_drive dac_bridge out_low=0 out_high=1 t_rise=20p t_fall=20p
.model dac_hold_switch sw vt=0.5 vh=0.2 ron=200 roff=1e12
Sholdp dac_next_p dac_held_p dac_update 0 dac_hold_switch
Sholdn dac_next_n dac_held_n dac_update 0 dac_hold_switch
* The DAC puts out its first sample from power-on, so the hold also tracks for the first
* 10 ns. Without this path the hold capacitors float at DC, the operating point falls back
* to ngspice's transient method, and the inputs and both references start far from 0.55 V.
Vdacinit dac_init 0 PWL(0 1 10n 1 10.1n 0)
Sinitp dac_next_p dac_held_p dac_init 0 dac_hold_switch
Sinitn dac_next_n dac_held_n dac_init 0 dac_hold_switch
Choldp dac_held_p 0 1p
Choldn dac_held_n 0 1p
Eoutp dacp 0 dac_held_p 0 1
Eoutn dacn 0 dac_held_n 0 1
XCdacclk dacclk 0 cap_cmim w=5.7u l=5.7u

* DAC outputs, 250 ohm and 0.5 pF on each side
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
