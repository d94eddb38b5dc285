#!/usr/bin/env python3
"""Start-up time of the full-scale current, and the output after reset."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from yerix import measure  # noqa: E402

PERIOD = 5e-9
RAMP = 1e-6

# Recovery bands after a late VDDD, fixed ahead of the run
VBC_BAND = 1e-3
NODE_C_BAND = 5e-3


def main():
    sys.stdout.reconfigure(line_buffering=True)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    late = measure.spice_number(os.environ.get("SIGNOFF_VDDDLATE", "0"))
    clock_start = 4e-6 + late
    release = clock_start + 3.5 * PERIOD
    time, (vsum, vdiff, supplyd, vbc, unary, binary) = measure.read_wrdata(folder / "startup.txt", vectors=6)
    if time[-1] < release:
        sys.exit("the record ends at %.4f us, before RST_N rises at %.4f us" % (time[-1] * 1e6, release * 1e6))

    # the sum of both outputs carries the whole array current at any code
    before = time < clock_start
    quiet = before & (time > clock_start - 20 * PERIOD)
    final = float(np.mean(vsum[quiet]))
    if final <= 0:
        sys.exit("no output current at the end of the start-up")
    start = measure.settling_time(time[before], vsum[before], time[0], final, 0.01 * final)

    # reset with the clock running gives code 128, half an LSB step above zero
    lsb = 2 * final / 255.0
    held = float(np.interp(release - 0.05 * PERIOD, time, vdiff))
    error = abs(held - 0.5 * lsb) / lsb
    print("startup: full scale %.4f mA, reset level %.3f mV" % (final / 100 * 1e3, held * 1e3), file=sys.stderr)
    print("time_us = %.4f" % (start * 1e6))
    print("reset_error_lsb = %.4f" % error)
    if late <= 0:
        return

    # With VDDD late, node C and VBC from the start of the VDDD ramp on
    dark = float(np.interp(late, time, vsum))
    print("before VDDD: output sum %.2f mV, node C %.1f mV (unary) and %.1f mV (binary) above VSSA, "
          "VDDA - VBC %.1f mV, VDDD - VSSD %.1f mV"
          % (dark * 1e3, *(float(np.interp(late, time, value)) * 1e3 for value in (unary, binary, vbc, supplyd))),
          file=sys.stderr)
    after = before & (time >= late)
    print("late_fs_recovery_us = %.4f" % (measure.settling_time(time[after], vsum[after], late, final,
                                                                 0.01 * final) * 1e6))
    for name, value, band in (("vbc", vbc, VBC_BAND), ("node_c_unary", unary, NODE_C_BAND),
                              ("node_c_binary", binary, NODE_C_BAND)):
        settled = float(np.mean(value[quiet]))
        peak = measure.excursion(time, value, late, late + RAMP, settled, 0)
        recovery = measure.settling_time(time[after], value[after], late, settled, band)
        print("%s: settles at %.1f mV, %.1f mV away at most during the VDDD ramp"
              % (name, settled * 1e3, peak * 1e3), file=sys.stderr)
        print("late_%s_recovery_us = %.4f" % (name, recovery * 1e6))


if __name__ == "__main__":
    main()
