#!/usr/bin/env python3
"""Noise figures from the files that benches/noise.sp wrote."""
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    window_s, alpha = (float(x) for x in (folder / "noise_setup.txt").read_text().split())
    freqs, density = [], []
    for line in (folder / "noise_preamp.txt").read_text().splitlines():
        fields = line.split()
        if fields:
            freqs.append(float(fields[0]))
            density.append(float(fields[1]))
    match = re.search(r"onoise_total\s*=\s*([0-9.eE+-]+)", (folder / "noise_reset.txt").read_text())
    if not match:
        raise SystemExit("no onoise_total in noise_reset.txt")
    # the preamp's noise at the pair's gates, then at the comparator's input through the shifters
    preamp_gate = measure.integrated_noise_rms(freqs, density, window_s)
    preamp = measure.preamp_noise_input_mv(preamp_gate, alpha)
    reset = measure.reset_noise_input_mv(float(match.group(1)), alpha)
    print(f"integration window {window_s * 1e9:.2f} ns, shifter gain {alpha:.3f} (estimate from .noise)")
    print(f"noise_preamp_at_pair_mv = {preamp_gate * 1e3:.4f}")
    print(f"noise_preamp_mv = {preamp:.4f}")
    print(f"noise_reset_mv = {reset:.4f}")
    print(f"noise_mv_rms = {math.hypot(preamp, reset):.4f}")


if __name__ == "__main__":
    main()
