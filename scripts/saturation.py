#!/usr/bin/env python3
"""Smallest saturation margin of the charge amplifier's OTA from the loop bench's operating point."""
import sys

from readlog import RecordError, fail, run_log

OPERATING_POINT = "operating_point.txt"
PREFIX = "m.xca.xota."
# A shorted dummy has no drain-source voltage and no saturation to keep.
DUMMY_VDS_V = 1e-3


def operating_point(argv):
    """The table named on the command line, else the one the loop bench wrote in $SIGNOFF_DIR."""
    path = run_log(argv, OPERATING_POINT)
    if not path.is_file():
        raise RecordError(f"{path}: no such table")
    return path.read_text(errors="replace").splitlines()


def devices(lines):
    """Device name, vds and vdsat from the tables that 'show m : vds vdsat' prints."""
    found, names = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            names = words[1:]
        elif words[0] in ("vds", "vdsat"):
            if names is None:
                raise RecordError(f"'{line.strip()}' comes before any device line")
            if len(words) != len(names) + 1:
                raise RecordError(f"'{line.strip()}' has {len(words) - 1} values for {len(names)} devices")
            try:
                values = [float(word) for word in words[1:]]
            except ValueError:
                raise RecordError(f"cannot parse '{line.strip()}'") from None
            for name, value in zip(names, values):
                found.setdefault(name, {})[words[0]] = value
    incomplete = sorted(name for name, entry in found.items() if len(entry) != 2)
    if incomplete:
        raise RecordError(f"no vds or no vdsat for {', '.join(incomplete)}")
    return found


def margins(found, prefix=PREFIX):
    """Margin |vds| - vdsat in volts of every device under prefix that is not a shorted dummy."""
    chosen = {name: abs(entry["vds"]) - abs(entry["vdsat"]) for name, entry in found.items()
              if name.startswith(prefix) and abs(entry["vds"]) >= DUMMY_VDS_V}
    if not chosen:
        raise RecordError(f"no device under {prefix} in the operating point")
    return chosen


def main(argv):
    try:
        chosen = margins(devices(operating_point(argv)))
    except RecordError as error:
        fail(str(error))
    ordered = sorted(chosen.items(), key=lambda item: item[1])
    print(f"saturation: {len(chosen)} devices of the charge amplifier's OTA at mid-scale, dummies left out")
    for name, margin in ordered[:3]:
        print(f"saturation: {name} {margin * 1000:.1f} mV")
    print(f"saturation_margin_mv = {ordered[0][1] * 1000:.2f}")


if __name__ == "__main__":
    main(sys.argv)
