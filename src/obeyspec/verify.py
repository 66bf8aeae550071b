# obeyspec verify: every bench of a cell, run by signoff sim

import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

FOLDER = "signoff"
NETLISTS = ["make", "netlists"]


class VerifyError(ValueError):
    pass


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise VerifyError(f"{path}: no such file") from None
    except (OSError, ValueError) as error:
        raise VerifyError(f"{path}: {error}") from None


def includes(config, path):
    named = config.get("include", [])
    named = [named] if isinstance(named, str) else named
    if not isinstance(named, list) or not all(isinstance(one, str) and one for one in named):
        raise VerifyError(f"{path}: include must be a file or a list of files")
    return named


def load(path):
    # the configuration, with the [[corner]] entries of its included files (paths from the root)
    config = read_toml(path)
    corners = []
    seen = {Path(path).resolve()}
    waiting = [(other, path) for other in includes(config, path)]
    while waiting:
        other, parent = waiting.pop(0)
        if Path(other).resolve() in seen:
            continue
        seen.add(Path(other).resolve())
        if not Path(other).is_file():
            raise VerifyError(f"{parent}: the included file {other} does not exist")
        part = read_toml(other)
        corners += part.get("corner", [])
        waiting += [(more, other) for more in includes(part, other)]
    corners += config.get("corner", [])
    return config | {"corner": corners}


def cell_names(config):
    # library.cells and the [[cell]] entries, in file order, each once
    names = list(config.get("library", {}).get("cells", []))
    names += [entry.get("name") for entry in config.get("cell", [])]
    return list(dict.fromkeys(name for name in names if isinstance(name, str) and name))


def check_cell(cell):
    # a cell names a file under signoff/, so take plain names only
    if not re.fullmatch(r"\w[\w.-]*", cell) or cell.endswith(".limits"):
        raise VerifyError(f"{cell!r} is not a cell name (letters, digits and _ . - only)")
    return cell


def find_configuration(cell, folder=FOLDER):
    # signoff/CELL.toml, else the one configuration that lists the cell, or of several the one that
    # benches it (hbt_array is benched in ref_pmu.toml)
    own = Path(folder) / f"{check_cell(cell)}.toml"
    if not Path(folder).is_dir():
        raise VerifyError(f"there is no {folder}/ folder here, so no configuration for {cell}; "
                          f"run obeyspec verify from the project root")
    if own.is_file():
        return own
    others = [path for path in sorted(Path(folder).glob("*.toml"))
              if not path.name.endswith(".limits.toml")]
    listed = {path: cell_names(read_toml(path)) for path in others}
    naming = [path for path, names in listed.items() if cell in names]
    if len(naming) > 1:
        # a shared cell, such as the array, belongs to the configuration that benches it
        benching = [path for path in naming
                    if any(entry.get("cell") == cell for entry in read_toml(path).get("bench", []))]
        naming = benching if len(benching) == 1 else naming
    if len(naming) > 1:
        raise VerifyError(f"{cell} is listed in {len(naming)} configurations "
                          f"({', '.join(map(str, naming))}), so which one is meant is unclear")
    if naming:
        return naming[0]
    known = [name for names in listed.values() for name in names]
    where = f"; the cells there are {', '.join(dict.fromkeys(known))}" if known else ""
    raise VerifyError(f"no signoff configuration for the cell {cell}: there is no {own}, and no "
                      f"configuration under {folder}/ lists {cell} in library.cells or a "
                      f"[[cell]] entry{where}")


def corner_names(config):
    return list(dict.fromkeys(str(entry["name"]) for entry in config.get("corner", [])
                              if "name" in entry))


def parse_corners(text, known, path):
    words = text.split(",")
    if not known:
        raise VerifyError(f"--corners {text!r}: {path} and its included files name no corner")
    if any(not word.strip() for word in words):
        raise VerifyError(f"--corners {text!r}: give corner names with commas between them, "
                          f"such as {','.join(known)}")
    unknown = [word for word in words if word not in known]
    if unknown:
        raise VerifyError(f"--corners {text!r}: no corner {', '.join(unknown)} in {path}; "
                          f"the known corners are {', '.join(known)}")
    twice = sorted({word for word in words if words.count(word) > 1})
    if twice:
        raise VerifyError(f"--corners {text!r}: names {', '.join(twice)} more than once")
    return words


