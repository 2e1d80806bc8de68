* nitfir2 multitone: passband, image rejection and function error at 128 output samples
.include ../spice/nitfir2.spice
.include $ROOT/build/logic/nitfir2_logic_lean.spice
.include $ROOT/build/stimulus/multitone.spice
.include source.spice
.include record.spice

.param te_level=0 sel0_level=0 sel1_level=0 sel2_level=0

.save v(outp) v(outn) v(clk54) v(dacclk)
.save v(xdut.aoutp) v(xdut.aoutn) v(xdut.boutp) v(xdut.boutn)
.csparam tstop={tstop} logic_threshold={vddd / 2}

.control
set num_threads=1
option klu
tran 1n $&tstop
rusage traniter tranpoints
wrdata output.txt v(outp) v(outn)
wrdata paths.txt v(xdut.aoutp) v(xdut.aoutn) v(xdut.boutp) v(xdut.boutn)

* DACCLK against the CLK54 edge that starts P1 of DAC period 3 (the 13th rising edge)
meas tran dacclk_delay trig v(clk54) val=$&logic_threshold rise=13 targ v(dacclk) val=$&logic_threshold rise=4
let dacclk_delay_ns = dacclk_delay * 1e9
print dacclk_delay_ns
shell sh $ROOT/bench/cpu_time.sh
.endc
.end
