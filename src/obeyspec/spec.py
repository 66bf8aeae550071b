# Specification files

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from obeyspec import kit

CELL_NAME = re.compile(r"[a-z][a-z0-9_]*")
RAMP = re.compile(r"([0-9]+\.?[0-9]*|\.[0-9]+)([fpnum])")

TOP_KEYS = ("name", "block", "kit", "vref", "limits", "supply", "temperature", "rows")
OPTIONAL_TOP_KEYS = ("stretch",)
RANGE_KEYS = ("min", "nominal", "max")
ROW_KEYS = {
    "tc_ppm_per_c": ("max",),
    "spread_3sigma_pct": ("max",),
    "supply_current_ua": ("max", "vdd", "temp"),
    "psrr_db": ("min", "frequency_hz", "output_capacitor"),
    "startup_us": ("max", "band_pct", "ramps"),
}
STRETCH_KEYS = {
    "noise_uvrms": ("max", "band_hz"),
    "area_mm2": ("max",),
    "startup_us": ROW_KEYS["startup_us"],
}
# rows that may stand in the stretch table instead, as a goal rather than a binding row
MOVABLE_ROWS = ("startup_us",)


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Spec:
    path: Path
    name: str
    block: str
    kit: str
    vref: float
    limits: str
    vdd_min: float
    vdd_nominal: float
    vdd_max: float
    temp_min: float
    temp_nominal: float
    temp_max: float
    tc_ppm_per_c_max: float
    spread_3sigma_pct_max: float
    supply_current_ua_max: float
    supply_current_vdd: float
    supply_current_temp: float
    psrr_db_min: float
    psrr_frequency_hz: float
    psrr_output_capacitor: bool
    startup_us_max: float
    startup_band_pct: float
    startup_ramps: tuple
    noise_uvrms_max: float | None
    noise_band_hz: tuple | None
    area_mm2_max: float | None
    startup_stretch: bool = False


# ---------------------------------------------------------------- readers

def _dotted(prefix, key):
    return f"{prefix}.{key}" if prefix else key


def _describe(value):
    if isinstance(value, bool):
        return f"the bool {str(value).lower()}"
    if isinstance(value, str):
        return f"the string {value!r}"
    if isinstance(value, dict):
        return "a table"
    if isinstance(value, list):
        return "an array"
    return f"{value!r}"


def _table(where, data, prefix, required, optional=()):
    """The table at prefix, refused when it is no table, lacks a key or holds another."""
    if not isinstance(data, dict):
        raise SpecError(f"{where}: {prefix or 'the file'} must be a table, "
                        f"not {_describe(data)}")
    for key in data:
        if key not in required and key not in optional:
            raise SpecError(f"{where}: {_dotted(prefix, key)} is not a known key")
    for key in required:
        if key not in data:
            raise SpecError(f"{where}: {_dotted(prefix, key)} is missing")
    return data


def _number(where, value, key):
    # bool is a subclass of int, so it is refused first
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{where}: {key} must be a number, not {_describe(value)}")
    if not math.isfinite(value):
        raise SpecError(f"{where}: {key} must be a finite number, not {value!r}")
    return float(value)


def _positive(where, value, key):
    number = _number(where, value, key)
    if not number > 0:
        raise SpecError(f"{where}: {key} must be above 0, not {value!r}")
    return number


def _text(where, value, key):
    if not isinstance(value, str):
        raise SpecError(f"{where}: {key} must be a string, not {_describe(value)}")
    if not value.strip():
        raise SpecError(f"{where}: {key} must not be empty")
    return value


def _flag(where, value, key):
    if not isinstance(value, bool):
        raise SpecError(f"{where}: {key} must be true or false, not {_describe(value)}")
    return value


def _range(where, table, prefix):
    """min, nominal and max of a table, in that order, each at or below the next."""
    low, middle, high = (_number(where, table[key], f"{prefix}.{key}") for key in RANGE_KEYS)
    if low > middle:
        raise SpecError(f"{where}: {prefix}.min ({low:g}) lies above "
                        f"{prefix}.nominal ({middle:g})")
    if middle > high:
        raise SpecError(f"{where}: {prefix}.nominal ({middle:g}) lies above "
                        f"{prefix}.max ({high:g})")
    return low, middle, high


def _inside(where, value, key, low, high, prefix):
    if not low <= value <= high:
        raise SpecError(f"{where}: {key} ({value:g}) lies outside {prefix}.min to "
                        f"{prefix}.max ({low:g} to {high:g})")
    return value


def _ramps(where, value, key):
    if not isinstance(value, list) or not value:
        raise SpecError(f"{where}: {key} must be a non-empty array of times such as "
                        f"\"1u\", not {_describe(value)}")
    for index, ramp in enumerate(value):
        match = RAMP.fullmatch(ramp) if isinstance(ramp, str) else None
        if not match or not float(match.group(1)) > 0:
            raise SpecError(f"{where}: {key}[{index}] must be a time above 0 with a "
                            f"suffix f, p, n, u or m, such as \"1u\" or \"1m\", "
                            f"not {_describe(ramp)}")
    return tuple(value)


def _band(where, value, key):
    if not isinstance(value, list) or len(value) != 2:
        raise SpecError(f"{where}: {key} must be an array of two frequencies, "
                        f"not {_describe(value)}")
    low = _positive(where, value[0], f"{key}[0]")
    high = _number(where, value[1], f"{key}[1]")
    if not low < high:
        raise SpecError(f"{where}: {key} runs from {low:g} to {high:g} Hz; its low end "
                        "must lie below its high end")
    return low, high


