#!/usr/bin/env python3
# Transconductor bank gm against the sizing

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bhiquad import spice  # noqa: E402
from bhiquad.errors import BadInput  # noqa: E402
from bhiquad.inputs import parse_quantity  # noqa: E402
from bhiquad.sizing import SizingError, output_gm  # noqa: E402

OUTPUTS = ("outp1", "outp2", "outn1", "outn2")


class PostError(Exception):
    """The deck's output, the run's conditions or the prediction could not be read."""


def progress(message):
    print(f"mo_ota_post: {message}", file=sys.stderr, flush=True)


def read_gm(text, outputs=OUTPUTS):
    """gm in nS of each output from the deck's 'gm_OUTPUT_ns = value' lines, each printed once."""
    try:
        figures = spice.figures(text, [f"gm_{output}_ns" for output in outputs])
    except spice.SpiceError as error:
        raise PostError(f"garbled or missing figure in the deck's output: {error}") from None
    return {output: figures[f"gm_{output}_ns"] for output in outputs}


def gm_error_pct(measured, predicted):
    """100 (measured / predicted - 1), both in the same unit."""
    if not (math.isfinite(measured) and math.isfinite(predicted)) or predicted <= 0:
        raise PostError(f"cannot compare gm {measured!r} with a prediction of {predicted!r}")
    return 100 * (measured / predicted - 1)


def conditions(environment):
    """Process corner, temperature and bias of the run, from signoff's variables."""
    names = ("SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_IB")
    absent = [name for name in names if not environment.get(name)]
    if absent:
        raise PostError(f"{absent[0]} is not set")
    try:
        temp = spice.number("SIGNOFF_TEMP", environment["SIGNOFF_TEMP"])
    except spice.SpiceError:
        raise PostError(f"SIGNOFF_TEMP {environment['SIGNOFF_TEMP']!r} is not a temperature") from None

    # Read the bias here, so that a garbled one is refused with its own name
    ib = environment["SIGNOFF_IB"]
    try:
        parse_quantity(ib, "SIGNOFF_IB", "A", prefixed=True)
    except BadInput:
        raise PostError(f"SIGNOFF_IB {ib!r} is not a current such as 11n") from None
    return Path(environment["SIGNOFF_DIR"]), environment["SIGNOFF_PROCESS"], temp, ib


def main(environment=None, predict=output_gm):
    environment = os.environ if environment is None else environment
    try:
        folder, process, temp, ib = conditions(environment)
        log = folder / "run.log"
        progress(f"reading {log}")
        try:
            text = log.read_text(errors="replace")
        except OSError as error:
            raise PostError(f"cannot read the deck's output: {error}") from None
        measured = read_gm(text)

        # Predict one output's gm at the same corner, temperature and bias
        progress(f"predicting gm at {process}, {temp:g} C, ib = {ib}")
        try:
            predicted, slope = predict(ib, corner=process, temp=temp)
        except (SizingError, BadInput) as error:
            raise PostError(f"the sizing gave no prediction: {error}") from None
        errors = {output: gm_error_pct(measured[output], predicted * 1e9) for output in OUTPUTS}
    except PostError as error:
        print(f"mo_ota_post: {error}", file=sys.stderr)
        return 1

    print(f"gm_predicted_ns = {predicted * 1e9:.6g}")
    print(f"slope_factor = {slope:.6g}")
    for output in OUTPUTS:
        print(f"gm_err_pct = {errors[output]:.6g}")
    for output in OUTPUTS:
        print(f"gm_err_{output}_pct = {errors[output]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
