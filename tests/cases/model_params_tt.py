#!/usr/bin/env python3
"""Writes model_params_tt.json, a parameter file of the real-number model from hand calculations."""

import json
from pathlib import Path

import numpy as np

DIVIDER = 0.49
LSB_A = 30e-9 / 39.5
GM_PER_AMP = 32.0 / 2
AMPLITUDES_V = [0.005, 0.01, 0.02, 0.04, 0.06, 0.08, 0.1, 0.125, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5]

NOTE = ("Hand-made example, not simulated: values computed by model_params_tt.py from the design's hand "
        "calculations. Tail (23.5 + code) LSB of 30/39.5 nA in the filter units and (23 + code) in the replica's; "
        "unit gm = 32/V x half the tail; divider 0.49 from Cs = Cb = 0.5 pF and the pair; "
        "output conductance 0.2 nS at code 16, proportional to the tail; C1 and C2 are the array's 5 pF "
        "plus estimated unit, buffer and wire loads, CR is 0.625 pF plus the replica outputs and switches; "
        "buffers 0.999 and 300 kHz from the power budget; step from the ladder ratio N = 19.9 and th 0.70 V; "
        "compression is the describing function of tanh(a v / 2 n UT) with n UT = 1/32 V; "
        "comparator offset not measured, so 0.")


def rounded(value):
    return float(f"{value:.4g}")


def tanh_ratio(amplitude, knee):
    angle = (np.arange(20000) + 0.5) * np.pi / 2 / 20000
    return 4 / np.pi * np.mean(knee * np.tanh(amplitude * np.sin(angle) / knee) * np.sin(angle)) * np.pi / 2 / amplitude


def main():
    # weak-inversion pair, 2 n UT at its gates seen through the divider
    knee = 2 / 32 / DIVIDER
    ratio = np.array([tanh_ratio(amplitude, knee) for amplitude in AMPLITUDES_V])
    ratio = [round(float(value), 4) for value in ratio / ratio[0]]
    data = {
        "note": NOTE,
        "corner": "tt",
        "clock_period_s": 1e-6,
        "divider": DIVIDER,
        "unit_gm_s": [rounded(GM_PER_AMP * LSB_A * (23.5 + code)) for code in range(32)],
        "unit_compression": {"amplitudes_v": AMPLITUDES_V, "codes": [0, 31], "ratio": [ratio, ratio]},
        "unit_gout_s": [rounded(0.2e-9 * (23.5 + code) / 39.5) for code in range(32)],
        "replica_gm_s": [rounded(2 * DIVIDER * GM_PER_AMP * LSB_A * (23 + code)) for code in range(32)],
        "c1_f": 5.05e-12,
        "c2_f": 5.08e-12,
        "cr_f": 0.66e-12,
        "lead_r_ohm": 160e3,
        "buffer1": {"gain": 0.999, "pole_hz": 300e3},
        "buffer2": {"gain": 0.999, "pole_hz": 300e3},
        "step_v": rounded(0.25 / 19.9),
        "threshold_v": 0.25,
        "comparator_offset_v": 0.0,
        "ibias_a": 100e-9,
    }
    path = Path(__file__).with_suffix(".json")
    path.write_text(json.dumps(data, indent=2) + "\n")


if __name__ == "__main__":
    main()
