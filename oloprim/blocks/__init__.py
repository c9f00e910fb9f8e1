# Blocks of the channel, drawn from the primitives
