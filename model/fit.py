"""Fits that turn block-bench curves into the model's parameters."""

import numpy as np
from scipy import optimize

from model.vga import ModelError, steering


def slope(x, y, step=0.005):
    """Slope at x = 0 by a central difference, as the block benches take G12 and G34."""
    x = np.asarray(x, float)
    if not (x[0] <= -step and x[-1] >= step):
        raise ModelError("the curve does not span zero")
    return float((np.interp(step, x, y) - np.interp(-step, x, y)) / (2 * step))


def steering_law(vctrl, aii, ut):
    """Slope factor n and inversion coefficient ic of the quad from its Aii against VCTRL."""
    vctrl = np.asarray(vctrl, float)
    aii = np.asarray(aii, float)
    if len(vctrl) < 3 or vctrl.shape != aii.shape:
        raise ModelError("the quad curve needs at least three points")

    def error(guess):
        return steering(vctrl, guess[0], 10 ** guess[1], ut) - aii

    found = optimize.least_squares(error, [1.3, 0.0], bounds=([1.0, -6.0], [3.0, 3.0]))
    if not found.success:
        raise ModelError(f"the steering law does not fit the quad curve ({found.message})")
    n, ic = found.x[0], 10 ** found.x[1]
    return float(n), float(ic), float(np.max(np.abs(found.fun)))


def output_conductance(aii, gout):
    """Gfix and Gquad of Gout = Gfix + Gquad (1 - Aii^2), by least squares over the bench's VC points.

    The quad's drains load the outputs through drain-induced barrier lowering, which moves its split
    only where both sides conduct, so its part follows the slope of the split.
    """
    aii = np.asarray(aii, float)
    gout = np.asarray(gout, float)
    if len(aii) < 2 or aii.shape != gout.shape:
        raise ModelError("the output conductance needs at least two VC points")
    matrix = np.column_stack([np.ones_like(aii), 1 - aii ** 2])
    (fixed, quad), *_ = np.linalg.lstsq(matrix, gout, rcond=None)
    return float(fixed), float(quad), float(np.max(np.abs(matrix @ [fixed, quad] - gout)))

