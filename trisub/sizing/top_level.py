"""Top mirror level for the cascodes' headroom"""

import dataclasses
import math

from trisub.sizing.corner_checks import headroom_margins
from trisub.sizing.topology import SizingError

# Each step lowers the top mirror's level by this factor, at most this many times
STEP = 0.85
STEPS = 5

# Corners where the top cascodes must keep their own saturation voltage: fs27 and this crossing
WATCHED_PROCESS = ("fs", 27)
WATCHED_CROSSING = "ff85_1v08"


@dataclasses.dataclass(frozen=True)
class Trial:
    """One level of the top mirror with the least margins it measured, in V, and where: the cascodes', and M5's and M6's room."""
    level: float
    cascodes: float
    cascode_corner: str
    room: float
    room_corner: str
    sizes: tuple = ()
    error: str = ""

    @property
    def holds(self):
        return not self.error and self.cascodes >= 0 and self.room >= 0

    def line(self):
        if self.error:
            return f"level {self.level:.4g}: the sizer failed ({self.error})"
        return (f"level {self.level:.4g}: cascodes {self.cascodes * 1e3:+.1f} mV at {self.cascode_corner}, "
                f"M5 and M6 {self.room * 1e3:+.1f} mV at {self.room_corner}")


def watched(corners):
    """The corners at which the cascodes are held: every lock corner at fs27, and the crossing."""
    names = [corner.name for corner in corners if (corner.process, corner.temp) == WATCHED_PROCESS]
    names += [corner.name for corner in corners if corner.name == WATCHED_CROSSING]
    if len(names) < 2 or WATCHED_CROSSING not in names:
        raise SizingError(f"the corners hold no {WATCHED_PROCESS[0]}{WATCHED_PROCESS[1]:g} corner or no {WATCHED_CROSSING}")
    return names


def trial(level, ops, corners, device, fraction, sizes=()):
    """The least margin of M7C and M8C at the watched corners, and of M5 and M6 at every corner, at one level with its finger counts.

    M5 and M6 stand under node b and node A, which fall as the top mirror's V_SG rises.
    """
    held = watched(corners)
    cascodes, room = (math.inf, ""), (math.inf, "")
    for corner in corners:
        margins = headroom_margins(ops[corner.name], corner, device, fraction)
        if corner.name in held:
            cascodes = min(cascodes, (min(margins["M7C"], margins["M8C"]), corner.name))
        room = min(room, (margins["M5"], corner.name), (margins["M6"], corner.name))
    return Trial(level, cascodes[0], cascodes[1], room[0], room[1], tuple(sizes))


def failed(level, error):
    """A level at which the loop could not size the core, with the first line of its error."""
    return Trial(level, -math.inf, "", -math.inf, "", (), str(error).splitlines()[0] or type(error).__name__)


def following(trials):
    """The next level to try, or None once the cascodes hold, M5 or M6 has lost its room, the steps are spent or a step moved no finger.

    A top mirror at one finger of its unit keeps its size and density whatever its level asks, so a
    step that moves no finger ends the search.
    """
    last = trials[-1]
    if last.error or last.cascodes >= 0 or last.room < 0 or len(trials) > STEPS:
        return None
    if len(trials) > 1 and last.sizes == trials[-2].sizes:
        return None
    return last.level * STEP


def choose(trials):
    """The highest level at which the cascodes, M5 and M6 hold; else, of those where M5 and M6 hold, the one whose cascodes miss least.

    A level at which the loop failed is never taken.
    Where M5 and M6 hold at none, the level whose room misses least is taken, so that the shortfall
    stands with its best figure.
    """
    trials = [entry for entry in trials if not entry.error]
    if not trials:
        raise SizingError("no level of the top mirror was sized")
    if held := [entry for entry in trials if entry.holds]:
        return max(held, key=lambda entry: entry.level)
    if roomy := [entry for entry in trials if entry.room >= 0]:
        return max(roomy, key=lambda entry: (entry.cascodes, entry.level))
    return max(trials, key=lambda entry: (entry.room, entry.level))
