#!/usr/bin/env python3
# ======================================================================
# sine_record.py  128-point transistor sine record, SNDR and SFDR
# ======================================================================

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bentar import spectrum
from bentar.figures import BadInput

SHARDS = 8
BUILDS = {"transmission_gate": "spice/sample_switch.spice",
          "bootstrapped":      "spice/sample_switch_bootstrapped.spice"}


def run_shards(build, corner, folder, jobs):
    """Every shard at one corner, side by side, in one sweep of signoff sim."""
    command = ["signoff", "sim", "records/sine_record.toml", "sine_shard", "--corner", corner,
               "--at", "shard=" + ",".join(str(shard) for shard in range(SHARDS)), "-j", str(jobs),
               "-D", f"build={build}", "-D", f"switch={BUILDS[build]}", "--out", str(folder)]
    print(" ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT)


def shard_logs(folder, corner):
    logs = []
    for shard in range(SHARDS):
        path = Path(folder) / "spec" / "sine_shard" / f"{corner}_shard_{shard:.1f}" / "run.log"
        try:
            logs.append(path.read_text(errors="replace"))
        except OSError:
            raise BadInput(f"shard {shard} has no log at {path}") from None
    return logs


def main():
    parser = argparse.ArgumentParser(description="Convert the coherent 128-point sine on transistors.")
    parser.add_argument("--build", choices=sorted(BUILDS), default="transmission_gate")
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--jobs", type=int, default=SHARDS)
    parser.add_argument("--out", help="run folder, by default build/records/BUILD/CORNER")
    parser.add_argument("--read", action="store_true", help="read the shards of an earlier run, and run nothing")
    arguments = parser.parse_args()
    folder = Path(arguments.out or ROOT / "build" / "records" / arguments.build / arguments.corner)

    if not arguments.read:
        run_shards(arguments.build, arguments.corner, folder, arguments.jobs)
    try:
        codes = spectrum.record_from_shards(shard_logs(folder, arguments.corner))
        result = spectrum.analyse(codes)
    except BadInput as error:
        print(f"sine_record: {error}", file=sys.stderr)
        return 1
    (folder / "codes.txt").write_text("".join(f"{code:.0f}\n" for code in codes))
    print(f"{arguments.build} at {arguments.corner}, {len(codes)} codes in {folder / 'codes.txt'}")
    print(f"sndr_db = {result.sndr_db:.2f}")
    print(f"sfdr_db = {result.sfdr_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
