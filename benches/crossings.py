import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gotif.corners import rewrite

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "gotif.toml"
LIMITS = ROOT / "signoff" / "gotif.limits.toml"
OUT = ROOT / "build" / "crossings"
BENCHES = ("tuning", "if_response", "calibration", "reception")

# the supply crossings widen the ring's spread most; the passive crossings pair each
# transistor corner with the other passive corner and the iref that it brings
SUPPLY = {"ss_cold_1v32": ("ss_cold", 1.32), "ff_hot_1v08": ("ff_hot", 1.08)}
PASSIVE = {"ss_cold_bcs": ("ss_cold", "bcs"), "ss_hot_bcs": ("ss_hot", "bcs"),
           "ff_cold_wcs": ("ff_cold", "wcs"), "ff_hot_wcs": ("ff_hot", "wcs")}


def corners():
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def benches():
    return {bench["name"]: bench for bench in tomllib.loads(CONFIG.read_text())["bench"]}


def reference(table, temp, passives):
    """iref of the locked corner with this temperature and resistor corner."""
    found = [corner["params"]["iref"] for corner in table.values()
             if corner.get("res") == passives and corner["temp"] == temp]
    if len(found) != 1:
        raise SystemExit(f"{len(found)} locked corners at {temp} C with {passives} resistors")
    return found[0]


def figures(code, text, bench):
    """The figures that signoff sim or a bench prints, or the last line of a failed run."""
    if code:
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        named = [line for line in lines if line.startswith(f"{bench} ")]
        return (named or lines or ["no output"])[-1]
    lines = [line for line in text.splitlines() if re.match(r"^\w+ = \S+$", line) or line.startswith(f"{bench} ")]
    return "; ".join(line.strip() for line in lines)


def signoff_sim(bench, corner, out, vdd=None):
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    if vdd is not None:
        command += ["--at", f"vdd={vdd}"]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(run.stdout + run.stderr)
    return run.returncode, figures(run.returncode, run.stdout, bench)


def rerun(bench, base, folder, corner, passives, iref):
    """The base run of BENCH again in FOLDER, with the passive corner and iref changed."""
    source = base / "spec" / bench / corner
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # the deck's own inputs, such as the compiled logic of a co-simulation, come along
    for item in source.iterdir():
        if item.is_file() and item.suffix not in (".log", ".txt", ".dat", ".cmd"):
            shutil.copy(item, folder)
    env = dict(os.environ, HOME=str(base / "spice"), SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=folder.name,
               SIGNOFF_VDD=str(corner_table[corner]["vdd"]), SIGNOFF_TEMP=str(corner_table[corner]["temp"]),
               SIGNOFF_PROCESS=corner_table[corner]["process"], SIGNOFF_SEED="1", SIGNOFF_IREF=str(iref))
    settings = bench_table[bench]
    if "command" in settings:
        header = rewrite((source / "header.spice").read_text(), passives=passives, iref=iref)
        (folder / "header.spice").write_text(header)
        env.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"))
        run = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", settings["command"]], cwd=ROOT, env=env,
                             capture_output=True, text=True)
        log = run.stdout + run.stderr
    else:
        (folder / "run.sp").write_text(rewrite((source / "run.sp").read_text(), passives=passives, iref=iref, deck=True))
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
        log = run.stdout + run.stderr
        (folder / "run.log").write_text(log)
        if run.returncode == 0 and "post" in settings:
            run = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", settings["post"]], cwd=ROOT, env=env,
                                 capture_output=True, text=True)
            log += run.stdout + run.stderr
    (folder / "crossing.log").write_text(log)
    return run.returncode, figures(run.returncode, log, bench)


def job(bench, name):
    if name in SUPPLY:
        corner, vdd = SUPPLY[name]
        return signoff_sim(bench, corner, OUT / bench / name, vdd)
    corner, passives = PASSIVE[name]
    base = OUT / bench / f"base_{corner}"
    code = 0 if reuse and (base / "spec" / bench / corner).is_dir() else signoff_sim(bench, corner, base)[0]
    if code:
        return code, f"base run at {corner} failed, see {base}.log"
    iref = reference(corner_table, corner_table[corner]["temp"], passives)
    return rerun(bench, base, OUT / bench / name, corner, passives, iref)


reuse = False
corner_table = corners()
bench_table = benches()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("benches", nargs="*", default=BENCHES)
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--reuse", action="store_true", help="keep the base runs of an earlier call")
    parser.add_argument("--only", nargs="*", default=[*SUPPLY, *PASSIVE], help="crossings to run")
    options = parser.parse_args()
    global reuse
    reuse = options.reuse
    names = options.only
    work = [(bench, name) for bench in options.benches for name in names]
    with ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(lambda item: job(*item), work))

    lines = []
    for (bench, name), (code, text) in zip(work, results):
        lines.append(f"{bench} {name} exit {code}: {text}")
    summary = "\n".join(lines) + "\n"
    (OUT / f"summary_{'_'.join(options.benches)}.txt").write_text(summary)
    print(summary, end="")
    sys.exit(int(any(code for code, _ in results)))


if __name__ == "__main__":
    main()
