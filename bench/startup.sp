* nitfir2 start-up: supplies, DAC common mode and IREF ramp up together with the clock running
.include ../spice/nitfir2.spice
.include $ROOT/build/logic/nitfir2_logic_lean.spice

* supplies and DAC common mode ramp in 100 ns from zero
VDDA vdda 0 PWL(0 0 100n {vdd})
VDDD vddd 0 PWL(0 0 100n {vddd})
Vdacp dacp 0 PWL(0 0 100n 0.55)
Vdacn dacn 0 PWL(0 0 100n 0.55)
Rdacp dacp inp 250
Rdacn dacn inn 250
XCdacp inp 0 cap_cmim w=18u l=18u
XCdacn inn 0 cap_cmim w=18u l=18u
Iref vdda iref PWL(0 0 100n 10u)

* clock running from the start, RST_N released at 150 ns
Vclk clk_source 0 PULSE(0 {vddd} 4.9n 0.2n 0.2n 9.059n 18.5185n)
Rclk clk_source clk54 50
Vrst rst_source 0 PWL(0 0 150n 0 150.2n {vddd})
Rrst rst_source rst_n 1k
Rte te 0 1k
Rsel0 sel0 0 1k
Rsel1 sel1 0 1k
Rsel2 sel2 0 1k

Xdut inp inn outp outn iref clk54 dacclk rst_n te sel0 sel1 sel2 vdda vddd 0 nitfir2
XCloadp outp 0 cap_cmim w=25.8u l=25.8u
XCloadn outn 0 cap_cmim w=25.8u l=25.8u

.save v(outp) v(outn) v(xdut.vcmo) v(xdut.vcmi)

.control
set num_threads=1
option klu
* With every supply at 0 V at the start, most nodes have no DC path, and ngspice's gmin and
* source stepping fail there at ss_cold. 1 Tohm from every node to ground gives them one, and
* at 1.32 V it draws at most 1.3 pA from any node.
option rshunt=1e12
tran 1n 1.02u
rusage traniter tranpoints

* error against the nominal 0.55 V, not against VCMO, so a slow reference shows
let output_common_mode = (v(outp) + v(outn)) / 2
meas tran output_cm find output_common_mode at=1u
meas tran vcmo_at_1us find v(xdut.vcmo) at=1u
meas tran vcmi_at_1us find v(xdut.vcmi) at=1u
let cm_error_mv = abs(output_cm - 0.55) * 1e3
print cm_error_mv
shell sh $ROOT/bench/cpu_time.sh
.endc
.end
