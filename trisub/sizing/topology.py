"""Core topology"""


class SizingError(ValueError):
    pass


# Core devices: group, drain, gate, source and bulk
CORE = {
    "MP1": ("pair_p", "isink1", "inn", "itail", "itail"),
    "MP2": ("pair_p", "isink2", "inp", "itail", "itail"),
    "MN1": ("pair_n", "p1", "inn", "ntail", "vss"),
    "MN2": ("pair_n", "p2", "inp", "ntail", "vss"),
    "MSW": ("switch", "nsw", "vsw", "itail", "vdd"),
    "MSA": ("tail_n", "nsw", "nsw", "vss", "vss"),
    "MSB": ("tail_n", "ntail", "nsw", "vss", "vss"),
    "M5": ("casc_n", "b", "vcn", "isink1", "vss"),
    "M6": ("casc_n", "a", "vcn", "isink2", "vss"),
    "M7": ("top", "p1", "b", "vdd", "vdd"),
    "M8": ("top", "p2", "b", "vdd", "vdd"),
    "M7C": ("casc_p", "b", "vcp", "p1", "vdd"),
    "M8C": ("casc_p", "a", "vcp", "p2", "vdd"),
    "M9": ("out_p", "out", "a", "vdd", "vdd"),
    "M10": ("out_n", "out", "qfg", "vss", "vss"),
    "MQ1": ("qfg", "qfg", "vss", "nq", "vbn"),
    "MQ2": ("qfg", "nq", "vss", "vbn", "vbn"),
}
CORE_PORTS = ("vdd", "vss", "inp", "inn", "out", "itail", "isink1", "isink2", "vbn", "vcn", "vcp", "vsw")

# Groups whose V_SB the rules read; the PMOS tables hold none
BODY_BIASED = ("pair_n", "tail_n", "casc_n", "out_n")

# Starting V_DS (V_SD for the PMOS) and V_SB at tt, 1.2 V and VDD/2, used before any operating point exists
START_BIAS = {
    "MP1": (0.8, 0.0), "MP2": (0.8, 0.0), "MN1": (0.7, 0.25), "MN2": (0.7, 0.25),
    "MSW": (0.6, 0.0), "MSA": (0.4, 0.0), "MSB": (0.25, 0.0), "M5": (0.45, 0.13), "M6": (0.45, 0.13),
    "M7": (0.25, 0.0), "M8": (0.25, 0.0), "M7C": (0.3, 0.0), "M8C": (0.3, 0.0), "M9": (0.6, 0.0), "M10": (0.6, 0.0),
    "MQ1": (0.01, 0.0), "MQ2": (0.01, 0.0),
}

# Drop across MB8, the triode copy that feeds the V_SW replica, before any operating point exists
START_REPLICA_DROP = 0.035

# Mirror units that follow a core group: the V_CP diode and stack take the PMOS cascodes' and the top
# mirror's model and width at their own lengths, the V_SW replica is a finger of the PMOS pair, and the
# tail and feed copies keep the top mirror's unit. The stack's unit follows the last unit block.
MIRROR_UNITS = {"pc": ("casc_p", "vcp_diode_l"), "pr": ("pair_p", None), "pu": ("top", None), "ps": ("top", "vcp_stack_l")}
STACK = ("MB7T1", "MB7T2")


def check_targets(targets):
    """Refuse targets whose groups do not hold exactly the core's devices of each group."""
    for name, group in targets.groups.items():
        wanted = sorted(device for device, (owner, *_) in CORE.items() if owner == name)
        if sorted(group.devices) != wanted:
            raise SizingError(f"group {name} must hold {', '.join(wanted)}, not {', '.join(group.devices)}")
    if targets.groups["casc_p"].w != targets.groups["top"].w:
        raise SizingError("the V_CP diode takes the PMOS cascodes' width and touches MB7T1, which takes the top mirror's, so both widths must agree")
    first, second = targets.groups["top"], targets.groups["out_p"]
    if (first.model, first.w, first.l) != (second.model, second.w, second.l):
        raise SizingError("M9 must take the top mirror's unit, so that V_SG9 follows V_SG7; out_p differs from top")
