# ------------------------------------------------------------------------------
# leapfrog.py : ladder to bilinear switched-capacitor integrator ratios
# ------------------------------------------------------------------------------

import dataclasses

import numpy as np

from . import ladder, sampled

STAGES = 5
UNIT_FARAD = 50e-15
UNITS_MIN = 33
UNITS_MAX = 70


@dataclasses.dataclass
class Branch:
    """A capacitor on an integrator's virtual ground, as a ratio to its integrating capacitor.

    source is a stage index or "in"; switched branches transfer (x[n] + x[n-1]) in phase 2,
    coupling capacitors are unswitched and transfer (x[n] - x[n-1]).
    """

    source: object
    switched: bool
    ratio: float
    name: str

    @property
    def sign(self):
        return 1 if self.ratio > 0 else -1


@dataclasses.dataclass
class Network:
    branches: list  # one list of Branch per stage
    units: list = None  # integrating capacitor and each branch in whole units, per stage

    def ratios(self):
        return [[branch.ratio for branch in stage] for stage in self.branches]


# ------------------------------------------------------------------------------
# State equations
# ------------------------------------------------------------------------------

def from_ladder(elements=None, clock_hz=ladder.CLOCK_HZ):
    """Leapfrog of the ladder: V1, I2, V3, I4, V5, each integrated by one stage, with 2x input for 0 dB."""
    lc = elements or ladder.synthesize()
    t = np.tan(np.pi * ladder.PASSBAND_HZ / clock_hz)
    node1 = lc.c1 + lc.c2
    node3 = lc.c2 + lc.c3 + lc.c4
    node5 = lc.c4 + lc.c5
    return Network([
        [Branch("in", True, 2 * t / node1, "input"), Branch(0, True, -t / node1, "damping"),
         Branch(1, True, -t / node1, "from2"), Branch(2, False, lc.c2 / node1, "couple3")],
        [Branch(0, True, t / lc.l2, "from1"), Branch(2, True, -t / lc.l2, "from3")],
        [Branch(1, True, t / node3, "from2"), Branch(3, True, -t / node3, "from4"),
         Branch(0, False, lc.c2 / node3, "couple1"), Branch(4, False, lc.c4 / node3, "couple5")],
        [Branch(2, True, t / lc.l4, "from3"), Branch(4, True, -t / lc.l4, "from5")],
        [Branch(3, True, t / node5, "from4"), Branch(4, True, -t / node5, "damping"),
         Branch(2, False, lc.c4 / node5, "couple3")],
    ])


def states(network, frequency_hz, clock_hz=ladder.CLOCK_HZ, real_input=False, ratios=None):
    """Every stage's output per unit input at each frequency, sampled at the end of phase 2.

    real_input samples the continuous input at the ends of both phases, half a period apart.
    """
    ratios = ratios or network.ratios()
    frequency_hz = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    out = np.zeros((STAGES, frequency_hz.size), dtype=complex)
    for index, frequency in enumerate(frequency_hz):
        delay = np.exp(-2j * np.pi * frequency / clock_hz)
        half_delay = np.exp(-1j * np.pi * frequency / clock_hz)
        stage_branches = [[(branch.source, branch.switched, ratio) for branch, ratio in zip(branches, ratios[stage])]
                          for stage, branches in enumerate(network.branches)]
        drive = np.zeros(STAGES, dtype=complex)
        for stage, branches in enumerate(stage_branches):
            for source, _, ratio in branches:
                if source == "in":
                    drive[stage] += ratio * (1 + (half_delay if real_input else delay))
        out[:, index] = np.linalg.solve(sampled.state_matrix(stage_branches, delay), drive)
    return out


def response(network, frequency_hz, **options):
    return states(network, frequency_hz, **options)[STAGES - 1]


def reference(frequency_hz, clock_hz=ladder.CLOCK_HZ):
    """scipy's analog elliptic prototype, denormalised and mapped by the bilinear transform."""
    from scipy import signal

    zeros, poles, gain = ladder.prototype()
    edge = ladder.prewarp(ladder.PASSBAND_HZ, clock_hz)
    zeros_d, poles_d, gain_d = signal.bilinear_zpk(zeros * edge, poles * edge, gain * edge ** (len(poles) - len(zeros)), clock_hz)
    _, values = signal.freqz_zpk(zeros_d, poles_d, gain_d, worN=np.atleast_1d(frequency_hz), fs=clock_hz)
    return values


# ------------------------------------------------------------------------------
# Dynamic-range scaling
# ------------------------------------------------------------------------------

def peaks(network, points=4000, clock_hz=ladder.CLOCK_HZ):
    grid = np.linspace(1e3, clock_hz / 2 - 1e3, points)
    return np.max(np.abs(states(network, grid, clock_hz=clock_hz)), axis=1)


def scale(network, clock_hz=ladder.CLOCK_HZ):
    """Rescale every stage so that its peak gain equals the output's."""
    level = peaks(network, clock_hz=clock_hz)
    level = level / level[STAGES - 1]
    scaled = []
    for stage, branches in enumerate(network.branches):
        scaled.append([dataclasses.replace(branch, ratio=branch.ratio * (1 if branch.source == "in" else level[branch.source]) / level[stage])
                       for branch in branches])
    return Network(scaled)


# ------------------------------------------------------------------------------
# Whole units
# ------------------------------------------------------------------------------

def quantize(network, smallest=UNITS_MIN, largest=UNITS_MAX, step=0.005):
    """Per stage, the integrating capacitor size at which every virtual-ground capacitor is nearest whole units.

    The branches are rounded at the chosen scale and the integrating capacitor takes the rounding, because the
    quotient of a lossless stage's two inputs is one ladder element and sets the passband gain directly.
    """
    units = []
    for branches in network.branches:
        magnitudes = np.array([abs(branch.ratio) for branch in branches])
        candidates = np.arange(smallest, largest + step, step)
        sizes = np.outer(candidates, magnitudes)
        error = np.max(np.abs(np.maximum(np.round(sizes), 1) / sizes - 1), axis=1)
        best = candidates[np.argmin(error + 1e-6 * candidates)]
        units.append([int(round(best))] + [max(int(round(best * value)), 1) for value in magnitudes])
    return Network(network.branches, units)


def quantized_ratios(network):
    return [[branch.sign * count / stage_units[0] for branch, count in zip(branches, stage_units[1:])]
            for branches, stage_units in zip(network.branches, network.units)]


def total_units(network):
    """Units of both halves of the differential circuit."""
    return 2 * sum(sum(stage) for stage in network.units)


def design(clock_hz=ladder.CLOCK_HZ):
    """The filter as built: leapfrog, scaled, in whole units."""
    return quantize(scale(from_ladder(clock_hz=clock_hz), clock_hz=clock_hz))
