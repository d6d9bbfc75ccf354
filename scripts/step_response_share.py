#!/usr/bin/env python3
"""How much of a 5 LSB phase step the quantized loop moves in ten reference cycles, with the
DCO gain as designed and at half of it. A ten-cycle iteration of the loop's equations (TDC:
floor plus 1/2; proportional Kp = 0.05 and integral Ki = 1.5625e-4 per cycle; one cycle of
latency); no circuit is simulated. It shows why a comparison of model and transistors on a
ten-cycle step must be judged on the phase moved, not on the step.
"""
import math

KP = 0.05          # DCO phase moved per cycle per unit of phase error
KI = 1.5625e-4     # integral gain per cycle (damping about 2)
STEP_LSB = 5.0     # phase error at the start, TDC LSB
CYCLES = 10


def moved(gain):
    phi, integ = STEP_LSB, 0.0
    pending = 0.0                       # correction decided last cycle, applied this cycle
    for _ in range(CYCLES):
        e = math.floor(phi) + 0.5       # error on a code boundary
        integ += KI * e
        phi -= gain * pending
        pending = KP * e + integ
    return STEP_LSB - phi


if __name__ == "__main__":
    full, half = moved(1.0), moved(0.5)
    print(f"moved at the designed gain: {full:.3f} LSB; at half the gain: {half:.3f} LSB")
    print(f"difference: {100 * (full - half) / STEP_LSB:.1f}% of the step, "
          f"{100 * (full - half) / full:.1f}% of the phase moved")
