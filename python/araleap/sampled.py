# ------------------------------------------------------------------------------
# sampled.py : state equations of the integrator leapfrog
# ------------------------------------------------------------------------------

import numpy as np


def state_matrix(stage_branches, delay):
    """Left side of the state equations sampled at the end of phase 2, at one value of z^-1.

    stage_branches holds, for every stage, (source, switched, ratio) of each branch. A switched
    branch weighs its source state by (1 + z^-1), a coupling capacitor by (1 - z^-1). Branches
    from the input ("in") drive the equations and are left to the caller.
    """
    matrix = np.diag(np.full(len(stage_branches), 1 - delay))
    for stage, branches in enumerate(stage_branches):
        for source, switched, ratio in branches:
            if source == "in":
                continue
            matrix[stage, source] -= ratio * ((1 + delay) if switched else (1 - delay))
    return matrix
