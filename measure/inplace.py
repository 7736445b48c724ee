"""Bias plan for one ladder diode characterised in place"""

STAGES = 4

# Ladder nodes from the bottom up. Diode d conducts from LADDER[d - 1] to LADDER[d]:
# odd diodes clamp n(k-1) to a_k, even diodes transfer a_k to n_k.
LADDER = ["n0", "a1", "n1", "a2", "n2", "a3", "n3", "a4", "n4"]
DIODES = range(1, 2 * STAGES + 1)


def stage(diode):
    if diode not in DIODES:
        raise ValueError(f"diode {diode} is not one of 1 to {2 * STAGES}")
    return (diode + 1) // 2


def is_clamp(diode):
    stage(diode)
    return diode % 2 == 1


def terminals(diode):
    """Anode and cathode node of a diode."""
    stage(diode)
    return LADDER[diode - 1], LADDER[diode]


def source_level(diode, vout):
    """DC level of the diode's source (cathode) in operation: (k-1)/4 or k/4 of the output."""
    k = stage(diode)
    if not vout > 0:
        raise ValueError(f"output level must be positive, got {vout}")
    return (k - 1 if is_clamp(diode) else k) * vout / STAGES


def plan(diode, vout):
    """Node levels that put one diode alone under a forward drop v.

    Returns {node: (level, slope)}, each node being held at level + slope * v. Every node
    below the diode moves with its anode and every node above with its cathode, so that
    the other diodes see no bias, except the bottom clamp when it lies below (n0 is
    ground). A clamp conducts with its source pulled below its stage's lower node, and a
    transfer diode with its anode lifted above its stage's upper node, so the moving side
    is the one that moves in operation and each switch keeps its operating gate drive.
    The cathode node carries the diode's current alone, since the next diode up is unbiased.
    """
    level = source_level(diode, vout)
    anode_slope, cathode_slope = (0, -1) if is_clamp(diode) else (1, 0)
    nodes = {}
    for position, node in enumerate(LADDER):
        if position == 0:
            continue
        nodes[node] = (level, anode_slope if position < diode else cathode_slope)
    return nodes


def bias(diode, nodes, v):
    """Forward drop across a diode for node levels from plan() at sweep value v."""
    anode, cathode = terminals(diode)

    def value(node):
        if node == "n0":
            return 0.0
        level, slope = nodes[node]
        return level + slope * v

    return value(anode) - value(cathode)
