"""The model bench: block runs at the run's corner, then the Python model's figures from them."""

import math
import os
import resource
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPOSITORY = HERE.parent
sys.path[:0] = [str(HERE), str(REPOSITORY / "measure")]

import blocks  # noqa: E402
import nitfir2_model  # noqa: E402
import noise  # noqa: E402
import spectra  # noqa: E402
from post import read_stimulus  # noqa: E402
from spectra import MeasurementError  # noqa: E402

STIMULUS = REPOSITORY / "build" / "stimulus" / "multitone.json"


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"model: {name} is not set; the bench runs under signoff")
    return value


def main():
    folder = Path(environment("SIGNOFF_DIR")) / "blocks"
    try:
        parameters, figures = blocks.run_blocks(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                                                environment("SIGNOFF_CORNER"))
    except (blocks.BlockError, OSError) as error:
        sys.exit(f"model: {error}")

    # block figures, the parameters first
    for name, value in parameters.items():
        if name != "corner":
            print(f"{name} = {value:.6g}")
    for name, value in figures.items():
        if name not in parameters:
            print(f"{name} = {value:.6g}")
    # a size for a row's lone maximum, since the residue itself takes either sign
    print(f"reset_residue_pct = {100 * abs(parameters['reset_residue']):.4g}")
    print(f"transfer_gain_db = {20 * math.log10(figures['transfer_gain']):.4g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"blocks_cpu_s = {used.ru_utime + used.ru_stime:.1f}")

    try:
        x = read_stimulus(STIMULUS, "multitone")[3]
        figures = model_figures(x, parameters)
    except (MeasurementError, nitfir2_model.parameter_set.ParameterError) as error:
        sys.exit(f"model: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


def model_figures(x, parameters):
    """The noise estimate and the model's predictions of the multitone figures with nominal capacitors."""
    parameters = nitfir2_model.parameter_set.load(dict(parameters, source="block runs at this corner"))
    estimate = noise.noise_estimate(parameters, nitfir2_model.TAP_UNITS, nitfir2_model.FEEDBACK_UNITS)
    figures = {f"noise_{name}_uvrms": value for name, value in estimate.items() if name != "total"}
    figures["noise_uvrms"] = estimate["total"]

    # Nominal capacitors and no offset leave the 27 MHz tone at zero, so it is not predicted here
    _, predicted = nitfir2_model.predict_multitone(x, parameters)
    del predicted["offset_tone_db"]
    figures |= predicted
    figures["passband_worst_db"] = worst_deviation(predicted)

    if bad := [name for name, value in figures.items() if not math.isfinite(value)]:
        raise MeasurementError(f"the model gives {', '.join(bad)} that are not finite")
    if not figures["noise_uvrms"] > 0:
        raise MeasurementError(f"the model gives a noise of {figures['noise_uvrms']!r} uVrms")
    return figures


def worst_deviation(figures):
    """The passband deviation of largest size, as a size."""
    deviations = [value for name, value in figures.items() if name.startswith("passband_dev_")]
    if len(deviations) != len(spectra.PASSBAND_BINS):
        raise MeasurementError(f"{len(deviations)} passband deviations, expected {len(spectra.PASSBAND_BINS)}")
    return max(abs(value) for value in deviations)

if __name__ == "__main__":
    main()
