#!/usr/bin/env python3
"""The sizer's count of evaluations and its time on one core"""

import argparse
import os
import pathlib
import subprocess
import sys
import tempfile
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--core", type=int, default=0, help="the core the sizer is pinned to")
    parser.add_argument("--tables", default=None, help="folder of the device tables (default build/tables)")
    arguments = parser.parse_args(argv)

    # one core: the process is pinned and numpy's own threads are held to one
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1", MKL_NUM_THREADS="1")
    with tempfile.TemporaryDirectory() as folder:
        out = pathlib.Path(folder) / "gilbert.json"
        command = ["taskset", "-c", str(arguments.core), sys.executable, "-m", "hagstone", "size", "--out", str(out)]
        if arguments.tables:
            command += ["--tables", arguments.tables]
        start = time.monotonic()
        done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
        elapsed = time.monotonic() - start
    if done.returncode:
        print(done.stdout[-2000:] + done.stderr[-2000:], file=sys.stderr)
        print("benchmark_sizer: the sizer failed", file=sys.stderr)
        return 1
    summary = [line for line in done.stdout.splitlines() if line.startswith("size: wrote") or line.startswith("size: kept")]
    if len(summary) != 2:
        print("benchmark_sizer: the sizer printed no count of evaluations", file=sys.stderr)
        return 1
    for line in summary:
        print(line)
    print(f"benchmark_sizer: {elapsed:.1f} s wall on core {arguments.core}, with the tables' loading and the final "
          f"model run at every corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
