# Cell list from a parameter file

import inspect
import tomllib
from pathlib import Path

from .blocks import channel, comparator, integrator, postamp
from .blocks.layout import layout
from .params import check_cell_name
from .primitives import fets, mim, pnp, resistor, switch

DEFAULT = Path(__file__).with_name("cells.toml")

# Parameters that name a file
FILES = ("sizing",)

KINDS = {
    "pair": fets.pair,
    "mirror": fets.mirror,
    "switch": switch.Switch,
    "reset_switch": switch.ResetSwitch,
    "mim_ratio": mim.ratio_array,
    "mim_single": mim.single,
    "resistor": resistor.ResistorString,
    "pnp": pnp.PnpArray,
    "integrator": integrator.integrator,
    "postamp": postamp.Postamp,
    "comparator": comparator.Comparator,
    "channel": channel.channel,
}


# Cells that have a schematic and no layout yet
SCHEMATIC_ONLY = (channel.Channel,)


def has_layout(params):
    return not isinstance(params, SCHEMATIC_ONLY)


def make(entry):
    """Turns one [[cell]] table into a checked parameter object."""
    if not isinstance(entry, dict):
        raise ValueError("cell: every [[cell]] entry must be a table")
    entry = dict(entry)
    name = entry.pop("name", None)
    if name is None or name == "":
        raise ValueError("cell: an entry has no name")

    # check the name ahead of the rest, which is reported under it
    try:
        check_cell_name("name", name)
    except ValueError as error:
        raise ValueError(f"cell: {error}") from None
    kind = entry.pop("kind", None)
    if not isinstance(kind, str) or kind not in KINDS:
        raise ValueError(f"cell {name}: kind {kind!r} is not one of {', '.join(KINDS)}")
    factory = KINDS[kind]
    accepted = {
        parameter.name for parameter in inspect.signature(factory).parameters.values()
        if parameter.kind in (parameter.POSITIONAL_OR_KEYWORD, parameter.KEYWORD_ONLY)
    } - {"name"}
    unknown = sorted(set(entry) - accepted)
    if unknown:
        raise ValueError(f"cell {name}: {', '.join(unknown)} is not a parameter of a {kind} (known: {', '.join(sorted(accepted))})")
    for key, value in entry.items():
        if isinstance(value, list):
            entry[key] = tuple(value)
    try:
        return factory(name, **entry)
    except ValueError as error:
        raise ValueError(f"cell {name}: {error}") from None


def relative_to(entry, folder):
    """A file named in a parameter file is taken from the parameter file's folder."""
    if not isinstance(entry, dict):
        return entry
    entry = dict(entry)
    for key in FILES:
        if isinstance(entry.get(key), str) and entry[key] and not Path(entry[key]).is_absolute():
            entry[key] = str(folder / entry[key])
    return entry


def load(path=DEFAULT):
    """Reads a parameter file; every cell is checked before any is returned."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError:
        raise ValueError(f"params: {path} is not UTF-8 text") from None
    except FileNotFoundError:
        raise ValueError(f"params: {path} does not exist") from None
    except OSError as error:
        raise ValueError(f"params: {path} cannot be read ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"params: {path} is not valid TOML ({error})") from None
    unknown = sorted(set(data) - {"cell"})
    if unknown:
        raise ValueError(f"params: {path} has unknown keys {', '.join(unknown)}")
    entries = data.get("cell", [])
    if not isinstance(entries, list) or not entries:
        raise ValueError(f"cells: {path} lists no [[cell]]")
    cells = {}
    for entry in entries:
        params = make(relative_to(entry, path.parent))
        if params.name in cells:
            raise ValueError(f"cell {params.name}: listed twice")
        cells[params.name] = params
    return cells
