#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# step_response_share.py   Phase moved in ten cycles at two DCO gains
# ----------------------------------------------------------------------------

import math

KP       = 0.05        # phase moved a cycle per unit of phase error
KI       = 1.5625e-4   # integral gain a cycle, damping about 2
STEP_LSB = 5.0         # initial phase error, TDC LSB
CYCLES   = 10


# loop equations after the step, no circuit
def moved(gain):
    phi, integ = STEP_LSB, 0.0
    pending = 0.0                       # one cycle of latency
    for _ in range(CYCLES):
        e = math.floor(phi) + 0.5       # TDC, lock on a code boundary
        integ += KI * e
        phi -= gain * pending
        pending = KP * e + integ
    return STEP_LSB - phi


# The two gains differ far less as a share of the step than as a share of the phase moved,
# so a ten-cycle comparison of model and transistors is judged on the phase moved.
if __name__ == "__main__":
    full, half = moved(1.0), moved(0.5)
    print(f"moved at the designed gain: {full:.3f} LSB; at half the gain: {half:.3f} LSB")
    print(f"difference: {100 * (full - half) / STEP_LSB:.1f}% of the step, "
          f"{100 * (full - half) / full:.1f}% of the phase moved")
