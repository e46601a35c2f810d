#!/usr/bin/env python3
"""Corner and mismatch runs outside sign-off"""

import argparse
import csv
import math
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from gulrx_measure import seed_statistics

CONFIG = "benches/crossings.toml"
SEEDS = 30

# Set this to the corner whose nominal trip current lies nearest an edge of the window.
TRIP_CORNER = "fast_cold"

# Mean of OUTP - OUTN at 40 uA and 1.2 mA p-p
MEAN_LEVEL_MV = (-8.0, 8.0)

# Seed table targets: figure, least, greatest, unit, and the one corner it holds at where it is not every corner
TARGETS = {
    "frontend": [
        ("eye_height_pct", 50.0, None, "%"),  # eye about 0 V, worse of both levels
        ("swing_span_db", None, 3.0, "dB"),  # 40 uA against 1.2 mA p-p
        ("mean_40u_mv", *MEAN_LEVEL_MV, "mV"),  # mean output level
        ("mean_1m2_mv", *MEAN_LEVEL_MV, "mV"),  # mean output level
    ],
    "trip": [
        ("trip_current_ua", 213.0, 281.0, "uA"),  # trip window less the DAC allowance, p-p
    ],
    "offsets": [
        ("offset_dark_mv", -7.5, 7.5, "mV"),  # output offset in the dark
        ("offset_full_mv", -7.5, 7.5, "mV"),  # output offset at 600 uA DC
        ("drop_600u_mv", 21.7, 43.2, "mV", "slow_cold"),  # held drop, 600 uA DC, the rows' span budget
        ("drop_600u_mv", 14.7, 29.3, "mV", "fast_cold"),
        ("drop_20u_mv", 18.2, 36.2, "mV", "slow_cold"),  # held drop, 20 uA DC
    ],
}

# Each seed draws the DAC's own mismatch, so the trip bench drops the allowance that stands in for it at the corners.
TRIP_AT = ["--at", "allow_code2=0", "--at", "allow_code3=0"]
SEED_RUNS = [("frontend", "slow_cold", []), ("frontend", "fast_cold", []),
             ("trip", "slow_cold", TRIP_AT), ("trip", TRIP_CORNER, TRIP_AT),
             ("offsets", "slow_cold", []), ("offsets", "fast_cold", []),
             ("dac_error", "typical", [])]
CRASH_MARKS = ("ngspice: Error", "SIGNOFF ERROR", "Traceback", "timed out", "runs failed:")
SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")
LOG_ERROR = re.compile(r"(?m)^\s*(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=)(?!:\s*measure).*|^Traceback.*|.*Timestep too small.*"
                       r"|.*simulation\(s\) aborted.*")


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


def make_jobs(jobs_allowed, seeds):
    jobs = []
    for corner in crossing_corners():
        for bench in bench_names():
            jobs.append({"bench": bench, "corner": corner, "samples": 0, "cores": 1,
                         "label": f"{bench}-{corner}", "title": f"{bench} at {corner}"})
    for bench, corner, extra in SEED_RUNS:
        if any(job["label"] == f"{bench}-{corner}-seeds" for job in jobs):
            continue
        jobs.append({"bench": bench, "corner": corner, "samples": seeds, "cores": jobs_allowed, "extra": extra,
                     "label": f"{bench}-{corner}-seeds", "title": f"{bench} at {corner}, {seeds} seeds"})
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


def read_seeds(job, out):
    """{seed: (figures, fault)} from each sample folder's logs, for seeds 1 to the job's count."""
    folders = {}
    bench_folder = out / "runs" / job["label"] / "spec" / job["bench"]
    if bench_folder.is_dir():
        for folder in bench_folder.iterdir():
            match = SAMPLE_FOLDER.search(folder.name)
            if match and folder.name.startswith(job["corner"] + "_"):
                folders[int(match[1])] = folder

    seeds = {}
    for seed in range(1, job["samples"] + 1):
        folder = folders.get(seed)
        if folder is None or not (folder / "run.log").exists():
            seeds[seed] = ({}, "no run log")
            continue

        # Read the deck's log and the post script's, where the bench has one
        text = "\n".join((folder / name).read_text(errors="replace") for name in ("run.log", "post.log")
                         if (folder / name).exists())
        figures = {}
        for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text):
            try:
                figures[name.lower()] = float(value)
            except ValueError:
                figures[name.lower()] = math.nan
        error = LOG_ERROR.search(text)
        seeds[seed] = (figures, f"crashed: {error[0].strip()[:120]}" if error else "")
    return seeds


