import math

import numpy as np
from scipy.integrate import solve_ivp

# P, Q, R, S and T events: angle on the limit cycle (rad), amplitude and width, from table 1 of
# McSharry, Clifford, Tarassenko and Smith, "A dynamical model for generating synthetic
# electrocardiogram signals", IEEE Transactions on Biomedical Engineering 50(3), 2003, section II
EVENTS = (
    (-math.pi / 3, 1.2, 0.25),
    (-math.pi / 12, -5.0, 0.1),
    (0.0, 30.0, 0.1),
    (math.pi / 12, -7.5, 0.1),
    (math.pi / 2, 0.75, 0.4),
)


def synthesise(duration=10.0, rate=1000.0, heart_rate=60.0, peak_to_peak=2e-3):
    """the model's z(t) at a fixed heart rate, scaled to volts at the electrodes

    The baseline z0 is held at zero: the electrodes are AC coupled, and the record is there for the
    50 Hz residue, not for the wander of the baseline with breathing.
    """
    omega = 2 * math.pi * heart_rate / 60.0

    # the event angles and widths scale with the square root of the heart rate (section II)
    scale = math.sqrt(heart_rate / 60.0)
    events = [(angle * scale, amplitude, width * scale) for angle, amplitude, width in EVENTS]

    def derivative(time, state):
        x, y, z = state
        alpha = 1 - math.hypot(x, y)
        theta = math.atan2(y, x)
        dz = 0.0
        for angle, amplitude, width in events:
            delta = math.remainder(theta - angle, 2 * math.pi)
            dz -= amplitude * delta * math.exp(-delta ** 2 / (2 * width ** 2))
        return [alpha * x - omega * y, alpha * y + omega * x, dz - z]

    time = np.arange(int(round(duration * rate))) / rate
    solution = solve_ivp(derivative, (0.0, time[-1]), [1.0, 0.0, 0.04], t_eval=time,
                         method="RK45", max_step=1 / rate, rtol=1e-8, atol=1e-10)
    if not solution.success:
        raise RuntimeError(f"ECG synthesis failed: {solution.message}")
    z = solution.y[2]
    return time, (z - z.mean()) * peak_to_peak / (z.max() - z.min())
