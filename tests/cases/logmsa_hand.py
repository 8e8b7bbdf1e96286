# ---------------------------------------------------------------------------
# logmsa_hand.py : second computation of the logmsa test missions
# ---------------------------------------------------------------------------
# Written apart from lib/wearchar/logmsa.tcl, from Equations 3.4 and 3.5
# and the transitions of Figure 3.9 of the thesis "Abstraction of Aging
# Models for High Level Degradation Prediction". Its printed values are
# the expected results of tests/logmsa.test. Run: python3 logmsa_hand.py
import math

KB = 8.617333262e-5
YEAR = 365.25 * 86400
P = dict(K=1.0, B=0.02, beta=0.6, tau_c=1e4, tau_e=1e6, e0=0.1, tox=2.0)


def factor(kelvin, volts):
    return (P["K"] * math.exp(-P["e0"] / (KB * kelvin))
            * math.exp(P["B"] * volts / (P["tox"] * KB * kelvin)))


def equation(kelvin, volts, ts, tr):
    return factor(kelvin, volts) * math.log(
        1 + ts / P["tau_c"] * (1 / (1 + tr / P["tau_e"])) ** P["beta"])


def curve(a, x, theta):
    return a * math.log(1 + x * theta / P["tau_c"]
                        * (1 + (1 - x) * theta / P["tau_e"]) ** (-P["beta"]))


def root(function, low, high):
    for _ in range(300):
        middle = (low + high) / 2
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def mission(phases, stress, volts=1.8):
    shift, theta, held, following, ends, peak = 0.0, 0.0, None, None, [], 0.0
    for kind, kelvin, duty, years in phases:
        seconds = years * YEAR
        x = 0.0 if kind == "idle" else stress * duty
        a = 0.0 if kind == "idle" else factor(kelvin, volts)
        start = shift
        if shift > curve(a, x, theta):
            if held is None:
                xq = following
                ts, tr = xq * theta, (1 - xq) * theta
                held = [ts, tr, shift / math.log(
                    1 + ts / P["tau_c"] * (1 + tr / P["tau_e"]) ** (-P["beta"])), 0.0]
            ts, tr, scale, elapsed = held

            def relax(tau):
                return scale * math.log(1 + ts / P["tau_c"] * (
                    1 + (tr + elapsed + tau) / P["tau_e"]) ** (-P["beta"]))
            if relax(seconds) > curve(a, x, theta + seconds):
                shift = relax(seconds)
                held[3] += seconds
                print("  relaxes through the phase")
            else:
                meet = root(lambda tau: relax(tau) - curve(a, x, theta + tau), 0, seconds)
                print("  relaxation meets the new curve after %.6g s at %.9g V" % (meet, relax(meet)))
                shift = curve(a, x, theta + seconds)
                held, following = None, x
            theta += seconds
        else:
            same = 0.0 if (x == 0 or shift <= 0) else root(lambda t: shift - curve(a, x, t), 0, theta)
            print("  degrades from equivalent time %.6g s" % same)
            theta = same + seconds
            shift = curve(a, x, theta)
            held, following = None, x
        if kind == "stress" and duty > 0:
            peak = max(peak, start, shift)
        ends.append(shift)
    print("  phase ends %s, peak %.16g" % (" ".join("%.16g" % v for v in ends), peak))


print("A(350 K, 1.5 V) = %.16g" % factor(350, 1.5))
print("Equation 3.4, ts 1e5 s, tr 0: %.16g" % equation(350, 1.5, 1e5, 0))
print("Equation 3.4, ts 1e5 s, tr 3e6 s: %.16g" % equation(350, 1.5, 1e5, 3e6))
print("high-low-high, 400 K, duty 1, 0.8, 1, one year each, s = 1")
mission([("stress", 400, 1.0, 1), ("stress", 400, 0.8, 1), ("stress", 400, 1.0, 1)], 1.0)
print("hot then cold, 400 K then 370 K, duty 1, one year each, s = 1")
mission([("stress", 400, 1.0, 1), ("stress", 370, 1.0, 1)], 1.0)
print("cold then hot")
mission([("stress", 370, 1.0, 1), ("stress", 400, 1.0, 1)], 1.0)