def _kit(where, value):
    name = _text(where, value, "kit")
    try:
        return kit.check_name(name)
    except kit.KitError as error:
        raise SpecError(f"{where}: kit: {error}") from None


# ---------------------------------------------------------------- checks

def check(data, path="the specification"):
    """A Spec from a parsed specification; SpecError names the file and the key."""
    where = str(path)
    top = _table(where, data, "", TOP_KEYS, OPTIONAL_TOP_KEYS)

    name = _text(where, top["name"], "name")
    if not CELL_NAME.fullmatch(name):
        raise SpecError(f"{where}: name {name!r} is not a cell name (lower case "
                        "letters, digits and underscores, starting with a letter)")
    block = _text(where, top["block"], "block")
    kit_name = _kit(where, top["kit"])
    limits = _text(where, top["limits"], "limits")

    supply = _table(where, top["supply"], "supply", RANGE_KEYS)
    vdd_min, vdd_nominal, vdd_max = _range(where, supply, "supply")
    temperature = _table(where, top["temperature"], "temperature", RANGE_KEYS)
    temp_min, temp_nominal, temp_max = _range(where, temperature, "temperature")

    vref = _number(where, top["vref"], "vref")
    if not 0 < vref < vdd_min:
        raise SpecError(f"{where}: vref ({vref:g}) must lie above 0 and below "
                        f"supply.min ({vdd_min:g})")

    rows = _table(where, top["rows"], "rows",
                  tuple(key for key in ROW_KEYS if key not in MOVABLE_ROWS), MOVABLE_ROWS)
    stretch = _table(where, top.get("stretch", {}), "stretch", (), tuple(STRETCH_KEYS))
    row, prefix = {}, {}
    for key, keys in ROW_KEYS.items():
        if key in MOVABLE_ROWS and key in rows and key in stretch:
            raise SpecError(f"{where}: {key} stands in both rows and stretch; a row is "
                            "either binding or a goal")
        if key in MOVABLE_ROWS and key not in rows:
            if key not in stretch:
                raise SpecError(f"{where}: rows.{key} is missing (or stretch.{key}, as a goal)")
            prefix[key] = f"stretch.{key}"
            row[key] = _table(where, stretch[key], prefix[key], keys)
        else:
            prefix[key] = f"rows.{key}"
            row[key] = _table(where, rows[key], prefix[key], keys)

    current = row["supply_current_ua"]
    current_vdd = _inside(where, _number(where, current["vdd"], "rows.supply_current_ua.vdd"),
                          "rows.supply_current_ua.vdd", vdd_min, vdd_max, "supply")
    current_temp = _inside(where,
                           _number(where, current["temp"], "rows.supply_current_ua.temp"),
                           "rows.supply_current_ua.temp", temp_min, temp_max, "temperature")

    noise_max = noise_band = area_max = None
    if stretch:
        if "noise_uvrms" in stretch:
            noise = _table(where, stretch["noise_uvrms"], "stretch.noise_uvrms",
                           STRETCH_KEYS["noise_uvrms"])
            noise_max = _positive(where, noise["max"], "stretch.noise_uvrms.max")
            noise_band = _band(where, noise["band_hz"], "stretch.noise_uvrms.band_hz")
        if "area_mm2" in stretch:
            area = _table(where, stretch["area_mm2"], "stretch.area_mm2",
                          STRETCH_KEYS["area_mm2"])
            area_max = _positive(where, area["max"], "stretch.area_mm2.max")

    return Spec(
        path=Path(path),
        name=name,
        block=block,
        kit=kit_name,
        vref=vref,
        limits=limits,
        vdd_min=vdd_min,
        vdd_nominal=vdd_nominal,
        vdd_max=vdd_max,
        temp_min=temp_min,
        temp_nominal=temp_nominal,
        temp_max=temp_max,
        tc_ppm_per_c_max=_positive(where, row["tc_ppm_per_c"]["max"],
                                   "rows.tc_ppm_per_c.max"),
        spread_3sigma_pct_max=_positive(where, row["spread_3sigma_pct"]["max"],
                                        "rows.spread_3sigma_pct.max"),
        supply_current_ua_max=_positive(where, current["max"], "rows.supply_current_ua.max"),
        supply_current_vdd=current_vdd,
        supply_current_temp=current_temp,
        psrr_db_min=_positive(where, row["psrr_db"]["min"], "rows.psrr_db.min"),
        psrr_frequency_hz=_positive(where, row["psrr_db"]["frequency_hz"],
                                    "rows.psrr_db.frequency_hz"),
        psrr_output_capacitor=_flag(where, row["psrr_db"]["output_capacitor"],
                                    "rows.psrr_db.output_capacitor"),
        startup_us_max=_positive(where, row["startup_us"]["max"],
                                 f"{prefix['startup_us']}.max"),
        startup_band_pct=_positive(where, row["startup_us"]["band_pct"],
                                   f"{prefix['startup_us']}.band_pct"),
        startup_ramps=_ramps(where, row["startup_us"]["ramps"],
                             f"{prefix['startup_us']}.ramps"),
        noise_uvrms_max=noise_max,
        noise_band_hz=noise_band,
        area_mm2_max=area_max,
        startup_stretch=prefix["startup_us"].startswith("stretch."),
    )


def load(path):
    """Read and check a specification file."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise SpecError(f"{path}: no such file") from None
    except OSError as error:
        raise SpecError(f"{path}: cannot be read ({error.strerror or error})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None
    return check(data, path)
