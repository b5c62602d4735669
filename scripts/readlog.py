"""Records that the benches write into their ngspice logs."""
import math
import os
import re
import sys
from pathlib import Path


class RecordError(Exception):
    pass


def run_log(argv, name="run.log"):
    """Return the file named on the command line, else the file name in $SIGNOFF_DIR."""
    if len(argv) > 1:
        return Path(argv[1])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError(f"no {name} given and SIGNOFF_DIR is not set")
    return Path(folder) / name


def read_records(path, tag, fields):
    """Return the lines '<tag> read K name value ...' as dicts, in read order.

    Every named field must be present and numeric; any line that starts with the
    tag but does not parse is an error, never skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such log")
    records = []
    prefix = f"{tag} read "
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.startswith(prefix):
            continue
        words = line[len(prefix):].split()
        if len(words) != 1 + 2 * len(fields):
            raise RecordError(f"{path}:{number}: cannot parse '{line}'")
        record = {}
        try:
            record["index"] = int(float(words[0]))
            for name, value in zip(words[1::2], words[2::2]):
                record[name] = float(value)
        except ValueError:
            raise RecordError(f"{path}:{number}: cannot parse '{line}'") from None
        if sorted(record) != sorted(["index", *fields]):
            raise RecordError(f"{path}:{number}: expected fields {', '.join(fields)}")
        records.append(record)
    if not records:
        raise RecordError(f"{path}: no '{tag} read' records")
    indices = [record["index"] for record in records]
    if indices != list(range(len(records))):
        raise RecordError(f"{path}: reads out of order or missing: {indices}")
    return records


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def printed_value(output, name, error=RecordError):
    """Last 'name = number' printed; an absent, unparsed or infinite value raises error."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE)
    if not found:
        raise error(f"{name} was not printed")
    try:
        number = float(found[-1])
    except ValueError:
        raise error(f"{name} is not a number: {found[-1]}") from None
    if not math.isfinite(number):
        raise error(f"{name} is {number}")
    return number
