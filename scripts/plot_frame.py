#!/usr/bin/env python3
"""Plot the frame bench: output line and calibration."""
import sys
from pathlib import Path


def load(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            sys.exit(f"error: {path}:{number}: cannot parse '{line}'")
    if not rows:
        sys.exit(f"error: {path} holds no samples")
    return rows


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_frame.py RUN_FOLDER OUTPUT.png")
    waves = Path(argv[1]) / "frame_waves.txt"
    if not waves.is_file():
        sys.exit(f"error: {waves} not found; run the frame bench first")
    rows = load(waves)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # wrdata writes time and value pairs: out, ca_out, calibration_done
    time_us = [row[0] * 1e6 for row in rows]
    figure, axis = plt.subplots(figsize=(8, 3.2), dpi=100)
    axis.plot(time_us, [row[3] for row in rows], label="ca_out", linewidth=0.8, color="tab:gray")
    axis.plot(time_us, [row[1] for row in rows], label="out", linewidth=1.0, color="tab:blue")
    axis.plot(time_us, [0.2 * row[5] for row in rows], label="calibration_done / 5", linewidth=0.8,
              color="tab:green")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("Frame at tt, OTAs extracted: power-up, calibration, reads")
    axis.legend(loc="upper left", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[2])
    print(f"plot: wrote {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
