# Extraction and solver study of ref_pmu

import argparse
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from obeyspec import reduce

BENCHES = ("op", "tc", "psrr", "startup", "line", "noise", "loop", "startup_sweep")
CONDITION = ("--corner", "slow", "--at", "vdd=3.0", "--at", "temp=125", "--samples", "0")
HELD = ("--at", "ramp=1u", "--at", "hold=1")
SOLVERS = ("default", "klu", "committed")


def with_solver(deck, solver):
    """The bench's deck with every analysis on one solver: KLU from the start of the control
    block, or the default solver with any KLU line taken out; committed leaves it as it is."""
    if solver == "committed":
        return deck
    kept = [line for line in deck.split("\n") if line.strip().lower() != "option klu"]
    if solver == "default":
        return "\n".join(kept)
    index = next((i for i, line in enumerate(kept) if line.strip().lower() == ".control"), None)
    if index is None:
        raise ValueError("the deck has no .control block")
    return "\n".join(kept[:index + 1] + ["option klu"] + kept[index + 1:])


def configuration(base, netlist, benches, solver, folder):
    """A copy of the cell's configuration that simulates netlist (None for the schematic) with
    the benches' decks on one solver, without its rebuilt views."""
    text = re.sub(r"\n\[\[rebuilt\]\]\n(?:[^\[\n][^\n]*\n)*", "\n", base.read_text())
    if netlist:
        text = re.sub(r'^extracted = ".*"$', f'extracted = "{netlist}"', text, flags=re.M)
    for bench in benches:
        deck = Path("benches/ref_pmu") / f"{bench}.sp"
        copy = folder / "benches" / solver / f"{bench}.sp"
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text(with_solver(deck.read_text(), solver))
        text = text.replace(str(deck), str(copy))
    path = folder / f"{Path(netlist or 'schematic').stem}_{solver}.toml"
    path.write_text(text)
    return path


def seconds(run):
    """A run's time from its folder: the command file of the deck or of the command bench is
    written at its start, the log last."""
    logs = sorted(run.glob("*.log"), key=lambda path: path.stat().st_mtime)
    started = [path for path in (run / "run.log.cmd", run / "command.log.cmd") if path.exists()]
    if not logs or not started:
        return None
    return logs[-1].stat().st_mtime - started[0].stat().st_mtime


def simulate(job):
    name, config, bench, schematic, out = job
    words = ["signoff", "sim", str(config), bench, "-j", "1", *CONDITION, "--out", str(out)]
    words += [*HELD] if bench == "startup" else []
    words += ["--schematic"] if schematic else []
    result = subprocess.run(words, capture_output=True, text=True)
    (out.parent / f"{out.name}.out").write_text(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith(f"{bench} slow") and ":" in line:
            for pair in line.split(":", 1)[1].split(","):
                key, _, value = pair.strip().partition("=")
                if re.fullmatch(r"[a-z_]+", key) and value:
                    figures[key] = value
            if not figures:
                figures["failed"] = line.split(":", 1)[1].strip()[:60]
    runs = [path for path in (out / "spec" / bench).glob("*") if path.is_dir()]
    took = seconds(runs[0]) if len(runs) == 1 else None
    print(f"{name} {bench}: {figures or 'no figure'}"
          + (f", {took:.1f} s" if took is not None else ""), flush=True)
    return name, bench, figures, took, result.returncode


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m obeyspec.extraction_study")
    parser.add_argument("--raw", default="build/extracted/ref_pmu.spice")
    parser.add_argument("--schematic-netlist", default="build/netlist/ref_pmu.spice")
    parser.add_argument("--reductions", default="0:0,10:0.1f,10:1f,100:0.1f",
                        help="OHMS:FARADS pairs, with commas between them")
    parser.add_argument("--folder", default="build/study/extraction")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/study/extraction/values.csv")
    arguments = parser.parse_args(arguments)
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    base = Path("signoff/ref_pmu.toml")

    # reduce the raw extraction at each pair of thresholds
    raw, schematic = Path(arguments.raw).read_text(), Path(arguments.schematic_netlist).read_text()
    netlists = {"schematic": None, "rc": arguments.raw}
    for pair in arguments.reductions.split(","):
        ohms, farads = pair.split(":")
        text, counts = reduce.reduce(raw, schematic, "ref_pmu", reduce.number(ohms, "OHMS"),
                                     reduce.number(farads, "FARADS"))
        path = folder / f"reduced_{ohms}_{farads}.spice"
        path.write_text(text)
        netlists[f"reduced {ohms} ohm {farads}F"] = str(path)
        print(f"reduced {ohms} ohm {farads}F: {counts['resistors']} resistors, "
              f"{counts['couplings']} couplings, {counts['capacitors']} capacitors", flush=True)

    # every bench on every netlist with both solvers, one run each
    jobs = []
    for name, netlist in netlists.items():
        for solver in SOLVERS:
            config = configuration(base, netlist, BENCHES, solver, folder)
            # only the start-up deck holds a solver of its own
            for bench in BENCHES if solver != "committed" else ("startup",):
                out = folder / "runs" / f"{Path(config).stem}_{bench}"
                jobs.append((f"{name}, {solver}", config, bench, netlist is None, out))
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(simulate, jobs))

    # one row for each run
    with open(arguments.out, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["netlist", "bench", "figures", "seconds", "exit"])
        for name, bench, figures, took, code in results:
            writer.writerow([name, bench, " ".join(f"{k}={v}" for k, v in figures.items()),
                             "" if took is None else f"{took:.1f}", code])
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
