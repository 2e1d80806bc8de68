"""In-band output noise, an estimate from kT/C and the OTA's .noise runs, not a noise simulation."""

import math

BOLTZMANN = 1.380649e-23
BAND_EDGE = 5.5e6
PATH_RATE = 27e6

# Each path delivers one sample a DAC period with noise independent of the last, so its samples are
# white over 0 to 13.5 MHz, and the two paths interleaved to 54 MS/s are white over 0 to 27 MHz
IN_BAND_SHARE = BAND_EDGE / PATH_RATE


# kT/C, referred to the differential output of one sample
#
# Each side of a tap of C samples a charge of variance kT C when its top plate opens. In transfer
# the bottom plates are shorted, so the tap delivers Q = C_P C_N / (C_P + C_N) (q_P / C_P - q_N / C_N)
# = (q_P - q_N) / 2 on each side, var(Q) = kT C / 2, and the differential output moves by 2 Q / CF:
#     2 kT C / CF^2 a tap, 2 kT C_T / CF^2 for the taps C_T of one transfer (28 units a side).
# The transfer switches add their own kT/C on the same capacitors, at most as much again when the
# loop is faster than the switches, so the transfer phase counts share x 2 kT C_T / CF^2.
# CF keeps a charge of variance kT CF on each side when the summing-node switches open: 2 kT / CF.
#
# Check against the budget: at 398.15 K with 24.6 fF units the taps' sampling and CF's reset give
#     2 kT / C_u x (28 / 576 + 1 / 24) = 4.03e-8 V^2, x 5.5 / 27 = (90.7 uV)^2,
# the 90 uV of the budget, which counts each capacitor once. The transfer phase at its bound adds
#     2 kT / C_u x 28 / 576 x 5.5 / 27 = (66.5 uV)^2, for 112 uV of kT/C in all.

def ktc_tap_sampling_v2(temperature, tap_capacitance, feedback_capacitance):
    return 2 * BOLTZMANN * temperature * tap_capacitance / feedback_capacitance ** 2


def ktc_tap_transfer_v2(temperature, tap_capacitance, feedback_capacitance, share):
    return share * ktc_tap_sampling_v2(temperature, tap_capacitance, feedback_capacitance)


def ktc_feedback_reset_v2(temperature, feedback_capacitance):
    return 2 * BOLTZMANN * temperature / feedback_capacitance


def multiplexer_in_band_v2(temperature, resistance):
    """While its path drives the load, each switch's 4kTR reaches the output with almost no filtering
    in band, since 1 pF is 29 kohm at 5.5 MHz. This noise is continuous, not sampled."""
    return 2 * 4 * BOLTZMANN * temperature * resistance * BAND_EDGE


def noise_parts_v2(parameters, tap_units, feedback_units):
    """In-band power of each contribution (V^2). The .noise figures are per sample, over all
    frequencies: transfer_noise_v2 is the OTA's noise in transfer, reset_noise_v2 the OTA's noise
    frozen on CF at the end of reset. reset_noise_v2 should come from the OTA's devices alone, since
    CF's own kT/C is counted here."""
    temperature = parameters["temperature_k"]
    unit = parameters["unit_capacitance_f"]
    taps = tap_units * unit
    feedback = feedback_units * unit

    sampled = {
        "ktc_tap_sampling": ktc_tap_sampling_v2(temperature, taps, feedback),
        "ktc_tap_transfer": ktc_tap_transfer_v2(temperature, taps, feedback, parameters["transfer_ktc_share"]),
        "ktc_feedback_reset": ktc_feedback_reset_v2(temperature, feedback),
        "ota_transfer": parameters["transfer_noise_v2"],
        "ota_frozen_at_reset": parameters["reset_noise_v2"],
    }
    parts = {name: IN_BAND_SHARE * power for name, power in sampled.items()}
    parts["multiplexer_thermal"] = multiplexer_in_band_v2(temperature, parameters["mux_resistance_ohm"])
    return parts


def noise_estimate(parameters, tap_units, feedback_units):
    """Each part and the total in band, in uV rms."""
    parts = noise_parts_v2(parameters, tap_units, feedback_units)
    figures = {name: 1e6 * math.sqrt(power) for name, power in parts.items()}
    figures["ktc"] = 1e6 * math.sqrt(sum(power for name, power in parts.items() if name.startswith("ktc_")))
    figures["total"] = 1e6 * math.sqrt(sum(parts.values()))
    return figures
