"""Layout-build benchmark: `python -m intratherm.bench [--repeat N]`.

Builds every view N times into a scratch folder and prints the wall time of one whole
build as `build_all_s = value` (the median of the N), and each cell's as
`build_<cell>_s = value`.  A benchmark to read, not a timed test.
"""
from __future__ import annotations

import argparse
import statistics
import sys
import tempfile
import time
from pathlib import Path

from .build import GENERATORS, build


def timed(names: list[str], out: Path) -> float:
    start = time.perf_counter()
    build(names, out)
    return time.perf_counter() - start


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--repeat", type=int, default=5)
    args = parser.parse_args(argv)
    if args.repeat < 1:
        parser.error("--repeat must be at least 1")
    with tempfile.TemporaryDirectory() as scratch:
        out = Path(scratch)
        whole = [timed(list(GENERATORS), out) for _ in range(args.repeat)]
        print(f"build_all_s = {statistics.median(whole):.3f}")
        for name in GENERATORS:
            each = [timed([name], out) for _ in range(args.repeat)]
            print(f"build_{name}_s = {statistics.median(each):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
