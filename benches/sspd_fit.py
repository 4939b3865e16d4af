#!/usr/bin/env python3
"""sspd_fit.py SWEEP: fit I(theta) = a sin + b cos + c to the phase sweep of sspd_sweep.sh.

Kpd is the fitted amplitude in uA/rad (the slope at a zero of a sinusoid). Two zeros: the one
where I rises with theta (later sampling gives more current into vctl) and the one where it falls.
"""
import sys, math
import numpy as np

def main():
    rows, cur = {}, None
    for line in open(sys.argv[1]):
        k, _, v = line.partition("=")
        k, v = k.strip(), v.strip()
        if k == "theta":
            cur = v; rows[cur] = {}
        elif cur is not None:
            rows[cur][k] = float(v)
    th = sorted(float(k) for k in rows if k != "zero_amplitude")
    if len(th) < 6:
        sys.exit("sspd_fit: too few phases")
    i = np.array([rows["%g" % x]["iavg_ua"] for x in th])
    r = np.radians(th)
    A = np.column_stack([np.sin(r), np.cos(r), np.ones_like(r)])
    (a, b, c), *_ = np.linalg.lstsq(A, i, rcond=None)
    k = math.hypot(a, b); p = math.degrees(math.atan2(b, a))   # I = k sin(theta + p) + c
    resid = np.max(np.abs(A @ [a, b, c] - i))
    print("kpd_ua_per_rad = %.4f" % k)
    print("fit_offset_ua = %.4f" % c)
    print("fit_resid_max_ua = %.4f" % resid)
    s = math.degrees(math.asin(max(-1, min(1, -c / k))))
    z_up = (s - p) % 360            # rising zero: I crosses 0 going up
    z_dn = (180 - s - p) % 360
    ps = 1e12 / 6.4e9 / 360
    zs = (z_up + 180) % 360 - 180
    print("zero_rising_theta_deg = %.2f  (sampling %.2f ps from d4's rising zero crossing at ref's edge)" % (zs, zs * ps))
    # local slope at the rising zero: secant between the sampled phases around it (30 deg apart)
    ii = list(i) + [i[0]]; tt = list(th) + [th[0] + 360]
    for n in range(len(th)):
        if ii[n] <= 0 < ii[n + 1]:
            sl = (ii[n + 1] - ii[n]) / math.radians(tt[n + 1] - tt[n])
            print("kpd_local_ua_per_rad = %.4f  (secant %g..%g deg)" % (sl, tt[n], tt[n + 1]))
    print("zero_falling_theta_deg = %.2f" % z_dn)
    for t in th:
        x = rows["%g" % t]
        print("theta %5.0f  iavg_ua %8.4f  held_mv %8.2f  droop_mv %7.3f  ripple_mv %6.3f  c_trk %6.2f  c_hld %6.2f"
              % (t, x["iavg_ua"], x["held_mv"], x["droop_mv"], x["ripple_mv"], x["c_trk_ff"], x["c_hld_ff"]))
    if "zero_amplitude" in rows:
        z = rows["zero_amplitude"]
        for kk in sorted(z):
            print("zero_amp %s = %g" % (kk, z[kk]))

if __name__ == "__main__":
    main()
