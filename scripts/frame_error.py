#!/usr/bin/env python3
"""Worst read of the frame against the line through its dark and full-scale reads."""
import sys

from readlog import RecordError, fail, read_records, run_log

FULL_SCALE_FC = 330.0


def frame_error(reads, full_scale_fc=FULL_SCALE_FC):
    """Return (worst error in % of full scale, per-read errors).

    The line runs through the first dark read and the first full-scale read.
    Reads above full scale clip by design and are left out; the read after one is kept.
    """
    dark = next((r for r in reads if r["charge_fc"] == 0), None)
    full = next((r for r in reads if abs(r["charge_fc"] - full_scale_fc) < 1e-6), None)
    if dark is None or full is None:
        raise RecordError("the frame needs a dark read and a full-scale read")
    span = full["out_v"] - dark["out_v"]
    if span <= 0:
        raise RecordError(f"full-scale read {full['out_v']:.4f} V is not above dark read {dark['out_v']:.4f} V")
    errors = {}
    for read in reads:
        if read["charge_fc"] > full_scale_fc + 1e-6:
            continue
        expected = dark["out_v"] + span * read["charge_fc"] / full_scale_fc
        errors[read["index"]] = 100.0 * (read["out_v"] - expected) / span
    worst = max(errors.values(), key=abs)
    return abs(worst), errors


def main(argv):
    try:
        reads = read_records(run_log(argv), "frame", ["charge_fc", "out_v", "vref_v"])
        worst, errors = frame_error(reads)
    except RecordError as error:
        fail(str(error))
    for read in reads:
        shown = errors.get(read["index"])
        note = f"{shown:+.3f} % of full scale" if shown is not None else "above full scale, not judged"
        print(f"frame: read {read['index']} at {read['charge_fc']:.1f} fC gives {read['out_v']:.4f} V, {note}")
    print(f"error_pct = {worst:.4f}")


if __name__ == "__main__":
    main(sys.argv)
