"""Operating point of revision 3 planned on the network: head room at the low rail and the trim's reach.

The inputs are V_C, V(A), V_P and V(N) at 1.1 V and code 18 on the revision-2
sizes (RS 250 kOhm, RP 355 kOhm, R2C 321 kOhm, R2P 809 kOhm), each corner's
nominal devices, from operating points of the whole reference. X is taken
as a stiff source, so the arms' current into X is left out; on transistors
that moved the zero-TC weight, and R2C/R2P was set again there.

    python3 -m scripts.plan_operating_point 0.82 0.85 117e3 4.7e6 53e3 80e3
"""

import sys

import numpy as np
from scipy.optimize import brentq

from satref.model_fit import BITS, leg_value

# corner: temperature: (V_C, V(A), V_P, V(N)) in mV
MEASURED = {
    "slow_hot": {-20: (380.4, 764.3, 495.2, 391.4), 27: (352.7, 813.8, 570.8, 392.9), 85: (315.3, 875.2, 660.2, 391.6)},
    "fast": {-20: (281.1, 694.9, 504.7, 326.6), 27: (252.2, 742.3, 579.5, 327.1), 85: (213.6, 799.0, 672.2, 325.8)},
    "slow": {-20: (373.7, 752.6, 488.6, 385.1), 27: (344.8, 799.9, 563.3, 385.5), 85: (305.9, 858.3, 654.7, 383.8)},
    "tt": {-20: (326.5, 728.5, 502.5, 356.8), 27: (297.2, 775.5, 577.2, 357.0), 85: (258.3, 834.2, 670.8, 355.7)},
}
RP, R2C, R2P = 355e3, 321e3, 809e3
VDD_MV = 1100.0
SWITCH_OHMS = 2e3
MISMATCH = 0.024          # 2.5 sigma of the untrimmed output over 40 samples
TEMPS = (-20, 27, 85)


def solve(corner, temp, rs_scale, rp_scale, r2c, r2p, leg):
    """Head room and the voltages at P and N with the new RS, RP and divider."""
    vc, va, vp, vn = MEASURED[corner][temp]
    transfer = vp / RP + (vp - vn) / R2P          # the copy of the head current into P
    rp = rp_scale * RP

    # nodes P and N
    matrix = np.array([[1 / rp + 1 / r2p, -1 / r2p], [-1 / r2p, 1 / r2c + 1 / r2p + 1 / leg]])
    vp_new, vn_new = np.linalg.solve(matrix, np.array([transfer, vc / r2c]))
    va_new = vc + rs_scale * (va - vc)
    return {"vsd_mp1": VDD_MV - va_new, "vds_mnc": va_new - vp_new, "vp": vp_new, "vn": vn_new}


def leg_ohms(code, r1, lsb, fixed):
    segments = [lsb * 2 ** bit for bit in range(BITS)]
    return r1 + leg_value(code, fixed, segments, SWITCH_OHMS)


def vref(corner, temp, sizes, code):
    rs_scale, rp_scale, r2c, r2p, r1, lsb, fixed = sizes
    leg = leg_ohms(code, r1, lsb, fixed)
    return solve(corner, temp, rs_scale, rp_scale, r2c, r2p, leg)["vn"] * r1 / leg


def plan(rs_scale, rp_scale, arms, r1, lsb, fixed):
    """R2C/R2P for zero TC at tt with the arms' parallel value held, then each corner's trim."""
    def drift(ratio):
        sizes = (rs_scale, rp_scale, arms * (1 + ratio), arms * (1 + 1 / ratio), r1, lsb, fixed)
        return vref("tt", 85, sizes, 16) - vref("tt", -20, sizes, 16)

    ratio = brentq(drift, 0.05, 5)
    sizes = (rs_scale, rp_scale, arms * (1 + ratio), arms * (1 + 1 / ratio), r1, lsb, fixed)
    print(f"RS {rs_scale * 250:.0f}k  RP {rp_scale * RP / 1e3:.0f}k  R2C {sizes[2] / 1e3:.1f}k  R2P {sizes[3] / 1e3:.1f}k  "
          f"R1 {r1 / 1e6:.2f}M  LSB {lsb / 1e3:.1f}k  fixed {fixed / 1e3:.0f}k")

    for corner in MEASURED:
        outputs = np.array([vref(corner, 27, sizes, code) for code in range(32)])
        code = int(np.argmin(abs(outputs - 300)))
        high = int(np.argmin(abs(outputs * (1 + MISMATCH) - 300)))
        low = int(np.argmin(abs(outputs * (1 - MISMATCH) - 300)))
        leg = leg_ohms(code, r1, lsb, fixed)
        rooms = [solve(corner, temp, rs_scale, rp_scale, sizes[2], sizes[3], leg) for temp in (-20, 85)]
        print(f"  {corner:9s} code {code:2d} ({high} to {low} with mismatch)  top code {outputs[31]:.1f} mV, "
              f"{outputs[31] * (1 - MISMATCH):.1f} low sample  largest step {np.max(np.diff(outputs) / outputs[:-1]) * 100:.2f}%  "
              f"Vsd(MP1) {min(r['vsd_mp1'] for r in rooms):.0f} mV  Vds(MNc) {min(r['vds_mnc'] for r in rooms):.0f} mV")


if __name__ == "__main__":
    plan(*map(float, sys.argv[1:7]))
