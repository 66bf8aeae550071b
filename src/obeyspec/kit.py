# The SG13G2 kit

import hashlib
import os
import re
from pathlib import Path

NAME = "ihp-sg13g2"
HBT_LIBRARY = "cornerHBT.lib"
HBT_MODELS = "sg13g2_hbt_mod.lib"

# the locked corner names against the kit's HBT sections
HBT_SECTIONS = {"typ": "hbt_typ", "fast": "hbt_bcs", "slow": "hbt_wcs"}

# the locked corners against every library of the kit, as signoff loads them
CORNER_SECTIONS = {
    "typ": {"cornerMOSlv.lib": "mos_tt", "cornerMOShv.lib": "mos_tt", "cornerRES.lib": "res_typ",
            "cornerCAP.lib": "cap_typ", "cornerHBT.lib": "hbt_typ", "cornerDIO.lib": "dio_tt"},
    "slow": {"cornerMOSlv.lib": "mos_ss", "cornerMOShv.lib": "mos_ss", "cornerRES.lib": "res_wcs",
             "cornerCAP.lib": "cap_wcs", "cornerHBT.lib": "hbt_wcs", "cornerDIO.lib": "dio_ss"},
    "fast": {"cornerMOSlv.lib": "mos_ff", "cornerMOShv.lib": "mos_ff", "cornerRES.lib": "res_bcs",
             "cornerCAP.lib": "cap_bcs", "cornerHBT.lib": "hbt_bcs", "cornerDIO.lib": "dio_ff"},
}

# compiled models that the MOS and resistor cards need
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


class KitError(ValueError):
    pass


def check_name(name):
    if name != NAME:
        raise KitError(f"kit {name!r} is not supported; obeyspec knows {NAME} only")
    return name


def root(name=NAME, environment=None):
    check_name(name)
    environment = os.environ if environment is None else environment
    pdk_root = environment.get("PDK_ROOT", "")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds "
                       f"the {NAME} kit")
    folder = Path(pdk_root) / name
    if not folder.is_dir():
        raise KitError(f"no {name} kit under PDK_ROOT ({pdk_root})")
    return folder


def models_folder(kit_root):
    return Path(kit_root) / "libs.tech" / "ngspice" / "models"


def hbt_library(kit_root):
    path = models_folder(kit_root) / HBT_LIBRARY
    if not path.is_file():
        raise KitError(f"the kit has no {HBT_LIBRARY} at {path}")
    return path


def hbt_section(kit_root, corner):
    if corner not in HBT_SECTIONS:
        raise KitError(f"unknown corner {corner!r}; the corners are "
                       f"{', '.join(HBT_SECTIONS)}")
    section = HBT_SECTIONS[corner]

    # look for the section by name, since ngspice only says so deep in its log
    text = hbt_library(kit_root).read_text(errors="replace")
    if not re.search(rf"^\.lib\s+{section}\s*$", text, re.IGNORECASE | re.MULTILINE):
        raise KitError(f"{hbt_library(kit_root)} has no section {section} "
                       f"for the corner {corner}")
    return section


def hbt_devices(kit_root):
    """The four-terminal (c b e bn) npn devices of the kit's HBT models."""
    path = models_folder(kit_root) / HBT_MODELS
    if not path.is_file():
        raise KitError(f"the kit has no {HBT_MODELS} at {path}")
    pattern = re.compile(r"^\.subckt\s+(\S+)\s+c\s+b\s+e\s+bn\s*$",
                         re.IGNORECASE | re.MULTILINE)
    return sorted(pattern.findall(path.read_text(errors="replace")))


def check_hbt_device(kit_root, device):
    known = hbt_devices(kit_root)
    if device not in known:
        raise KitError(f"the kit has no device {device!r}; its npn devices are "
                       f"{', '.join(known) or 'none'}")
    return device


def hbt_fingerprint(kit_root):
    """A SHA-256 of the HBT corner library and model file, to tell one kit release
    from another."""
    digest = hashlib.sha256()
    for path in (hbt_library(kit_root), models_folder(kit_root) / HBT_MODELS):
        digest.update(path.read_bytes())
    return digest.hexdigest()


def corner_lines(kit_root, corner):
    """The .lib lines of one locked corner, in the order signoff writes them."""
    if corner not in CORNER_SECTIONS:
        raise KitError(f"unknown corner {corner!r}; the corners are "
                       f"{', '.join(CORNER_SECTIONS)}")
    lines = []
    for library, section in CORNER_SECTIONS[corner].items():
        path = models_folder(kit_root) / library
        if not path.is_file():
            raise KitError(f"the kit has no {library} at {path}")
        lines.append(f".lib {path} {section}")
    return lines


def osdi_files(kit_root):
    folder = Path(kit_root) / "libs.tech" / "ngspice" / "osdi"
    paths = [folder / name for name in OSDI_FILES]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise KitError(f"the kit lacks the compiled models {', '.join(missing)}")
    return paths

# cap_cmim area capacitance at typ, F/m2
CAP_DENSITY = 1.5e-3
