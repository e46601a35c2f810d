#!/usr/bin/env python3
"""Long sweeps outside sign-off: swing against level, dark-to-light step and overload"""

import argparse
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "benches/sweeps.toml"
LEVELS = ["10u", "20u", "40u", "100u", "300u", "600u", "1.2m", "2m"]
STEPS = ["40u", "1.2m", "2m"]
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?=\s|$)")


def jobs(corner):
    runs = [("sweep_level", level) for level in LEVELS] + [("sweep_step", level) for level in STEPS]
    return [{"bench": bench, "ipp": level, "corner": corner, "label": f"{bench}-{corner}-{level}"} for bench, level in runs] + \
        [{"bench": "sweep_overload", "ipp": "2m", "corner": corner, "label": f"sweep_overload-{corner}-2m"}]


def command(job, out):
    return ["signoff", "sim", CONFIG, job["bench"], "--corner", job["corner"], "--at", f"ipp={job['ipp']}",
            "-j", "1", "-D", f"run={job['label']}", "--out", str(out / "runs" / job["label"])]


def read_figures(job, out):
    """Return the figures that the run's logs printed as name = number."""
    values = {}
    for log in sorted((out / "runs" / job["label"] / "spec").glob("*/*/*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                values[match[1]] = float(match[2])
    return values


def run(all_jobs, cores, out):
    (out / "logs").mkdir(parents=True, exist_ok=True)
    waiting, running = list(all_jobs), []
    started = time.time()
    while waiting or running:
        while waiting and len(running) < cores:
            job = waiting.pop(0)
            job["log"] = open(out / "logs" / f"{job['label']}.log", "w")
            job["process"] = subprocess.Popen(command(job, out), cwd=ROOT, stdout=job["log"], stderr=subprocess.STDOUT)
            running.append(job)
            print(f"start {job['label']}", flush=True)
        time.sleep(5)
        for job in list(running):
            if job["process"].poll() is None:
                continue
            running.remove(job)
            job["log"].close()
            text = (out / "logs" / f"{job['label']}.log").read_text(errors="replace")
            job["crashed"] = job["process"].returncode != 0 or "Traceback" in text or " exited with " in text
            job["figures"] = read_figures(job, out)
            print(f"done {job['label']} after {(time.time() - started) / 60:.1f} min"
                  + (": CRASHED" if job["crashed"] else f": {len(job['figures'])} figures"), flush=True)


def write_table(all_jobs, out):
    columns = ["swing_mv", "eye_pct", "mean_mv", "settle_ns", "in_peak_v", "vagc_end_v", "gate_peak_lv_v", "gate_peak_hv_v"]
    lines = ["# gulrx sweeps on transistors", "", f"Runs of `{CONFIG}` by `signoff sim`, one a bench, corner and level. "
             "A crashed run is listed as it came out; an empty cell was not printed by that run.", "",
             "| Run | Level (p-p) | " + " | ".join(columns) + " |", "|---|---|" + "---|" * len(columns)]
    for job in all_jobs:
        if job.get("crashed", True):
            lines.append(f"| {job['bench']} {job['corner']} | {job['ipp']} | crashed, see logs/{job['label']}.log |" + " |" * (len(columns) - 1))
            continue
        cells = [f"{job['figures'][name]:.4g}" if name in job["figures"] else "" for name in columns]
        lines.append(f"| {job['bench']} {job['corner']} | {job['ipp']} | " + " | ".join(cells) + " |")
    (out / "table.md").write_text("\n".join(lines) + "\n")
    print(f"wrote {out / 'table.md'}", flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--out", default="build/sweeps")
    parser.add_argument("--only", help="run only the jobs whose label contains this text")
    parser.add_argument("--table-only", action="store_true", help="write the table from the runs already in the folder")
    arguments = parser.parse_args()
    out = ROOT / arguments.out
    all_jobs = jobs(arguments.corner)
    if arguments.only:
        all_jobs = [job for job in all_jobs if arguments.only in job["label"]]
    print(f"{len(all_jobs)} sweep runs at {arguments.corner} on at most {arguments.jobs} cores", flush=True)
    if arguments.table_only:
        for job in all_jobs:
            job["figures"] = read_figures(job, out)
            job["crashed"] = not job["figures"]
    else:
        run(all_jobs, arguments.jobs, out)
    write_table(all_jobs, out)
    crashed = [job["label"] for job in all_jobs if job["crashed"]]
    for label in crashed:
        print(f"crashed: {label}", flush=True)
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
