# Deliberate test bug for the fault shield_deleted
# Deletes every met2 shape, the MiM shield, from a built layout in place.
# signoff runs it on its copy of the project, so the real build is untouched.

import sys

import klayout.db as kdb

path = sys.argv[1]
layout = kdb.Layout()
layout.read(path)
index = layout.find_layer(69, 20)
if index is None:
    sys.exit(f"delete_shield: {path} has no met2 to delete")
for cell in layout.each_cell():
    cell.shapes(index).clear()
layout.write(path)
print(f"delete_shield: removed the met2 shield from {path}")
