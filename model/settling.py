"""Settling of one transfer: the OTA's loop, its slewing, and the multiplexer into the load."""

import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np
from scipy.linalg import expm

# Time steps of one transfer. The linear steps are exact, and a change between slewing and linear
# settling is placed on this grid, 40 ps apart at 14.9 ns.
STEPS = 400

# A loop whose output network alone leaves less phase than the margin needs no internal pole, and
# this one, far above the crossover, stands for none
NO_POLE = 1e3


@dataclass(frozen=True)
class OutputNetwork:
    """The loop seen at the OTA output. All voltages are differential and all capacitances per side.

    transconductance  gm times beta, the OTA current per volt of output error (S)
    internal_pole     the OTA's non-dominant pole (rad/s), placed to give the phase margin
    current_limit     the OTA current while it slews, slew rate times the capacitance it moves (A)
    The currents are those of a differential half circuit that moves the differential voltages.
    """
    transconductance: float
    internal_pole: float
    output_capacitance: float
    load_capacitance: float
    mux_resistance: float
    current_limit: float
    settling_time: float


def output_impedance(omega, output_capacitance, load_capacitance, mux_resistance):
    """C_O in parallel with R_MUX in series with C_L, the load of the OTA's output node."""
    s = 1j * omega
    return 1 / (s * output_capacitance + 1 / (mux_resistance + 1 / (s * load_capacitance)))


def output_network(parameters):
    """The transconductance and internal pole that give the loop its crossover and phase margin.

    The loop gain is L(s) = gm beta Z(s) / (1 + s / w_p), with Z the output node's impedance.
    At the crossover w_c, |L| = 1 and its phase is -180 deg + PM, so
        atan(w_c / w_p) = 180 deg + arg Z(j w_c) - PM
        gm beta = sqrt(1 + (w_c / w_p)^2) / |Z(j w_c)|
    """
    omega = 2 * math.pi * parameters["loop_crossover_hz"]
    output = parameters["output_capacitance_f"]
    load = parameters["load_capacitance_f"]
    resistance = parameters["mux_resistance_ohm"]
    impedance = output_impedance(omega, output, load, resistance)

    lag = math.pi + np.angle(impedance) - math.radians(parameters["phase_margin_deg"])
    if lag >= math.pi / 2:
        raise ValueError(f"a phase margin of {parameters['phase_margin_deg']} deg needs more than one internal pole")
    internal_pole = omega / math.tan(lag) if lag > 0 else NO_POLE * omega
    transconductance = math.sqrt(1 + (omega / internal_pole) ** 2) / abs(impedance)

    return OutputNetwork(
        transconductance=transconductance,
        internal_pole=internal_pole,
        output_capacitance=output,
        load_capacitance=load,
        mux_resistance=resistance,
        current_limit=parameters["slew_rate_v_per_s"] * (output + load),
        settling_time=parameters["settling_time_s"],
    )


def linear_step_v(network):
    """The largest output error that the OTA follows without slewing."""
    return network.current_limit / network.transconductance


# The transfer's equations, with state (i, v_o, v_L): i the OTA's output current, v_o its output,
# v_L the load behind the multiplexer, and v_t the output the transfer settles to. The input pair
# delivers gm beta (v_t - v_o) up to its limit I_MAX, and the fold node passes it on with the
# internal pole:
#   di/dt   = w_p (clip(gm beta (v_t - v_o), -I_MAX, I_MAX) - i)
#   dv_o/dt = (i - (v_o - v_L) / R_MUX) / C_O
#   dv_L/dt = (v_o - v_L) / (R_MUX C_L)

def state_matrices(network, slewing):
    """A and B of ds/dt = A s + B (v_t, I), with the input pair at its limit I while slewing."""
    pole = network.internal_pole
    gm = network.transconductance
    output = network.output_capacitance
    resistance = network.mux_resistance
    load = network.load_capacitance
    a = np.array([
        [-pole, 0.0 if slewing else -pole * gm, 0.0],
        [1 / output, -1 / (resistance * output), 1 / (resistance * output)],
        [0.0, 1 / (resistance * load), -1 / (resistance * load)],
    ])
    b = np.array([
        [0.0 if slewing else pole * gm, pole if slewing else 0.0],
        [0.0, 0.0],
        [0.0, 0.0],
    ])
    return a, b


def discrete(network, slewing, step):
    """Exact step of the linear equations: s[k+1] = PHI s[k] + GAMMA (v_t, I)."""
    a, b = state_matrices(network, slewing)
    augmented = np.zeros((5, 5))
    augmented[:3, :3] = a
    augmented[:3, 3:] = b
    exponential = expm(augmented * step)
    return exponential[:3, :3], exponential[:3, 3:]


@lru_cache(maxsize=16)
def linear_trajectory(network):
    """Each grid point's state as a linear map of (v_t, v_o(0), v_L(0)), with i(0) = 0."""
    phi, gamma = discrete(network, False, network.settling_time / STEPS)
    maps = np.empty((STEPS + 1, 3, 3))
    maps[0] = [[0, 0, 0], [0, 1, 0], [0, 0, 1]]
    for k in range(STEPS):
        maps[k + 1] = phi @ maps[k]
        maps[k + 1][:, 0] += gamma[:, 0]
    return maps


def linear_settling_coefficients(network):
    """v_L and v_o at the end of the transfer, as coefficients of (v_t, v_o(0), v_L(0))."""
    end = linear_trajectory(network)[-1]
    return {"load": end[2].copy(), "output": end[1].copy()}


def demand(network, target, output):
    """The current the input pair is asked for."""
    return network.transconductance * (target - output)


def settle(network, target, output_start, load_start, trajectory=False):
    """Load and OTA output at the end of one transfer, or every state on the grid.

    The linear answer stands where the input pair stays within its limit at every grid point.
    Elsewhere the transfer is stepped again with the pair's current held at the limit while the
    demand exceeds it, which is slewing followed by linear settling."""
    target, output_start, load_start = np.broadcast_arrays(
        *(np.asarray(value, dtype=float) for value in (target, output_start, load_start)))
    inputs = np.stack([target, output_start, load_start])
    states = np.einsum("kij,j...->ki...", linear_trajectory(network), inputs)

    slewing = np.any(np.abs(demand(network, target, states[:, 1])) > network.current_limit, axis=0)
    if np.any(slewing):
        states = np.where(slewing, slewed(network, target, output_start, load_start), states)

    if trajectory:
        return np.linspace(0, network.settling_time, STEPS + 1), states
    return states[-1, 2], states[-1, 1]


def slewed(network, target, output_start, load_start):
    step = network.settling_time / STEPS
    phi, gamma = discrete(network, False, step)
    phi_slew, gamma_slew = discrete(network, True, step)

    def column(vector):
        return vector.reshape((3,) + (1,) * target.ndim)

    state = np.stack([np.zeros_like(target), output_start, load_start])
    states = [state]
    for _ in range(STEPS):
        current = demand(network, target, state[1])
        limited = np.abs(current) > network.current_limit
        linear = np.einsum("ij,j...->i...", phi, state) + column(gamma[:, 0]) * target
        slewing = (np.einsum("ij,j...->i...", phi_slew, state)
                   + column(gamma_slew[:, 1]) * np.sign(current) * network.current_limit)
        state = np.where(limited, slewing, linear)
        states.append(state)
    return np.array(states)