def whole_number(option, text, what):
    # plain ASCII digits only, since int() also reads '1_0' and padded text
    if not re.fullmatch(r"-?[0-9]+", text):
        raise VerifyError(f"{option} {text!r}: give a whole number of {what}")
    return int(text)


def parse_samples(text):
    samples = whole_number("--mc", text, "Monte Carlo samples")
    if samples < 0:
        raise VerifyError(f"--mc {text}: the samples must be 0 or more")
    # signoff sim refuses a single sample, so say so before make runs
    if samples == 1:
        raise VerifyError("--mc 1: signoff sim takes 0 (which leaves the sampled rows out) "
                          "or 2 or more samples")
    return samples


def parse_seed(text):
    seed = whole_number("--seed", text, "the draw")
    if seed < 1:
        raise VerifyError(f"--seed {text}: the seed must be 1 or more")
    return seed


def benches(config, cell, path):
    names = [entry.get("name") for entry in config.get("bench", []) if entry.get("cell") == cell]
    if not names:
        raise VerifyError(f"no [[bench]] in {path} names the cell {cell}, so there is nothing "
                          f"to run")
    if not all(isinstance(name, str) and name for name in names):
        raise VerifyError(f"a [[bench]] of {cell} in {path} has no name")
    return names


def cell_settings(config, cell):
    # as signoff reads them: the [[cell]] entry laid over [library]
    settings = dict(config.get("library", {}))
    for entry in config.get("cell", []):
        if entry.get("name") == cell:
            settings.update(entry)
    return settings


def has_layout(config, cell):
    # an empty string takes the library's layout away
    return cell_settings(config, cell).get("layout") not in (None, "", [], [""])


def sim_command(path, config, cell, corners=None, samples=None, seed=None):
    """The signoff sim command of the cell's benches; None leaves an option to each row."""
    if cell != Path(path).stem and cell not in cell_names(config):
        raise VerifyError(f"{path} is not the configuration of {cell} and does not list it; "
                          f"its cells are {', '.join(cell_names(config)) or 'none'}")
    words = ["signoff", "sim", Path(path).as_posix(), *benches(config, cell, path)]
    if corners is not None:
        words += ["--corner", ",".join(corners)]
    if samples is not None:
        words += ["--samples", str(samples)]
    if seed is not None:
        words += ["--seed", str(seed)]
    if not has_layout(config, cell):
        words.append("--schematic")
    return words


def plan(cell, corners_text=None, samples_text=None, seed_text=None, folder=FOLDER):
    """Check every input and return the commands to run, make first; raises VerifyError."""
    path = find_configuration(cell, folder)
    config = load(path)
    corners = None
    if corners_text is not None:
        corners = parse_corners(corners_text, corner_names(config), path)
    samples = None if samples_text is None else parse_samples(samples_text)
    seed = None if seed_text is None else parse_seed(seed_text)
    return [build_command(config, cell), sim_command(path, config, cell, corners, samples, seed)]


def build_command(config, cell):
    """make's targets for the cell: the netlists, the GDS where it has a layout, and the
    project's own extraction where signoff reads one."""
    words = list(NETLISTS)
    if has_layout(config, cell):
        words.append("gds")
    if cell_settings(config, cell).get("extracted"):
        words.append("extracted")
    return words


def run_subprocess(words):
    return subprocess.run(words).returncode


def verify(cell, corners_text=None, samples_text=None, seed_text=None):
    build, sim = plan(cell, corners_text, samples_text, seed_text)
    print(shlex.join(build), flush=True)
    code = run_subprocess(build)
    if code != 0:
        print(f"obeyspec verify: {shlex.join(build)} failed with exit code {code}; "
              f"signoff was not run", file=sys.stderr)
        return code
    # signoff is the judge, so its output and exit code pass through unchanged
    print(shlex.join(sim), flush=True)
    return run_subprocess(sim)