def target_words(minimum, maximum, unit):
    if minimum is None:
        return f"at most {maximum:g} {unit}"
    if maximum is None:
        return f"at least {minimum:g} {unit}"
    return f"{minimum:g} to {maximum:g} {unit}"


def targets(bench, corner):
    """The targets of a bench that hold at a corner, as figure, least, greatest and unit."""
    return [target[:4] for target in TARGETS.get(bench, []) if len(target) == 4 or target[4] == corner]


def seed_table(job, out):
    """One row a target figure of the job's bench, and the seeds that crashed or printed no figure."""
    seeds = read_seeds(job, out)
    rows, faults = [], []
    for seed, (figures, fault) in seeds.items():
        if fault:
            faults.append((seed, fault))
    for figure, minimum, maximum, unit in targets(job["bench"], job["corner"]):
        row = {"run": job["title"], "bench": job["bench"], "corner": job["corner"], "figure": figure, "unit": unit,
               "minimum": minimum, "maximum": maximum, "seeds": len(seeds), "statistics": None}

        # Keep the seeds that ran and printed the figure
        values, missing = {}, []
        for seed, (figures, fault) in seeds.items():
            if fault or not math.isfinite(figures.get(figure, math.nan)):
                missing.append(seed)
            else:
                values[seed] = figures[figure]
        for seed in missing:
            if not seeds[seed][1]:
                faults.append((seed, f"printed no {figure}"))
        row["missing"] = missing

        # Judge the 3-sigma ends, and fail a row with any seed short
        if len(values) >= 2:
            row["statistics"] = seed_statistics(values, minimum, maximum)
        if not values:
            row["status"] = "missing figure"
        elif missing or row["statistics"] is None:
            row["status"] = f"not met, {len(missing)} of {len(seeds)} seeds without figure"
        else:
            row["status"] = "met" if row["statistics"].met else "not met"
        row["failed"] = bool(missing) or row["statistics"] is None
        rows.append(row)
    return rows, sorted(faults)


def shown(value):
    return f"{value:.4g}"


def three_sigma_words(statistics):
    ends = [shown(end) for end in (statistics.low, statistics.high) if end is not None]
    return " to ".join(ends)


def seed_markdown(row):
    target = target_words(row["minimum"], row["maximum"], row["unit"])
    statistics = row["statistics"]
    if statistics is None:
        return f"| {row['run']} | {row['figure']} | {target} | | | | | | {row['status']} |"
    off = statistics.off_target
    off_words = f"{len(off)} of {statistics.count}" + (f" ({', '.join(map(str, off))})" if off else "")
    return (f"| {row['run']} | {row['figure']} | {target} | {shown(statistics.mean)} | {shown(statistics.sigma)} "
            f"| {statistics.worst_seed}: {shown(statistics.worst_value)} | {three_sigma_words(statistics)} "
            f"| {off_words} | {row['status']} |")


def grouped(faults):
    """[(fault, seeds)] in the order of each fault's first seed."""
    seeds = {}
    for seed, fault in sorted(faults):
        seeds.setdefault(fault, []).append(seed)
    return list(seeds.items())


def seed_words(seeds):
    """Seed numbers with each consecutive run written as a range."""
    spans = []
    for seed in sorted(seeds):
        if spans and seed == spans[-1][1] + 1:
            spans[-1][1] = seed
        else:
            spans.append([seed, seed])
    words = [str(first) if first == last else f"{first} to {last}" for first, last in spans]
    return ("seed " if len(seeds) == 1 else "seeds ") + ", ".join(words)


