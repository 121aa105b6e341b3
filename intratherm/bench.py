"""Layout build timing."""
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
    parser = argparse.ArgumentParser(
        prog="python -m intratherm.bench",
        description="Print the median wall time of building every view (build_all_s) "
                    "and each cell alone (build_CELL_s), in seconds.")
    parser.add_argument("--repeat", type=int, default=5, help="builds per median (default: 5)")
    args = parser.parse_args(argv)
    if args.repeat < 1:
        parser.error("--repeat must be at least 1")
    with tempfile.TemporaryDirectory() as scratch:
        out = Path(scratch)

        # Time all cells, then each alone
        whole = [timed(list(GENERATORS), out) for _ in range(args.repeat)]
        print(f"build_all_s = {statistics.median(whole):.3f}")
        for name in GENERATORS:
            each = [timed([name], out) for _ in range(args.repeat)]
            print(f"build_{name}_s = {statistics.median(each):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
