* DAC update 3 ns after the simulated DACCLK rises, the DAC's own delay
.param dac_delay = 3n
