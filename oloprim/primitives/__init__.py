# Primitives: FET arrays, guard rings, switches, MiM arrays, resistor strings, PNP arrays
