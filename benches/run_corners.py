#!/usr/bin/env python3
"""Corner and mismatch runs outside sign-off"""

import argparse
import os
import pathlib
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
# Each seed draws the DAC's own mismatch, so the trip bench drops the allowance that stands in for it at the corners.
SEED_RUNS = [("frontend", "slow_cold", []), ("trip", "slow_cold", ["--at", "allow_code2=0", "--at", "allow_code3=0"]),
             ("dac_error", "typical", [])]
SEEDS = 30
CRASH_MARKS = ("ngspice: Error", "SIGNOFF ERROR", "Traceback", "timed out")


def read_config(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def bench_names():
    names = []
    for path in ("signoff/gulrx.toml", CONFIG):
        for bench in read_config(path).get("bench", []):
            if bench["name"] not in names:
                names.append(bench["name"])
    return names


def crossing_corners():
    return [corner["name"] for corner in read_config(CONFIG).get("corner", [])]


def make_jobs(jobs_allowed):
    jobs = []
    for corner in crossing_corners():
        for bench in bench_names():
            jobs.append({"bench": bench, "corner": corner, "samples": 0, "cores": 1,
                         "label": f"{bench}-{corner}", "title": f"{bench} at {corner}"})
    for bench, corner, extra in SEED_RUNS:
        jobs.append({"bench": bench, "corner": corner, "samples": SEEDS, "cores": jobs_allowed, "extra": extra,
                     "label": f"{bench}-{corner}-seeds", "title": f"{bench} at {corner}, {SEEDS} seeds"})
    return jobs


def command(job, out):
    return ["signoff", "sim", CONFIG, job["bench"], "--corner", job["corner"],
            "--samples", str(job["samples"]), "-j", str(job["cores"]),
            "-D", f"run={job['label']}", "--out", str(out / "runs" / job["label"])] + job.get("extra", [])


def table_rows(job, out):
    table = out / "runs" / job["label"] / "spec" / "table.md"
    if not table.exists():
        return []
    rows = []
    for line in table.read_text().splitlines():
        if line.startswith("|") and not line.startswith("| Row ") and not line.startswith("|---"):
            rows.append(f"| {job['title']} {line}")
    return rows


def run(jobs, jobs_allowed, out):
    (out / "logs").mkdir(parents=True, exist_ok=True)
    waiting = list(enumerate(jobs, 1))
    running = []
    used = 0
    started = time.time()

    # Start jobs while cores are free, and collect each as it ends
    while waiting or running:
        while waiting and used + waiting[0][1]["cores"] <= jobs_allowed:
            number, job = waiting.pop(0)
            log = open(out / "logs" / f"{job['label']}.log", "w")
            job["process"] = subprocess.Popen(command(job, out), cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
            job["log"] = log
            job["start"] = time.time()
            running.append((number, job))
            used += job["cores"]
            print(f"[{number}/{len(jobs)}] start {job['title']}", flush=True)
        time.sleep(2)
        for entry in list(running):
            number, job = entry
            if job["process"].poll() is None:
                continue
            running.remove(entry)
            used -= job["cores"]
            job["log"].close()
            text = (out / "logs" / f"{job['label']}.log").read_text()
            job["crashed"] = job["process"].returncode not in (0, 1) or any(mark in text for mark in CRASH_MARKS)
            job["rows"] = table_rows(job, out)
            job["missed"] = sum(1 for row in job["rows"] if not row.rstrip(" |").split("|")[-1].strip().startswith("met"))
            state = "CRASHED" if job["crashed"] else f"{len(job['rows'])} rows, {job['missed']} not met"
            print(f"[{number}/{len(jobs)}] done {job['title']} in {time.time() - job['start']:.0f} s: {state}", flush=True)
    print(f"all {len(jobs)} runs ended after {(time.time() - started) / 60:.1f} minutes", flush=True)


def write_table(jobs, out):
    lines = ["# gulrx corner and mismatch runs", "",
             f"Runs of `{CONFIG}` by `signoff sim`, one a bench and corner, with signoff's own row status. "
             "A crashed run or a row not met is listed as it came out.", "",
             "| Run | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for job in jobs:
        if job["crashed"]:
            lines.append(f"| {job['title']} | run crashed | | | | | | | see logs/{job['label']}.log |")
        lines.extend(job["rows"])
        if not job["rows"] and not job["crashed"]:
            lines.append(f"| {job['title']} | no row printed | | | | | | | see logs/{job['label']}.log |")
    (out / "table.md").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS") or 4))
    parser.add_argument("--out", default="build/corners")
    parser.add_argument("--only", help="run only the jobs whose label contains this text")
    arguments = parser.parse_args()
    out = ROOT / arguments.out
    jobs = make_jobs(arguments.jobs)
    if arguments.only:
        jobs = [job for job in jobs if arguments.only in job["label"]]
    print(f"{len(jobs)} runs on at most {arguments.jobs} cores, results in {out / 'table.md'}", flush=True)

    run(jobs, arguments.jobs, out)
    write_table(jobs, out)

    # Report what failed
    crashed = [job["title"] for job in jobs if job["crashed"]]
    missed = sum(job["missed"] for job in jobs)
    print(f"wrote {out / 'table.md'}: {missed} rows not met, {len(crashed)} runs crashed", flush=True)
    for title in crashed:
        print(f"crashed: {title}", flush=True)
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
