import os
import re
import sys
from pathlib import Path

# ngspice falls back to a transient operating point without failing the run
FALLBACK = re.compile(r"transient op", re.I)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text(errors="replace")


def check_operating_point(text):
    match = FALLBACK.search(text)
    if match:
        raise BenchError(f"the operating point fell back to a transient one ('{match.group(0)}')")


def records(text, tag):
    """Rows 'TAG key value key value ...' as dicts of floats, in order."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        fields = words[1:]
        if len(fields) % 2:
            raise BenchError(f"garbled '{tag}' line: {line.strip()}")
        row = {}
        for key, value in zip(fields[::2], fields[1::2]):
            if not re.fullmatch(NUMBER, value):
                raise BenchError(f"garbled '{tag}' line: {line.strip()}")
            row[key] = float(value)
        rows.append(row)
    return rows


def figure(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


def main(measure):
    """Run a post step: read run.log, refuse a transient operating point, print the figures."""
    try:
        text = read_log(run_folder() / "run.log")
        check_operating_point(text)
        measure(text)
    except (BenchError, ValueError) as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    # a bench whose figures ngspice prints itself still needs its operating point checked
    main(lambda text: None)
