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
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"blocks_cpu_s = {used.ru_utime + used.ru_stime:.1f}")

    # The model is a separate module. Without it the bench fails, so that no row reads a
    # figure that the model did not make.
    try:
        import nitfir2_model
    except ModuleNotFoundError as error:
        sys.exit(f"model: the Python model is missing ({error}), so there is no noise_uvrms")

    try:
        noise = float(nitfir2_model.noise_uvrms(parameters))
        _, _, _, x = read_stimulus(STIMULUS, "multitone")
        predicted = spectra.multitone_figures(x, nitfir2_model.predict_multitone(x, parameters), spectra.design_taps())
    except MeasurementError as error:
        sys.exit(f"model: {error}")
    if not noise > 0:
        sys.exit(f"model: the model gives a noise of {noise!r} uVrms")
    if bad := [name for name, value in predicted.items() if not math.isfinite(value)]:
        sys.exit(f"model: the model's prediction gives {', '.join(bad)} that are not finite")
    print(f"noise_uvrms = {noise:.4g}")
    for name, value in predicted.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
