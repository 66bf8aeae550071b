# Robustness study of the small-signal benches

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

BENCHES = ("op", "tc", "psrr", "line", "noise", "loop")
# the figure whose presence marks a run that gave one, by bench
FIGURES = {"op": "vref", "tc": "tc_ppm", "psrr": "psrr_db", "line": "line_mv_per_v",
           "noise": "vn_uvrms", "loop": "loop_gain_db"}
CORNERS = ("typ", "slow", "fast")
# (vref in V, supply-current row in uA): vref 0.45 to 0.75 V and rows of 5 to 15 uA, with the
# held-out pair (0.55 V, 12 uA) and (0.65 V, 9 uA) of the issue that asked for the study
SPECS = ((0.45, 6), (0.45, 9), (0.45, 12), (0.50, 9), (0.50, 12), (0.50, 15), (0.55, 5),
         (0.55, 12), (0.60, 8), (0.65, 9), (0.65, 14), (0.70, 7), (0.75, 10), (0.75, 15))
CELLS = ("hbt_array", "ref_pmu_res", "ref_pmu")
UNFINISHED = "not finished: the study was stopped before this design's runs ended"
LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+) (?P<where>(?:\w+=\S+ ?)+): (?P<rest>.*)$")


class StudyError(RuntimeError):
    pass


def spec_text(base, vref, supply_ua):
    """pmu's specification with vref and the supply-current row's limit replaced."""
    text, count = re.subn(r"^vref = [0-9.]+$", f"vref = {vref:g}", base, flags=re.M)
    if count != 1:
        raise StudyError("the specification has no single line 'vref = ...'")
    text, count = re.subn(r"(supply_current_ua = \{ max = )[0-9.]+", rf"\g<1>{supply_ua:g}",
                          text)
    if count != 1:
        raise StudyError("the specification has no single supply_current_ua row with a max")
    return text


def ends(spec):
    """The temperature and supply ends of a specification, as signoff sim's --at values."""
    data = tomllib.loads(spec)
    try:
        temps = (data["temperature"]["min"], data["temperature"]["max"])
        supplies = (data["supply"]["min"], data["supply"]["max"])
    except KeyError as error:
        raise StudyError(f"the specification lacks {error.args[0]!r}") from None
    return ",".join(f"{value:g}" for value in temps), ",".join(f"{value:g}" for value in supplies)


def parse(stdout, temps, supplies):
    """Every run that signoff sim should have made, as a dict by (bench, corner, temp, vdd)
    of the figure (a float) or the reason for none (a str). A line that names a run but
    cannot be read fails; a run with no line at all is a miss."""
    runs = {}
    for line in stdout.splitlines():
        match = LINE.match(line.strip())
        if not match or match["bench"] not in BENCHES:
            continue
        where = dict(pair.split("=", 1) for pair in match["where"].split())
        try:
            key = (match["bench"], match["corner"], float(where["temp"]), float(where["vdd"]))
        except (KeyError, ValueError):
            raise StudyError(f"a run without a temperature and supply: {line!r}") from None
        figures = {}
        for part in match["rest"].split(", "):
            name, _, value = part.partition("=")
            if name.isidentifier() and value:
                try:
                    figures[name] = float(value)
                except ValueError:
                    raise StudyError(f"a figure that is no number: {line!r}") from None
        figure = figures.get(FIGURES[match["bench"]])
        runs[key] = figure if figure is not None else match["rest"].strip()
    expected = [(bench, corner, float(temp), float(vdd)) for bench in BENCHES
                for corner in CORNERS for temp in temps.split(",") for vdd in supplies.split(",")]
    return {key: runs.get(key, "signoff sim printed no line for this run") for key in expected}


def cause(folder, bench, corner, temp, vdd):
    """The first line of a run's logs that says why it gave no figure, or ''."""
    run = folder / bench / f"{corner}_temp_{float(temp)}_vdd_{float(vdd)}"
    lines = []
    for log in sorted(run.glob("*.log")) if run.is_dir() else ():
        lines += log.read_text(errors="replace").splitlines()
    for pattern in ("no figure is printed", "rror", "failed", "aborted"):
        found = next((line.strip() for line in lines if pattern in line), None)
        if found:
            return found
    return ""


def project(root, repository):
    """A scratch project at root for a design sized there: the configuration, xschem's set-up
    and the environment's Python, as the repository has them."""
    (root / "signoff").mkdir(parents=True, exist_ok=True)
    for name in ("ref_pmu.toml", "ref_pmu.limits.toml"):
        shutil.copy(repository / "signoff" / name, root / "signoff" / name)
    shutil.copy(repository / "xschem" / "xschemrc", root / "xschem" / "xschemrc")
    if not (root / ".venv").exists():
        (root / ".venv").symlink_to(repository / ".venv")


