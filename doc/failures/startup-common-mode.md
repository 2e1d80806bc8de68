# Output common mode high at ff_cold after start-up

## What failed

The startup bench powers the whole circuit up with the DAC common mode ramping with the supplies, and reads the output common mode against 0.55 V at 1 us. Run through `signoff sim signoff/nitfir2.toml startup --samples 0` on the schematic, it gave 17.8 mV at tt, 12.7 mV at ss_hot and 12.9 mV at ss_cold, but 48.2 mV at ff_cold, where the limit is 20 mV.

| Corner | Output common mode | VCMO | VCMI | Error |
|---|---|---|---|---|
| tt | 0.568 V | 0.560 V | 0.370 V | 17.8 mV |
| ss_hot | 0.537 V | 0.544 V | 0.376 V | 12.7 mV |
| ss_cold | 0.537 V | 0.544 V | 0.378 V | 12.9 mV |
| ff_cold | 0.598 V | 0.577 V | 0.362 V | 48.2 mV |

## Cause

Two offsets add up. VCMO sits above the input common mode, because the CMFB's refresh switches inject charge into it 27 million times a second and it is fed through 100 kohm (the two 200 kohm rppd). The output common mode then sits above VCMO, because the same switches inject charge onto the sense capacitors and `cmc`. Both grow with the channel charge, which is largest at ff_cold.

VCMI is also 60 to 80 mV high at 1 us. The sampling capacitors pump it up while the DAC common mode ramps, and it recovers with a 330 ns time constant. VCMI does not set the output common mode.

## Attempts

Each attempt was one startup run at ff_cold in a scratch copy, on the schematic.

| Attempt | Change | VCMO | Output common mode | Error |
|---|---|---|---|---|
| 1 | refresh transmission gates 2/2 um instead of 2/4 um, so that the channel charges of the NMOS and PMOS cancel better | 0.569 V | 0.600 V | 50.0 mV |
| 2 | VCMO resistors halved to 2 x 100 kohm | 0.565 V | 0.587 V | 36.9 mV |

Neither meets the row, and the second raises the differential load on the DAC to 0.3%, so neither is in the design.

Attempt 3 put VCMO and VCMI on unity-gain buffers of their resistive senses, so the refresh switches no longer move VCMO. The startup bench (`signoff sim signoff/nitfir2.toml startup --samples 0`, schematic) read the figures below at ss_cold and ff_cold.

| Attempt | Corner | VCMO | VCMI | Output common mode | Error |
|---|---|---|---|---|---|
| 3 | ss_cold | 0.549 V | 0.300 V | 0.550 V | 0.4 mV |
| 3 | ff_cold | 0.549 V | 0.299 V | 0.574 V | 24.0 mV |

The first offset was gone at both corners, and the second, the output common mode above VCMO, was still 24 mV at ff_cold.

## What closed it

Three later changes to the circuit brought the row in. The CMFB is held in a defined state in reset, cmc at VBCM and the outputs at VCMO, and that state ends with the paths' own reset. Path B takes the CMFB clocks crossed, so that neither OTA meets its refresh capacitors in reset. And the two gates of each CMFB switch now move together, which removed a difference of 23 mV between the two paths' common modes at ff_cold (the note Path B's output common mode 21 mV high at ff_cold). With the class-AB VCMO buffer and the extracted OTA the startup bench reads the figures below (`signoff sim signoff/nitfir2.toml startup --samples 0` in a scratch copy of the committed circuit).

| Corner | VCMO | VCMI | Output common mode | Error |
|---|---|---|---|---|
| tt | 0.551 V | 0.300 V | 0.555 V | 5.0 mV |
| ss_hot | 0.550 V | 0.300 V | 0.546 V | 3.6 mV |
| ss_cold | 0.551 V | 0.300 V | 0.551 V | 0.6 mV |
| ff_cold | 0.550 V | 0.299 V | 0.560 V | 9.5 mV |

What is left at ff_cold is mostly the error of the VBCM replica in the bias cell, 8.6 mV in ota_loop's out_cm_error_mv.
