# Model of the two paths

The Python model in `model/` computes the samples that the two paths deliver at one corner, from a parameter set of that corner. It follows the circuit transfer by transfer: each bank's taps deliver their charge into CF, the OTA settles towards the result with its finite gain, its loop and its slew limit, the multiplexer connects it to the held load, and CF keeps a residue of the last output into the next. A mismatch draw gives every unit capacitor and each OTA's offset its own value. The model reads the stimulus records of the benches and returns the same figures as the multitone and thd benches, with `measure/spectra.py` measuring both.

`make model-figures PARAMETERS=path` prints the figures and the noise estimate of one parameter set. The tests are in `tests/test_model.py`.

## Parameters

A parameter set is a JSON object with the keys below, in SI units. The model refuses a set with a missing or unknown key, a value that is not a finite number, or a capacitance, gain, time or rate that is not positive.

| Key | Meaning |
|---|---|
| corner | corner name, for reports |
| source | where the values come from, printed with every figure (optional) |
| temperature_k | absolute temperature |
| unit_capacitance_f | one 4 um x 4 um cap_cmim unit at the corner |
| summing_node_capacitance_f | parasitic of one summing node to ground |
| ota_dc_gain | open-loop differential DC gain at the transfer operating point |
| loop_crossover_hz, phase_margin_deg | loop gain crossover and phase margin in transfer at the normal feedback factor |
| slew_rate_v_per_s | differential output slew rate in transfer |
| settling_time_s | time a path's output has to settle in its transfer half before it is sampled |
| mux_resistance_ohm | one multiplexer switch at 0.55 V |
| load_capacitance_f, output_capacitance_f | load on each output, and the OTA output node with the multiplexer's junctions |
| reset_residue | signed fraction of the last differential output left on CF at the end of reset |
| mux_step_v | differential step of the output when a multiplexer switch opens |
| transfer_noise_v2 | differential output noise power of one OTA in transfer, from .noise over all frequencies |
| reset_noise_v2 | differential output noise power of the OTA frozen on CF at the end of reset |
| capacitor_sigma | relative sigma of one unit, 0.25% from the kit's cap_cmim coefficient |
| ota_offset_sigma_v | input offset sigma of one OTA |

The set in `tests/cases/model_parameters_budget.json` holds hand values from the architecture's budgets at ss_hot (gm 3 mS, 60 dB, 60 deg, 500 ohm, 0.02% residue, the noise budget's 95 uV and 100 uV), not block runs. The tests use it.

## Effects

| Effect | Equation | Function |
|---|---|---|
| Charge transfer | Q = C_P C_N / (C_P + C_N) (xp - xn) on each side, output sign Q (1/CF_P + 1/CF_N) | `delivered_charge`, `tap_output`, `charge_transfer_outputs` |
| Timing | path A's output 2i sums tap k of bank (i - k) mod 4 in P2 of period i, path B's output 2i + 1 half a period later | `simulate` |
| Finite gain | 1 / (1 + 1 / (A beta)), beta = CF / (CF + 28 units + C_S) | `feedback_factor`, `closed_loop_gain` |
| Offset | input offset times the noise gain 1 / beta | `output_offset` |
| Settling | two-pole loop placed to give the crossover and phase margin, the input pair limited to the slew current, R_MUX into C_L outside the loop | `settling.output_network`, `settling.settle` |
| Reset residue | r times the path's last output adds to its next | `simulate` |
| Mismatch | every unit of the taps and CF, on both sides of every bank of each path, and each OTA's offset, from one seeded generator | `draw_mismatch` |
| Multiplexer step | the held output steps by mux_step_v when its path lets go, until the other path connects | `switching_waveform` |

Each transfer starts with the OTA output at zero, where the output short held it, and with the load at the other path's held output plus the multiplexer's step. The load's charge therefore pulls the OTA output at the start of the transfer, and the settling error of each sample depends on the sample before it. The loop's internal pole and transconductance are solved from the crossover and phase margin with the output network (C_O, R_MUX and C_L) in the loop gain, and the slew current is the slew rate times C_O + C_L. `model_response` gives H_model(f) and the image response from the same equations in their linear form, and agrees with the figures of the model in time.

## Noise estimate

The noise is an estimate from kT/C and the block runs' .noise, not a noise simulation. Each path delivers one sample a period with noise independent of the last, so the two paths interleaved to 54 MS/s are white over 0 to 27 MHz and 5.5/27 of each sampled power lies in band. There are three parts:

| Part | Source |
|---|---|
| Taps' kT/C at sampling | computed, 2 kT C_T / CF^2 at the output with C_T the 28 units of one transfer |
| Transfer | .noise of the transfer configuration at the output pins, every device in it (OTA, transfer switches, bottom-plate short, multiplexer) |
| Frozen at reset | .noise of the differential voltage across CF in the reset configuration, every device in it (OTA, summing-node switches, output short) |

The transfer switches' kT/C, CF's kT/C at reset and the multiplexer's thermal noise are therefore inside the two .noise runs and are not added again. CF's kT/C on its own (2 kT / CF) is printed beside them as a reference. With 24.6 fF units at 125 C the taps' sampling gives 66.5 uV in band, and with CF's kT/C that is the 90 uV of kT/C in the architecture's noise budget.

## Long records

The long records run outside CI and replace their own sections of `doc/model_records.md`, which they generate, each naming the command and the parameter set:

| Target | Record |
|---|---|
| `make model-spectrum PARAMETERS=path` | 4096 output samples of the four tones, nominal and one mismatch draw: passband, image rejection, spur-free range, offset tone |
| `make model-thd-levels PARAMETERS=path` | THD of the thd record's tone from 0.1 to 0.9 Vpp differential |
| `make model-mismatch PARAMETERS=path` | the offset tone, image rejection and function error over 1000 fixed-seed mismatch draws |
| `make model-records PARAMETERS=path` | all three |

## What it leaves out

The model has no level-dependent term but slewing: the multiplexer's resistance is constant, and the OTA's gain does not fall at the swing ends, so its THD says nothing about those two. The load's pull on the OTA output at the start of a transfer is carried by the output network, but the loop is a two-pole model of the OTA, with the change between slewing and linear settling placed on a 40 ps grid. The charge injection of the switches is in the model only as the multiplexer's step and whatever the block runs put into the residue.
