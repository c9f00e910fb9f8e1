# Parameter checks shared by the generators

import re

from . import tech

NAME = re.compile(r"^[a-z][a-z0-9_]*$")


def check_name(parameter, value):
    if not isinstance(value, str) or not NAME.match(value):
        raise ValueError(f"{parameter}: '{value}' must start with a lower-case letter and hold only a-z, 0-9 and _")


def check_length(parameter, value, minimum, rule):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ValueError(f"{parameter}: {value!r} is not a length in um")
    tech.check_grid(parameter, value)
    if value < minimum - 1e-9:
        raise ValueError(f"{parameter}: {value} um is under the minimum of {minimum} um ({rule})")


def check_count(parameter, value, minimum):
    if not isinstance(value, int) or isinstance(value, bool) or value < minimum:
        raise ValueError(f"{parameter}: {value!r} must be a whole number of at least {minimum}")
