# Netlist reading for the block tests


def flatten(text, top):
    """Device lines of a hierarchical netlist as (path, nodes, model), subcircuits expanded."""
    subcircuits = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
            subcircuits[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current:
            subcircuits[current][1].append(words)

    def expand(name, nets, prefix):
        ports, lines = subcircuits[name]
        mapping = dict(zip(ports, nets))
        for words in lines:
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes.pop()
            local = [mapping.get(node, f"{prefix}{node}") for node in nodes]
            if model in subcircuits:
                yield from expand(model, local, f"{prefix}{words[0]}.")
            else:
                yield (f"{prefix}{words[0]}", local, model)

    return list(expand(top, list(subcircuits[top][0]), ""))
