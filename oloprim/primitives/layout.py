# Layouts of the primitives

from . import fets, mim, pnp, resistor, switch

DRAWERS = {
    fets.FetArray: fets.draw_array,
    switch.Switch: switch.draw_switch,
    switch.ResetSwitch: switch.draw_reset_switch,
    mim.MimArray: mim.draw_mim,
    resistor.ResistorString: resistor.draw_string,
    pnp.PnpArray: pnp.draw_array,
}


def layout(params):
    for kind, drawer in DRAWERS.items():
        if isinstance(params, kind):
            return drawer(params)
    raise ValueError(f"cell: no layout generator for {type(params).__name__}")
