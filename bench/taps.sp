* nitfir2 tap self-test: TE high, SEL = tap, differential DC steps of both signs
.include ../spice/nitfir2.spice
.include $ROOT/build/logic/nitfir2_logic_lean.spice
.include $ROOT/build/stimulus/taps.spice
.include source.spice
.include record.spice

.param te_level={vddd}
.param sel0_level={vddd*(tap-2*floor(tap/2))}
.param sel1_level={vddd*(floor(tap/2)-2*floor(tap/4))}
.param sel2_level={vddd*floor(tap/4)}

.save v(outp) v(outn)

* eight DAC periods, the step at the fifth, and the last path B reading at the end of P1 of the ninth
.csparam tstop={first_p1 + 8.6 * record_period}

.control
set num_threads=1
option klu
tran 1n $&tstop
rusage traniter tranpoints
wrdata output.txt v(outp) v(outn)
shell sh $ROOT/bench/cpu_time.sh
.endc
.end