def netlists(root):
    """Every cell's netlist, as make netlists draws it."""
    home = root / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    (root / "build" / "netlist").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, XSCHEM_USER_LIBRARY_PATH=str(root / "xschem"), HOME=str(home))
    for cell in CELLS:
        subprocess.run(["xschem", "--rcfile", "xschem/xschemrc", "-n", "-s", "-q", "-x", "--tcl",
                        "set top_is_subckt 1", "-o", "build/netlist", "-N", f"{cell}.spice",
                        f"xschem/{cell}/{cell}.sch"], cwd=root, env=environment,
                       capture_output=True, text=True, timeout=300)
        path = root / "build" / "netlist" / f"{cell}.spice"
        if not path.is_file() or "IS MISSING" in path.read_text():
            raise StudyError(f"xschem drew no sound netlist of {cell} under {root}")


def simulate(root, temps, supplies, schematic, out):
    """signoff sim of the benches on one core; its output, which also holds missed rows."""
    words = ["signoff", "sim", "signoff/ref_pmu.toml", *BENCHES, "--samples", "0",
             "--corner", ",".join(CORNERS), "--at", f"temp={temps}", "--at", f"vdd={supplies}",
             "-j", "1", "--out", str(out)]
    if schematic:
        words.append("--schematic")
    run = subprocess.run(words, cwd=root, capture_output=True, text=True)
    if run.returncode not in (0, 1):
        raise StudyError(f"signoff sim under {root} exited {run.returncode}\n{run.stderr[-2000:]}")
    return run.stdout


def design(job):
    """One design of the study: sized, drawn and simulated in its own folder."""
    name, repository, out, vref, supply_ua, only_kept = job
    root = out / name
    started = time.monotonic()
    if only_kept and not kept(root):
        return name, vref, supply_ua, UNFINISHED, {}, 0.0
    if kept(root):
        text = (root / "spec.toml").read_text()
        temps, supplies = ends(text)
        runs = parse((root / "sim.txt").read_text(), temps, supplies)
        return name, vref, supply_ua, sizing_words((root / "size.log").read_text()), \
            with_causes(runs, root / "sim" / "spec"), kept(root)
    if root.exists():
        shutil.rmtree(root)
    root.mkdir(parents=True)
    text = spec_text((repository / "specs" / "pmu.toml").read_text(), vref, supply_ua)
    spec = root / "spec.toml"
    spec.write_text(text)
    sizing = subprocess.run([sys.executable, "-m", "obeyspec", "size", "ref", "--spec", str(spec),
                             "--ratio", "8", "--allow-miss", "--out", str(root)],
                            cwd=repository, capture_output=True, text=True)
    (root / "size.log").write_text(sizing.stdout + sizing.stderr)
    if not (root / "benches" / "ref_pmu" / "op.sp").is_file():
        return name, vref, supply_ua, f"size ref wrote no benches (exit {sizing.returncode})", {}, \
            time.monotonic() - started
    project(root, repository)
    netlists(root)
    temps, supplies = ends(text)
    stdout = simulate(root, temps, supplies, True, root / "sim")
    (root / "sim.txt").write_text(stdout)
    runs = parse(stdout, temps, supplies)
    return name, vref, supply_ua, sizing_words(sizing.stdout), \
        with_causes(runs, root / "sim" / "spec"), time.monotonic() - started


def sizing_words(output):
    """What size ref's output says of its binding rows, since --allow-miss exits 0 either way."""
    return "sized" if "every figure meets its binding target" in output else "sized with misses"


def kept(folder):
    """The time of a design that an earlier run of the study finished (from its specification
    to signoff's output), or None; a run that stopped part way is done again."""
    first, last = folder / "spec.toml", folder / "sim.txt"
    if not (first.is_file() and last.is_file()):
        return None
    return last.stat().st_mtime - first.stat().st_mtime


def with_causes(runs, folder):
    """The runs, each miss with the cause that its logs give beside signoff's words."""
    found = {}
    for key, value in runs.items():
        if isinstance(value, float):
            found[key] = value
        else:
            found[key] = "; ".join(part for part in (value, cause(folder, *key)) if part)
    return found


def extracted(job):
    """ref_pmu's extracted netlist, in the repository's own build."""
    name, repository, out, _, _, only_kept = job
    started = time.monotonic()
    if only_kept and not kept(out / name):
        return name, 0.6, 15, UNFINISHED, {}, 0.0
    netlist = repository / "build" / "extracted" / "ref_pmu_reduced.spice"
    if not netlist.is_file():
        raise StudyError(f"{netlist} is missing; run make extracted first")
    text = (repository / "specs" / "pmu.toml").read_text()
    temps, supplies = ends(text)
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    took = kept(folder)
    if took is None:
        (folder / "spec.toml").write_text(text)
        (folder / "sim.txt").write_text(simulate(repository, temps, supplies, False,
                                                 folder / "sim"))
        took = time.monotonic() - started
    runs = parse((folder / "sim.txt").read_text(), temps, supplies)
    return name, 0.6, 15, "pmu after extraction", with_causes(runs, folder / "sim" / "spec"), \
        took


