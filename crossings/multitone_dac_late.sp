* nitfir2 multitone with the DAC update 5 ns after DACCLK
.param dac_delay = 5n
.include ../bench/multitone.sp
