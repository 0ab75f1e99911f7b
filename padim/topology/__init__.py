"""Sizing models of the op-amps"""

from padim.topology import classab, folded_cascode

TOPOLOGIES = {"folded_cascode": folded_cascode, "classab": classab}


def topology(name):
    if name not in TOPOLOGIES:
        raise ValueError(f"no topology {name!r}; padim models {', '.join(TOPOLOGIES)}")
    return TOPOLOGIES[name]
