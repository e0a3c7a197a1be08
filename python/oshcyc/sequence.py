"""Bench sequences of tracking and steps for the mdac with its phase generator.

A sequence is a list of segments. Each segment tracks an input for an even number of
half-periods (the first one 15, for the CMFB) and then runs steps with forced
decisions, the first on pair A in a phi2 half.
"""

from dataclasses import dataclass, field

from oshcyc import bench


@dataclass
class Segment:
    track: int
    vin_d: float
    steps: list = field(default_factory=list)


@dataclass
class Plan:
    tracking: list
    vin_d: list
    decisions: list
    first_step: list

    @property
    def halves(self):
        return len(self.tracking)


def plan(segments):
    tracking, vin_d, decisions, first_step = [], [], [], []
    for index, segment in enumerate(segments):
        if index and segment.track % 2:
            raise ValueError("a later segment must track for an even count, so steps start in phi2")
        if index == 0 and segment.track % 2 == 0:
            raise ValueError("the first segment starts in phi1 and must track for an odd count")
        # the input moves in the half before tracking, while pair A is off the input
        if vin_d:
            vin_d[-1] = segment.vin_d
        tracking += [1] * segment.track
        vin_d += [segment.vin_d] * segment.track
        # the decision shown in the last tracking half is the first step's
        decisions += [0] * (segment.track - 1)
        first_step.append(len(tracking))
        shown = list(segment.steps)
        decisions += shown[:1] or [0]
        for position, decision in enumerate(shown):
            tracking.append(0)
            vin_d.append(segment.vin_d)
            # after the last step the decision repeats, because the capture before the
            # next tracking half sets the decision that pair B holds with
            decisions.append(shown[position + 1] if position + 1 < len(shown) else decision)
    return Plan(tracking, vin_d, decisions[:len(tracking)], first_step)


def sources(plan_, schedule, vdd):
    """Track (one half ahead, as the logic drives it), the input through 200 ohm, and decisions."""
    raw_track = plan_.tracking[1:] + [plan_.tracking[-1]]
    vinp = [vdd / 2 + v / 2 for v in plan_.vin_d]
    vinn = [vdd / 2 - v / 2 for v in plan_.vin_d]
    return "\n".join([
        schedule.clock(vdd),
        schedule.levels("track", "track", raw_track, vdd, cell="sg13g2_buf_2"),
        schedule.analog("vinp", "vinp_s", vinp, delay=20e-9),
        schedule.analog("vinn", "vinn_s", vinn, delay=20e-9),
        "rinp vinp_s vinp 200",
        "rinn vinn_s vinn 200",
        bench.forced_core(schedule, plan_.decisions, vdd),
    ])
