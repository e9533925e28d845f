# ----------------------------------------------------------------------------
# synthetic.py  records with known lines for the spectrum tests
# ----------------------------------------------------------------------------

import math

import numpy as np

from upmixer import plan

STEP_S = 5e-12
RAMP_S = 1e-9


def schedule(count):
    """Time of each amplitude change and the end of the run."""
    changes = [plan.SETTLE_S + plan.T_BB + (index - 1) * (plan.T_BB + plan.GUARD_S)
               for index in range(1, count)]
    return changes, plan.SETTLE_S + count * plan.T_BB + (count - 1) * plan.GUARD_S


def amplitude(time, changes, values):
    control = np.full_like(time, values[0])
    for change, before, after in zip(changes, values, values[1:]):
        ramp = np.clip((time - change) / RAMP_S, 0, 1)
        control = np.where(time >= change, before + ramp * (after - before), control)
    return control


def record(steps, end=None):
    """Columns of control, output, I input and Q input.

    Each step is a dict of peak amplitudes: input, and the output lines
    wanted, image, lo, cim3 and lo3.
    """
    changes, stop = schedule(len(steps))
    time = np.arange(0, (end or stop) + STEP_S / 2, STEP_S)
    control = amplitude(time, changes, [step["input"] for step in steps])
    omega = 2 * math.pi * plan.F_BB
    output = np.zeros_like(time)
    for name, harmonic in (("wanted", plan.BIN_WANTED), ("image", plan.BIN_IMAGE), ("lo", plan.BIN_LO),
                           ("cim3", plan.BIN_CIM3), ("lo3", plan.BIN_LO3)):
        level = amplitude(time, changes, [step.get(name, 0.0) for step in steps])
        output += level * np.cos(harmonic * omega * time + 0.3 * harmonic)
    return time, [control, output, control * np.cos(omega * time), control * np.sin(omega * time)]


def write(path, time, columns):
    table = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(path, table, fmt="%.9e")
