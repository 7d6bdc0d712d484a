"""Parameter files of the himosc model"""

import math
import os

# every parameter that a corner's file must give, with the unit in its name
NAMES = (
    "vth_v", "vtl_v",
    "ceff_f", "cth_f", "ctl_f",
    "isrc_a", "isnk_a",
    "td_h_s", "td_l_s",
    "vos_h_v", "vos_l_v",
    "qinj_h_c", "qinj_l_c",
)

POSITIVE = ("ceff_f", "cth_f", "ctl_f", "isrc_a", "isnk_a", "td_h_s", "td_l_s")


class ParameterError(Exception):
    pass


def parse(text, source="parameters"):
    """Read "name = value" lines; blank lines and lines starting with # are skipped."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, equals, value = line.partition("=")
        name, value = name.strip(), value.strip()
        if not equals or not name or not value:
            raise ParameterError(f"{source}:{number}: expected 'name = value', got '{line}'")
        if name in values:
            raise ParameterError(f"{source}:{number}: {name} is given twice")
        try:
            number_value = float(value)
        except ValueError:
            raise ParameterError(f"{source}:{number}: {name} = '{value}' is not a number") from None
        if not math.isfinite(number_value):
            raise ParameterError(f"{source}:{number}: {name} = {value} is not finite")
        values[name] = number_value
    return values


def check(values, source="parameters"):
    """Require every parameter, positive where it must be, and V_TL below V_TH."""
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"{source}: missing {', '.join(missing)}")
    unknown = [name for name in values if name not in NAMES]
    if unknown:
        raise ParameterError(f"{source}: unknown {', '.join(unknown)}")
    for name in POSITIVE:
        if not values[name] > 0:
            raise ParameterError(f"{source}: {name} = {values[name]:g} must be positive")
    if not values["vtl_v"] < values["vth_v"]:
        raise ParameterError(f"{source}: V_TL ({values['vtl_v']:g} V) must lie below V_TH ({values['vth_v']:g} V)")
    return values


def load(path):
    """Read and check one corner's parameter file."""
    if not os.path.isfile(path):
        raise ParameterError(f"no parameter file {path}")
    with open(path, encoding="utf-8") as handle:
        return check(parse(handle.read(), path), path)


def write(path, values, title):
    """Write a corner's parameters, one line each, in the order of NAMES."""
    check(values, path)
    lines = [f"# {title}"] + [f"{name} = {values[name]:.9g}" for name in NAMES]
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")
