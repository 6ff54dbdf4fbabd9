# ==============================================================================
# sweep.py : bit-fail against retention supply at every corner
# ==============================================================================

import argparse
import csv
import datetime
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CORNERS = ["tt_1p20V_27C", "ss_1p08V_0C", "ff_1p32V_70C", "sf_1p08V_70C", "fs_1p08V_70C"]
COLUMNS = ["corner", "cell_supply_mv", "snm_mean_mv", "snm_sigma_mv", "p_bit", "p_128", "p_512", "p_64k"]


def simulate(config, corner, out):
    folder = out / "runs" / corner
    done = subprocess.run(["signoff", "sim", config, "model", "--corner", corner, "--out", str(folder)],
                          capture_output=True, text=True)
    (out / f"{corner}.log").write_text(done.stdout + done.stderr)
    table = folder / "spec" / "model" / corner / "bitfail.csv"
    if done.returncode != 0:
        return corner, None, f"signoff sim exited {done.returncode}"
    if not table.is_file():
        return corner, None, f"no {table}"
    with open(table) as handle:
        rows = list(csv.DictReader(handle))
    if not rows or list(rows[0]) != COLUMNS:
        return corner, None, f"{table}: unexpected columns"
    return corner, rows, "ok"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/davret.toml")
    parser.add_argument("--out", default="build/model_sweep", type=Path)
    parser.add_argument("--jobs", default=2, type=int)
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)

    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda corner: simulate(args.config, corner, args.out), CORNERS))

    with open(args.out / "bitfail.csv", "w", newline="") as handle:
        out = csv.DictWriter(handle, COLUMNS)
        out.writeheader()
        for _, rows, _ in results:
            out.writerows(rows or [])

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    lines = [f"model sweep of commit {commit or 'unknown'}, {datetime.date.today()}"]
    lines += [f"{corner:16s} {status}" for corner, _, status in results]
    (args.out / "record.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if all(status == "ok" for _, _, status in results) else 1


if __name__ == "__main__":
    sys.exit(main())
