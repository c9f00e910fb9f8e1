# Parameter checks shared by the generators

import dataclasses
import math
import re

from . import tech

NAME = re.compile(r"[a-z][a-z0-9_]*")


def check_name(parameter, value):
    if not isinstance(value, str) or not NAME.fullmatch(value):
        raise ValueError(f"{parameter}: {value!r} must start with a lower-case letter and hold only a-z, 0-9 and _")


def check_cell_name(parameter, value, parts=False):
    """A cell's name, which is also its subcircuit's name. The parts of a block
    or a switch are named after it with a suffix (NAME_pair, NAME_core)."""
    check_name(parameter, value)

    # A subcircuit named like one of the kit's would stand in for the kit's own
    # device, so that the cell's device lines would call the cell itself.
    if value.startswith(tech.PREFIX):
        raise ValueError(
            f"{parameter}: {value!r} starts with {tech.PREFIX}, the prefix of the kit's own devices and cells, "
            f"so its subcircuit could take the place of a kit device and call itself"
        )
    if parts and (value + "_").startswith(tech.PREFIX):
        raise ValueError(
            f"{parameter}: {value!r} would give its parts names that start with {tech.PREFIX}, "
            f"the prefix of the kit's own devices and cells"
        )


def check_length(parameter, value, minimum, rule, maximum=None, limit=""):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"{parameter}: {value!r} is not a length in um")
    tech.check_grid(parameter, value)
    if value < minimum - 1e-9:
        raise ValueError(f"{parameter}: {value} um is under the minimum of {minimum} um ({rule})")
    if maximum is not None and value > maximum + 1e-9:
        raise ValueError(f"{parameter}: {value} um is over the maximum of {maximum} um ({limit})")


def check_count(parameter, value, minimum, maximum=None, limit=""):
    if not isinstance(value, int) or isinstance(value, bool) or value < minimum:
        raise ValueError(f"{parameter}: {value!r} must be a whole number of at least {minimum}")
    if maximum is not None and value > maximum:
        raise ValueError(f"{parameter}: {value} is over the maximum of {maximum} ({limit})")


def check_list(parameter, value, what):
    """A list from the parameter file, which make has turned into a tuple."""
    if not isinstance(value, (tuple, list)):
        raise ValueError(f"{parameter}: {value!r} must be a list of {what}")


def check_types(params):
    """Numbers of a block, each by its own name. The part a number sets checks
    its rule and its bound."""
    for field in dataclasses.fields(params):
        value = getattr(params, field.name)
        if field.type is float and (not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value)):
            raise ValueError(f"{field.name}: {value!r} is not a length in um")
        if field.type is int and (not isinstance(value, int) or isinstance(value, bool)):
            raise ValueError(f"{field.name}: {value!r} is not a whole number")


def check_block(params):
    """Name, kit and the type of every size of a block. The part that a size
    sets checks its rule and its bound."""
    check_cell_name("name", params.name, parts=True)
    tech.check_kit(params.kit)
    check_types(params)