def write(out, results, seconds, jobs, ran=True):
    rows = []
    for name, vref, supply_ua, sized, runs, took in results:
        for (bench, corner, temp, vdd), value in runs.items():
            rows.append(dict(design=name, vref_v=vref, supply_ua=supply_ua, bench=bench,
                             corner=corner, temp_c=temp, vdd_v=vdd,
                             figure="" if isinstance(value, str) else f"{value:.6g}",
                             cause=value if isinstance(value, str) else ""))
    with open(out / "runs.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]) if rows else ["design"])
        writer.writeheader()
        writer.writerows(rows)
    lines = [f"<!-- written by python -m obeyspec.robustness (make study-robustness); run it "
             f"again rather than editing this file -->",
             "# Robustness of the small-signal benches", "",
             f"{len(results)} designs and {len(rows)} runs. Each design's own time, from its "
             f"specification to signoff's output, adds up to "
             f"{sum(result[5] for result in results):.0f} s, one design a core. "
             + (f"The last run of the study took {seconds:.0f} s on {jobs} cores "
                f"({time.strftime('%Y-%m-%d')}) and took over the designs that an earlier run "
                f"had finished." if ran else
                f"This table was written on {time.strftime('%Y-%m-%d')} from the designs that "
                f"earlier runs of the study finished, and nothing was run for it."), "",
             "| Design | vref (V) | Supply row (uA) | Sizing | Runs with a figure | Time (s) |",
             "|---|---|---|---|---|---|"]
    for name, vref, supply_ua, sized, runs, took in results:
        good = sum(isinstance(value, float) for value in runs.values())
        lines.append(f"| {name} | {vref:g} | {supply_ua:g} | {sized} | {good} of {len(runs)} "
                     f"| {took:.0f} |")
    lines += ["", "Runs that gave a figure, over the designs, by bench and condition:", "",
              "| Bench | Corner | Temperature (C) | Supply (V) | With a figure |",
              "|---|---|---|---|---|"]
    keys = sorted({(row["bench"], row["corner"], row["temp_c"], row["vdd_v"]) for row in rows},
                  key=lambda key: (BENCHES.index(key[0]), CORNERS.index(key[1]), key[2], key[3]))
    for key in keys:
        chosen = [row for row in rows if (row["bench"], row["corner"], row["temp_c"],
                                          row["vdd_v"]) == key]
        good = sum(bool(row["figure"]) for row in chosen)
        lines.append(f"| {key[0]} | {key[1]} | {key[2]:g} | {key[3]:g} | {good} of {len(chosen)} |")
    misses = [row for row in rows if not row["figure"]]
    lines += ["", f"Misses: {len(misses)}.", ""]
    if misses:
        lines += ["| Design | Bench | Corner | Temperature (C) | Supply (V) | Cause |",
                  "|---|---|---|---|---|---|"]
        lines += [f"| {row['design']} | {row['bench']} | {row['corner']} | {row['temp_c']:g} | "
                  f"{row['vdd_v']:g} | {row['cause'].replace('|', '/')} |" for row in misses]
    (out / "table.md").write_text("\n".join(lines) + "\n")


def main(argv=None):
    """Size every specification of SPECS, run the benches on each schematic and on ref_pmu's
    extracted netlist (make extracted first), and write OUT/runs.csv and OUT/table.md. A
    study, not a check: it exits 0 with misses, and 1 only when a step could not run."""
    parser = argparse.ArgumentParser(prog="python -m obeyspec.robustness")
    parser.add_argument("out", type=Path)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--kept", action="store_true",
                        help="write the table from the designs that an earlier run finished, "
                             "and run nothing")
    arguments = parser.parse_args(argv)
    repository = Path.cwd()
    out = arguments.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    jobs = [(f"v{int(round(vref * 100)):03d}_i{supply_ua:02d}", repository, out, vref, supply_ua,
             arguments.kept) for vref, supply_ua in SPECS]
    started = time.monotonic()
    try:
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            pending = [pool.submit(extracted, ("pmu_extracted", repository, out, None, None,
                                               arguments.kept))]
            pending += [pool.submit(design, job) for job in jobs]
            results = []
            for future in pending:
                results.append(future.result())
                name, _, _, sized, runs, took = results[-1]
                good = sum(isinstance(value, float) for value in runs.values())
                print(f"robustness: {name}, {sized}, {good} of {len(runs)} runs with a figure, "
                      f"{took:.0f} s", flush=True)
    except (StudyError, OSError, subprocess.SubprocessError) as error:
        print(f"robustness: {error}", file=sys.stderr)
        return 1
    write(out, results, time.monotonic() - started, arguments.jobs, ran=not arguments.kept)
    misses = sum(isinstance(value, str) for result in results for value in result[4].values())
    print(f"robustness: {len(results)} designs, {misses} runs without a figure; see "
          f"{out / 'table.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
