"""In-band output noise, an estimate from kT/C and the block runs' .noise, not a noise simulation."""

import math

BOLTZMANN = 1.380649e-23
BAND_EDGE = 5.5e6
PATH_RATE = 27e6

# Each path delivers one sample a DAC period with noise independent of the last, so its samples are
# white over 0 to 13.5 MHz, and the two paths interleaved to 54 MS/s are white over 0 to 27 MHz
IN_BAND_SHARE = BAND_EDGE / PATH_RATE


# kT/C of the taps' sampling, referred to the differential output of one sample
#
# Each side of a tap of C samples a charge of variance kT C when its top plate opens. In transfer
# the bottom plates are shorted, so the tap delivers Q = C_P C_N / (C_P + C_N) (q_P / C_P - q_N / C_N)
# = (q_P - q_N) / 2 on each side, var(Q) = kT C / 2, and the differential output moves by 2 Q / CF:
#     2 kT C / CF^2 a tap, 2 kT C_T / CF^2 for the taps C_T of one transfer (28 units a side).
# At 398.15 K with 24.6 fF units that is (66.5 uV)^2 in band. With CF's own 2 kT / CF it gives the
# 90 uV of kT/C in the architecture's noise budget.
#
# The sampling phase is the only one computed here. The two .noise runs hold every device of their
# phase: the transfer run the OTA, the transfer switches, the bottom-plate short and the
# multiplexer, and the reset run the OTA, the summing-node switches and the output short. So the
# transfer switches' kT/C, CF's kT/C at reset and the multiplexer's thermal noise are inside them.

def ktc_tap_sampling_v2(temperature, tap_capacitance, feedback_capacitance):
    return 2 * BOLTZMANN * temperature * tap_capacitance / feedback_capacitance ** 2


def ktc_feedback_v2(temperature, feedback_capacitance):
    """CF's kT/C on its own, printed beside the reset run as a reference and not added."""
    return 2 * BOLTZMANN * temperature / feedback_capacitance


def noise_parts_v2(parameters, tap_units, feedback_units):
    """In-band power of each contribution (V^2). The .noise figures are per sample, over all
    frequencies: transfer_noise_v2 at the output pins in transfer, reset_noise_v2 across CF at the
    end of reset, where it is frozen and reaches the next output one for one."""
    temperature = parameters["temperature_k"]
    unit = parameters["unit_capacitance_f"]
    sampled = {
        "ktc_tap_sampling": ktc_tap_sampling_v2(temperature, tap_units * unit, feedback_units * unit),
        "transfer": parameters["transfer_noise_v2"],
        "frozen_at_reset": parameters["reset_noise_v2"],
    }
    return {name: IN_BAND_SHARE * power for name, power in sampled.items()}


def noise_estimate(parameters, tap_units, feedback_units):
    """Each part and the total in band, in uV rms, with CF's kT/C alone as a reference."""
    parts = noise_parts_v2(parameters, tap_units, feedback_units)
    figures = {name: 1e6 * math.sqrt(power) for name, power in parts.items()}
    figures["total"] = 1e6 * math.sqrt(sum(parts.values()))
    reference = ktc_feedback_v2(parameters["temperature_k"], feedback_units * parameters["unit_capacitance_f"])
    figures["ktc_feedback_reference"] = 1e6 * math.sqrt(IN_BAND_SHARE * reference)
    return figures