SEED_HEADER = ["| Run | Figure | Target | Mean | Sigma | Worst seed | 3 sigma | Seeds off target | Status |",
               "|---|---|---|---|---|---|---|---|---|"]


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
            job["seed_rows"], job["seed_faults"] = seed_table(job, out) if job["samples"] else ([], [])
            state = "CRASHED" if job["crashed"] else f"{len(job['rows'])} rows, {job['missed']} not met"
            print(f"[{number}/{len(jobs)}] done {job['title']} in {time.time() - job['start']:.0f} s: {state}", flush=True)

            # Report the seed figures as each seeded run ends
            for row in job["seed_rows"]:
                statistics = row["statistics"]
                if statistics is None:
                    print(f"    {row['figure']}: {row['status']}", flush=True)
                    continue
                print(f"    {row['figure']}: mean {shown(statistics.mean)}, sigma {shown(statistics.sigma)}, "
                      f"worst seed {statistics.worst_seed} at {shown(statistics.worst_value)}, "
                      f"3 sigma {three_sigma_words(statistics)} against {target_words(row['minimum'], row['maximum'], row['unit'])}, "
                      f"{len(statistics.off_target)} of {statistics.count} seeds off target: {row['status']}", flush=True)
            for fault, seeds in grouped(job["seed_faults"]):
                print(f"    {seed_words(seeds)}: {fault}", flush=True)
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

    # Add the seed tables
    seed_rows = [row for job in jobs for row in job["seed_rows"]]
    faults = [(job, fault, seeds) for job in jobs for fault, seeds in grouped(job["seed_faults"])]
    if seed_rows:
        lines += ["", "## Seed tables", "",
                  "Figures read from the logs of each seed. The 3 sigma column gives the mean less 3 sigma against "
                  "a least value and the mean plus 3 sigma against a greatest value. A seed that crashed or printed "
                  "no figure fails the row.", ""]
        lines += SEED_HEADER + [seed_markdown(row) for row in seed_rows]
    if faults:
        lines += ["", "### Seeds that crashed or printed no figure", "", "| Run | Seeds | Fault |", "|---|---|---|"]
        lines += [f"| {job['title']} | {seed_words(seeds)} | {fault} |" for job, fault, seeds in faults]
    (out / "table.md").write_text("\n".join(lines) + "\n")

    # Write the seed table for the datasheet generator
    with open(out / "seeds.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "figure", "unit", "minimum", "maximum", "seeds", "with_figure", "mean",
                         "sigma", "worst_seed", "worst_value", "low", "high", "off_target", "status"])
        for row in seed_rows:
            statistics = row["statistics"]
            known = [] if statistics is None else [statistics.count, statistics.mean, statistics.sigma,
                                                   statistics.worst_seed, statistics.worst_value, statistics.low,
                                                   statistics.high, len(statistics.off_target)]
            writer.writerow([row["bench"], row["corner"], row["figure"], row["unit"], row["minimum"], row["maximum"],
                             row["seeds"], *(known or [0, "", "", "", "", "", "", ""]), row["status"]])
    return seed_rows, faults


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS") or 4))
    parser.add_argument("--out", default="build/corners")
    parser.add_argument("--only", action="append", help="run only the jobs whose label contains this text; may be repeated")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="seeds of each mismatch run, 2 or more")
    arguments = parser.parse_args()
    if arguments.seeds < 2:
        parser.error("--seeds takes 2 or more, because signoff draws no single sample and a sigma needs two")
    out = ROOT / arguments.out
    jobs = make_jobs(arguments.jobs, arguments.seeds)
    if arguments.only:
        jobs = [job for job in jobs if any(text in job["label"] for text in arguments.only)]
    print(f"{len(jobs)} runs on at most {arguments.jobs} cores, results in {out / 'table.md'}", flush=True)

    run(jobs, arguments.jobs, out)
    seed_rows, faults = write_table(jobs, out)

    # Print the seed tables
    if seed_rows:
        print("\n".join(["", "Seed tables", *SEED_HEADER, *map(seed_markdown, seed_rows), ""]), flush=True)

    # Report what failed
    crashed = [job["title"] for job in jobs if job["crashed"]]
    missed = sum(job["missed"] for job in jobs)
    short = [row for row in seed_rows if row["failed"]]
    unmet = [row for row in seed_rows if not row["failed"] and row["status"] != "met"]
    print(f"wrote {out / 'table.md'}: {missed} rows not met, {len(crashed)} runs crashed; seed tables: "
          f"{len(unmet)} figures not met, {len(short)} figures short of seeds", flush=True)
    for title in crashed:
        print(f"crashed: {title}", flush=True)
    for row in short:
        print(f"failed: {row['run']}, {row['figure']}: {row['status']}", flush=True)
    return 1 if crashed or short else 0


if __name__ == "__main__":
    sys.exit(main())
