#!/usr/bin/env python3
"""Calibrated f0 of the real-number model for one parameter file.

    python3 model/run.py PARAMS.json [--work FOLDER]

prints code, cal_cycles, f0_hz, f3db_hz and q, one `name = number` a line."""

import argparse
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError  # noqa: E402
from model.parameters import ParameterError, load  # noqa: E402
from model.simulation import ModelError, calibrate_and_measure  # noqa: E402

FIGURES = ("code", "cal_cycles", "f0_hz", "f3db_hz", "q")


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        sys.exit(f"error: {message}")


def main(argv=None):
    parser = Parser(prog="python3 model/run.py",
                    description="Calibrates the real-number model from reset and measures the filter.")
    parser.add_argument("params", help="parameter file (JSON) from the block simulations")
    parser.add_argument("--work", help="folder for the compiled model, logs and waveforms (default: a temporary one)")
    args = parser.parse_args(argv)

    try:
        params = load(args.params)
        if args.work:
            figures = calibrate_and_measure(params, Path(args.work))
        else:
            with tempfile.TemporaryDirectory(prefix="model-") as work:
                figures = calibrate_and_measure(params, Path(work))
    except (ParameterError, ModelError, MeasureError) as error:
        sys.exit(f"error: {error}")

    for name in FIGURES:
        value = figures[name]
        print(f"{name} = {value}" if name == "code" else f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
