"""Compensation step"""

import dataclasses

from trisub.sizing import prediction
from trisub.sizing.corners import NOMINAL
from trisub.sizing.small_signal import qfg_node_capacitance


@dataclasses.dataclass(frozen=True)
class DrawnPassives:
    """Drawn passives: the QFG and compensation capacitors' square plates and the poly resistor's length, in um."""
    cq_side: float
    cc_side: float
    rc_length: float


# Starting plates and length, those of the hand-sized stand-in
START_PASSIVES = DrawnPassives(cq_side=46.0, cc_side=40.0, rc_length=70.0)


def passive_scales(corner, passive_table, passives):
    """This corner's C_c and R_c over their values at typical passives and 27 C, for the drawn sizes."""
    nominal = passive_table["typ", 27]
    own = passive_table[corner.passives, round(corner.temp)]
    cc_scale = own.capacitance(passives.cc_side, passives.cc_side) / nominal.capacitance(passives.cc_side, passives.cc_side)
    rc_scale = own.resistance(passives.rc_length) / nominal.resistance(passives.rc_length)
    return cc_scale, rc_scale


def qfg_capacitance(targets, ops, corners, passive_table):
    """The least drawn C_QFG, as a typical 27 C value, that holds the QFG divider at every corner."""
    least = targets.compensation["qfg_divider"]
    nominal = passive_table["typ", 27]
    wanted = 0.0
    for corner in corners:
        op = ops[corner.name]
        node = qfg_node_capacitance(op)
        own = passive_table[corner.passives, round(corner.temp)]
        wanted = max(wanted, least / (1 - least) * node * nominal.area / own.area)
    return wanted


def margin_targets(targets, corners, lock, crossing_pm):
    """The phase margin that each corner must keep on the schematic: the design target at the lock's corners, the row at the crossings."""
    return {corner.name: targets.compensation["phase_margin_deg"] if corner.name in lock else crossing_pm for corner in corners}


def loop_stages(targets, smalls, corners, passive_table, passives, extraction_share=0.0):
    """The follower's loop at every corner, with the follower's input beside the load, as the loop bench measures it."""
    stages = []
    for corner in corners:
        cc_scale, rc_scale = passive_scales(corner, passive_table, passives)
        stages.append(smalls[corner.name].stage(load=targets.c_load, loop=True, cc_scale=cc_scale, rc_scale=rc_scale,
                                                extraction_share=extraction_share))
    return stages


def solve_compensation(targets, smalls, corners, passive_table, passives, wanted):
    """C_c and R_c from the full-model solve at every corner and crossing, each held to its own target in wanted."""
    stages = loop_stages(targets, smalls, corners, passive_table, passives)
    nominal = next(stage for stage in stages if stage.name == NOMINAL)
    cc, rc, predictions = prediction.solve(stages, wanted, nominal)
    return cc, rc, {found.name: found for found in predictions}


def predict_at(targets, smalls, corners, passive_table, passives, cc, rc, extraction_share=0.0):
    """The model's prediction at every corner for a drawn C_c and R_c."""
    stages = loop_stages(targets, smalls, corners, passive_table, passives, extraction_share)
    return {stage.name: prediction.predict(stage, cc, rc) for stage in stages}
