#!/usr/bin/env python3
"""Transfer curve and INL of the channel model at each corner"""
import argparse
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import PARAMETERS, ModelError, compile_model  # noqa: E402
from model_measure import FULL_SCALE_FC, MeasureError, inl, value  # noqa: E402
from model_records import commit, write_record  # noqa: E402
from readlog import RecordError, read_records  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
RUN = ROOT / "build" / "signoff" / "lucidcolumn.sim.model" / "spec" / "model"
# Carry the curve to 130% of full scale, past the point where the output clips.
TOP_FC = 1.3 * FULL_SCALE_FC


def model_curve(folder, parameters, step_fc):
    """Held output of the model over a ramp of reads, from dark to 130% of full scale."""
    program = compile_model(folder, "lc_channel_reads", [ROOT / "model" / "lc_channel.sv",
                                                         ROOT / "model" / "lc_channel_reads.sv"])
    charges = [step_fc * index for index in range(int(round(TOP_FC / step_fc)) + 1)]
    charge_file = Path(folder) / "linearity_charges.txt"
    charge_file.write_text("".join(f"{q:.6g}\n" for q in charges))
    result = subprocess.run(["vvp", "-n", str(program), f"+parameters={parameters}", f"+charges={charge_file}"],
                            cwd=folder, capture_output=True, text=True)
    log = Path(folder) / "linearity.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"the model failed on the ramp, see {log}")
    reads = read_records(log, "model", ["charge_fc", "out_v"])
    if len(reads) != len(charges):
        raise ModelError(f"the model gave {len(reads)} reads for {len(charges)} charges")
    return reads


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step-fc", type=float, default=1.0, help="charge step of the ramp")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "records")
    arguments = parser.parse_args()
    if not 0 < arguments.step_fc <= 33:
        print("error: --step-fc must lie in 0 to 33 fC", file=sys.stderr)
        sys.exit(1)

    # Run the model bench at every corner
    command = ["signoff", "sim", "signoff/lucidcolumn.toml", "model", "--corner", ",".join(CORNERS), "-j", "1"]
    print("linearity: " + " ".join(command), flush=True)
    started = time.time()
    status = subprocess.run(command, cwd=ROOT).returncode
    minutes = (time.time() - started) / 60
    print(f"linearity: signoff sim exited {status} after {minutes:.1f} min", flush=True)

    rows, summary, failed = [], [], status != 0
    for corner in CORNERS:
        folder = RUN / corner
        try:
            printed = (folder / "command.log").read_text() if (folder / "command.log").is_file() else ""
            agreement_pct = value(printed, "agreement_pct")
            reads = model_curve(folder, folder / PARAMETERS, arguments.step_fc)
            worst, deviations = inl(reads)
        except (ModelError, MeasureError, RecordError, OSError) as error:
            failed = True
            summary.append(f"{corner}: failed, {error}")
            print(f"linearity: {corner} failed: {error}", file=sys.stderr)
            continue
        outputs = {read["charge_fc"]: read["out_v"] for read in reads}
        dark, full = outputs[0.0], outputs[FULL_SCALE_FC]
        gain = (full - dark) / FULL_SCALE_FC * 1e3
        top = max(outputs.values())
        clip = min(q for q, out in outputs.items() if out >= top - 1e-6)
        if clip < max(outputs):
            end = f"clips at {top:.4f} V from {clip:g} fC"
        else:
            end = f"reaches {top:.4f} V at {clip:g} fC without clipping"
        worst_charge = max(deviations, key=lambda q: abs(deviations[q]))
        summary.append(f"{corner}: INL {worst:.4f} % of full scale at {worst_charge:g} fC, dark {dark:.5f} V, "
                       f"{gain:.4f} mV/fC, full scale {full:.5f} V, {end}; the bench's agreement_pct "
                       f"{agreement_pct:.4f}")
        for charge, out in sorted(outputs.items()):
            deviation = "" if charge not in deviations else f"{deviations[charge]:.5f}".replace("-0.00000", "0.00000")
            rows.append(f"{corner},{charge:g},{out:.6f},{deviation}")
        print(f"linearity: {summary[-1]}", flush=True)

    text = [f"Command: make linearity, which ran {' '.join(command)} and then the model over a ramp "
            f"in {arguments.step_fc:g} fC steps",
            f"Commit: {commit()}",
            "",
            "Transfer curve of the real-number model lc_channel (Icarus) with the parameters that the model",
            "bench's block simulations gave at each corner (schematic, both OTAs extracted). INL is the",
            "largest distance from the line through the dark and full-scale reads, in % of the 1.1 V full",
            f"scale. signoff sim took {minutes:.1f} min and exited {status}.",
            "", *summary]
    if failed:
        text.append("The run failed at one corner or more, as listed above.")
    write_record(arguments.out / "linearity.txt", text)
    write_record(arguments.out / "linearity.csv",
                 ["corner,charge_fc,out_v,inl_pct"] + rows, comment=f"# make linearity, commit {commit()}")
    print(f"linearity: wrote {arguments.out / 'linearity.txt'} and linearity.csv", flush=True)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
