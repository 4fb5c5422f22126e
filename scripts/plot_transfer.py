#!/usr/bin/env python3
"""Transfer curve of the ramp conversion: output code against the input at each sample."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import adc  # noqa: E402
import measure  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_transfer.py RUN_FOLDER OUTPUT.png")
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    time, wave = measure.read_wrdata(folder / "convert" / "waves.txt", adc.NAMES)
    vdd = float(wave["vdd"][0])
    period = adc.ramp_period(time, wave["clk"], vdd)
    samples, codes = adc.ramp_codes(time, wave, vdd, period)
    vin = [adc.RAMP_LOW + (at - samples[0]) / (adc.RAMP_SAMPLES - 1) / period * (adc.RAMP_HIGH - adc.RAMP_LOW)
           for at in samples]
    ideal = [measure.ideal_code(v, adc.RAMP_LOW, adc.RAMP_HIGH) for v in vin]
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.step(vin, ideal, where="post", color="0.6", label="ideal")
    axis.plot(vin, codes, "o", markersize=3, label="D, transistor level")
    axis.set_xlabel("VIN at the sampling edge (V)")
    axis.set_ylabel("output code")
    axis.set_title(folder.name + ": ramp after calibration")
    axis.legend()
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
