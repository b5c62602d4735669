#!/usr/bin/env python3
"""Output range within 1% of full scale from a straight line."""
import sys

from readlog import RecordError, fail, read_records, run_log

FULL_SCALE_FC = 330.0
FULL_SCALE_V = 1.1
LIMIT_PCT = 1.0
FIT_UP_TO = 0.8


def fit_line(points):
    """Least-squares line out = offset + slope * charge."""
    count = len(points)
    if count < 2:
        raise RecordError("the line needs at least two reads up to 80% of full scale")
    mean_q = sum(q for q, _ in points) / count
    mean_v = sum(v for _, v in points) / count
    spread = sum((q - mean_q) ** 2 for q, _ in points)
    if spread == 0:
        raise RecordError("the reads for the line all have one charge")
    slope = sum((q - mean_q) * (v - mean_v) for q, v in points) / spread
    return mean_v - slope * mean_q, slope


def swing(reads, full_scale_fc=FULL_SCALE_FC, full_scale_v=FULL_SCALE_V, limit_pct=LIMIT_PCT):
    """Return (swing in V, per-read deviation in % of full scale).

    Reads are taken in order of charge. The line is fitted to the reads up to 80% of
    full scale. The swing ends where the deviation first reaches the limit, found by
    linear interpolation between the last read inside and the first read outside.
    """
    charges = [r["charge_fc"] for r in reads]
    if len(set(charges)) != len(charges):
        raise RecordError("two reads have the same charge")
    points = sorted((r["charge_fc"], r["out_v"]) for r in reads)
    if points[0][0] != 0:
        raise RecordError("the reads need a dark read")
    offset, slope = fit_line([(q, v) for q, v in points if q <= FIT_UP_TO * full_scale_fc + 1e-9])
    if slope <= 0:
        raise RecordError(f"output falls with charge (slope {slope:.4g} V/fC)")
    deviations = [(q, 100.0 * (v - offset - slope * q) / full_scale_v) for q, v in points]
    end_charge = points[-1][0]
    for (q_in, d_in), (q_out, d_out) in zip(deviations, deviations[1:]):
        if abs(d_out) >= limit_pct:
            if abs(d_in) >= limit_pct:
                end_charge = q_in
            else:
                # interpolate on the side the deviation leaves by
                target = limit_pct if d_out > 0 else -limit_pct
                end_charge = q_in + (q_out - q_in) * (target - d_in) / (d_out - d_in)
            break
    return slope * end_charge, dict(deviations)


def main(argv):
    try:
        reads = read_records(run_log(argv), "swing", ["charge_fc", "out_v"])
        swing_v, deviations = swing(reads)
    except RecordError as error:
        fail(str(error))
    for charge, deviation in sorted(deviations.items()):
        print(f"swing: {charge:.1f} fC deviates {deviation:+.3f} % of full scale")
    print(f"swing_v = {swing_v:.4f}")


if __name__ == "__main__":
    main(sys.argv)
