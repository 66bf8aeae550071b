# Figures of the benches before a change of the decks

import subprocess
import sys
import tempfile
from pathlib import Path

from obeyspec import kit, loop, ngspice

CELLS = ("ref_pmu", "ref_sensor")
# (bench, corner, temperature, supply, parameters): the walk's end moved at -40 C, so the
# benches that walk are held there; tc has no walk and runs at its row's corner
CONDITIONS = (("op", "slow", -40, 3.0, ""), ("tc", "typ", 27, 3.3, ""),
              ("psrr", "slow", -40, 3.0, ""), ("line", "slow", -40, 3.0, ""),
              ("noise", "slow", -40, 3.0, ""), ("loop", "slow", -40, 3.0, ""),
              ("startup", "slow", -40, 3.0, "ramp=1u hold=1"))


def header(name, corner, temp, vdd, params):
    return "\n".join([f"* {name}"] + kit.corner_lines(kit.root(), corner)
                     + [f".temp {temp}", f".param vdd={vdd} {params}".rstrip(), ""])


def figures(cell, bench, deck, netlist, corner, temp, vdd, params, folder):
    """The figures that one run of a deck prints, as signoff reads them."""
    name = f"{cell}_{bench}"
    osdi = kit.osdi_files(kit.root())
    if bench == "loop":
        run = Path(folder) / name
        run.mkdir(parents=True, exist_ok=True)
        (run / "cells.spice").write_text(netlist)
        (run / "header.spice").write_text(header(name, corner, temp, vdd, params))
        lines = loop.measure(cell, deck, run / "cells.spice", run / "header.spice", run,
                             osdi=osdi)
        return {key.strip(): float(value) for key, _, value in
                (line.partition("=") for line in lines if not line.startswith("loop:"))}
    body = deck.split("\n", 1)[1]
    text = header(name, corner, temp, vdd, params) + netlist + "\n" + body
    return ngspice.run(text, folder, name=f"{name}.cir", osdi=osdi)


def main(argv):
    """python tests/cases/bench_figures.py REV OUT: run the decks of commit REV at CONDITIONS
    on build/netlist (make netlists first), as signoff runs a deck on a schematic, and write
    their figures to OUT, which tests/test_bench_repair.py holds the committed decks to."""
    revision, out = argv
    root = Path(__file__).resolve().parents[2]
    lines = [f"# written by python tests/cases/bench_figures.py {revision} {out}: each bench's "
             f"figures at one condition on the schematic, from the decks of commit {revision}",
             ""]
    with tempfile.TemporaryDirectory() as folder:
        for cell in CELLS:
            netlist = (root / "build" / "netlist" / f"{cell}.spice").read_text()
            for bench, corner, temp, vdd, params in CONDITIONS:
                deck = subprocess.run(["git", "show", f"{revision}:benches/{cell}/{bench}.sp"],
                                      cwd=root, capture_output=True, text=True, check=True).stdout
                values = figures(cell, bench, deck, netlist, corner, temp, vdd, params, folder)
                print(f"{cell} {bench} at {corner}, {temp} C, {vdd} V: {values}", flush=True)
                lines += [f"[{cell}.{bench}]", f'corner = "{corner}"', f"temp = {temp}",
                          f"vdd = {vdd}", f'params = "{params}"']
                lines += [f"{key} = {value!r}" for key, value in sorted(values.items())]
                lines.append("")
    Path(out).write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
