# Cell currents and output conductances

import numpy as np

MINIMUM_SPAN = 0.05     # V between a cell's lowest and highest reading
SIGN_TOLERANCE = 1e-7   # A; a cell with no current on the side read leaks a few nA either way


class ExtractionError(ValueError):
    pass


def cell_lines(volts, amperes, minimum_span=MINIMUM_SPAN):
    """Current at 0 V and output conductance of each cell, as arrays.

    volts and amperes are tables of cells by readings: the output voltage
    against VSSA and the cell's current into that output, read while the
    output is static. Each cell's line is the secant through its readings at
    its lowest and highest voltage, so the model meets the transistors exactly
    at both ends of the range that the readings span.
    """
    tables = []
    for name, table in (("volts", volts), ("amperes", amperes)):
        if table is None:
            raise ExtractionError("%s is missing" % name)
        array = np.asarray(table)
        if array.dtype.kind not in "iuf" or array.ndim != 2:
            raise ExtractionError("%s must be a numeric table of cells by readings, got shape %s" % (name, array.shape))
        if not np.all(np.isfinite(array)):
            raise ExtractionError("%s holds NaN or inf" % name)
        tables.append(array.astype(float))
    volts, amperes = tables
    if volts.shape != amperes.shape:
        raise ExtractionError("volts has shape %s and amperes %s" % (volts.shape, amperes.shape))
    if volts.shape[0] < 1 or volts.shape[1] < 2:
        raise ExtractionError("each cell needs at least two readings, got shape %s" % (volts.shape,))
    # A cell that carries no current on the side read (a dead cell, or one
    # steered the wrong way) is a reading like any other, and its line is near
    # zero; a current well below zero means the sign convention is wrong.
    if np.any(amperes < -SIGN_TOLERANCE):
        raise ExtractionError("cell currents %s are negative, current sign reversed?"
                              % amperes[amperes < -SIGN_TOLERANCE])

    # secant between the lowest and highest voltage of each cell
    rows = np.arange(volts.shape[0])
    low, high = np.argmin(volts, axis=1), np.argmax(volts, axis=1)
    span = volts[rows, high] - volts[rows, low]
    if np.any(span < minimum_span):
        raise ExtractionError("cells %s span only %s V, below %g V"
                              % (rows[span < minimum_span].tolist(), span[span < minimum_span], minimum_span))
    conductance = -(amperes[rows, high] - amperes[rows, low]) / span
    current = amperes[rows, low] + conductance * volts[rows, low]
    return current, conductance
