#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vco_noise.py         Oscillator phase noise in other bands
# ----------------------------------------------------------------------------
"""Command bench "vco_noise" of benches/noise_bands.toml (make noise-bands).

The model bench's noise stage measures the band that the calibration locks
in. This bench runs the same stage, by source, in the bands that NOISE_BANDS
names (both ends of the bank by default), in both modes with both tuning
inputs at vdd/2. Every figure is an estimate.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import noise  # noqa: E402
from ngspice import children_cpu, main, report  # noqa: E402

BANDS = (0, 15)


def bands():
    text = os.environ.get("NOISE_BANDS", "")
    chosen = [int(word) for word in text.replace(",", " ").split()] if text.strip() else list(BANDS)
    if not chosen or any(not 0 <= band < 16 for band in chosen):
        raise ValueError(f"NOISE_BANDS holds no band of 0 to 15: {text!r}")
    return chosen


def bench(corner):
    cpu = children_cpu()
    print(f"note = {noise.NOTE}")
    figures = {}
    for band in bands():
        results = {mode: noise.analyse(corner, mode, band, noise.PLAN, f"bands_b{band}") for mode in noise.MODES}
        for line in noise.replaced_lines(results):
            print(f"b{band} {line}")
        figures |= {f"b{band}_{key}": value for key, value in noise.mode_figures(results).items()}
        noise.write_sources(corner.folder / f"noise_sources_b{band}.csv", results)
    figures["cpu_s"] = children_cpu() - cpu
    report(figures)


if __name__ == "__main__":
    main(bench)
