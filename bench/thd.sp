* nitfir2 THD at 2.11 MHz and 0.8 Vpp differential output, and supply power
.include ../spice/nitfir2.spice
.include $ROOT/build/logic/nitfir2_logic_lean.spice
.include $ROOT/build/stimulus/thd.spice
.include source.spice
.include record.spice

.param te_level=0 sel0_level=0 sel1_level=0 sel2_level=0

.save v(outp) v(outn) i(vdda) i(vddd)
.csparam tstop={tstop} record_start={record_start} record_end={record_end}
.csparam analog_supply={vdd} digital_supply={vddd}

.control
set num_threads=1
option klu
tran 1n $&tstop
rusage traniter tranpoints
wrdata output.txt v(outp) v(outn)

* power over the 64 whole DAC periods of the record
meas tran analog_current avg i(vdda) from=$&record_start to=$&record_end
meas tran digital_current avg i(vddd) from=$&record_start to=$&record_end
let analog_ma = -analog_current * 1e3
let digital_ma = -digital_current * 1e3
let power_mw = analog_ma * analog_supply + digital_ma * digital_supply
print power_mw analog_ma digital_ma
shell sh $ROOT/bench/cpu_time.sh
.endc
.end
