"""CPU time of a bench's ngspice run, from the analysis time that `rusage time` writes to its log."""

import re
import sys
from pathlib import Path

from meas import cli, wrdata

LINE = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)


def measure(directory):
    path = Path(directory) / "run.log"
    try:
        text = path.read_text()
    except OSError as error:
        raise wrdata.DataError(f"{path}: cannot read ({error.strerror})") from None
    found = LINE.findall(text)
    if not found:
        raise wrdata.DataError(f"{path}: no analysis time, the deck must run 'rusage time' after its analysis")
    try:
        seconds = float(found[-1])
    except ValueError:
        raise wrdata.DataError(f"{path}: unreadable analysis time {found[-1]!r}") from None
    return {"cpu_s": seconds}


def main(argv=None):
    parser = cli.parser("cputime", "CPU seconds of the bench's analysis, from run.log.")
    return cli.run("cputime", lambda args: measure(args.directory), parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
