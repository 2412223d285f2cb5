"""The output network as its equations: a transformer-based fourth-order resonator.

The primary L1 (drain to vdd, an AC ground) carries C1 in parallel; the secondary L2 carries C2 in
parallel and the 50 ohm port. With coupling k and the unloaded resonances f1 = 1/(2 pi sqrt(L1 C1)) and
f2 = 1/(2 pi sqrt(L2 C2)), the lossless drain impedance has

    a zero at        fz = f2 / sqrt(1 - k^2)
    poles at the roots of (1 - k^2) x^2 - (f1^2 + f2^2) x + f1^2 f2^2 = 0,   x = f^2.

With k = 0.79, f1 = 1.5 f0 and f2 = 1.226 f0 put the zero at 2 f0 and the poles at f0 and 3 f0.
The design takes f1 = 1.6 f0 and f2 = 1.15 f0 (zero at 1.88 f0, poles at 0.97 and 3.1 f0), with
L1 1.9 nH and L2 1.2 nH: the zero a little below 2 f0 and the smaller L2 send less of the drain's 2 f0
current to the port (about -13 dB against -12 dB), and the upper pole's open stays above 3 at every band.

Losses: each winding has a series resistance 2 pi f0 L / Q at the band's own fundamental (Q = 8, as the
specification states); each capacitor bank has a series resistance from its branch quality factor.

    Zs(f)  = 1 / (j w C2 + 1/RL)   with C2 in series with its switch resistance
    Zin(f) = R1 + j w L1 + (w M)^2 / (R2 + j w L2 + Zs),  M = k sqrt(L1 L2)
    Zd(f)  = Zin || C1

The port's share of the drain's harmonic current is the transimpedance V_port / I_drain at n f0
over that at f0: the port's H2 is about 20 log(I2/I1) plus this figure at 2 f0.

Run as a script, it prints for each band the bank values, the predicted zero and poles, the drain load
Rd, the network efficiency at f0, the ratios |Zd(2f0)|/|Zd(f0)| and |Zd(3f0)|/|Zd(2f0)|, which stand
beside the zd bench's figures in the design notes, and the 2 f0 transfer to the port.

The bank losses default to the branch quality factors of the transistor-level banks at tt, band by
band (BANK_Q); the lumped model has no other knowledge of the switches.
"""

import argparse
import math

import numpy as np

BANDS_MHZ = (700, 900, 1200)
K_NOMINAL = 0.79
WINDING_Q = 8.0
RL = 50.0
L1, L2 = 1.9e-9, 1.2e-9
F1_RATIO, F2_RATIO = 1.6, 1.15
# Quality factor of the primary and secondary banks (with the power cell's drain), measured at f0 on the
# transistor-level banks at tt by an AC admittance run (design notes, "Bank values").
BANK_Q = {700: (27.6, 85.8), 900: (30.5, 47.5), 1200: (122.7, 29.4)}


def bank_values(f0, l1, l2, k=K_NOMINAL, f1_ratio=1.5, f2_ratio=None):
    """C1, C2 that place the zero at 2 f0 and the poles at f0 and 3 f0 (or at the given ratios)."""
    if f2_ratio is None:
        f2_ratio = 2.0 * math.sqrt(1.0 - k * k)   # the zero fz = f2 / sqrt(1 - k^2) at 2 f0
    w1 = 2 * math.pi * f1_ratio * f0
    w2 = 2 * math.pi * f2_ratio * f0
    return 1.0 / (w1 * w1 * l1), 1.0 / (w2 * w2 * l2)


def lossless_roots(f1, f2, k):
    """The zero and the two poles of the lossless drain impedance, in the units of f1 and f2."""
    a, b, c = 1.0 - k * k, -(f1 * f1 + f2 * f2), f1 * f1 * f2 * f2
    disc = math.sqrt(b * b - 4 * a * c)
    poles = sorted(math.sqrt(x) for x in ((-b - disc) / (2 * a), (-b + disc) / (2 * a)))
    return f2 / math.sqrt(1.0 - k * k), poles


def _network(freq, f0, l1, c1, l2, c2, k, q, q_c1, q_c2, rl):
    """The network's branch impedances at the frequencies freq, with the losses taken at f0:
    (w, M, Zs, Z22, Zin, Zc1) as in the module's equations (Z22 = R2 + j w L2 + Zs)."""
    w = 2 * np.pi * np.asarray(freq, dtype=float)
    w0 = 2 * math.pi * f0
    r1, r2 = w0 * l1 / q, w0 * l2 / q
    rc1, rc2 = 1.0 / (w0 * c1 * q_c1), 1.0 / (w0 * c2 * q_c2)
    m = k * math.sqrt(l1 * l2)
    zc2 = rc2 + 1.0 / (1j * w * c2)
    zs = 1.0 / (1.0 / zc2 + 1.0 / rl)
    z22 = r2 + 1j * w * l2 + zs
    zin = r1 + 1j * w * l1 + (w * m) ** 2 / z22
    zc1 = rc1 + 1.0 / (1j * w * c1)
    return w, m, zs, z22, zin, zc1


def drain_impedance(freq, f0, l1, c1, l2, c2, k=K_NOMINAL, q=WINDING_Q, q_c1=15.0, q_c2=35.0, rl=RL):
    """Zd at the frequencies freq (Hz), with the winding and bank losses taken at f0."""
    _, _, _, _, zin, zc1 = _network(freq, f0, l1, c1, l2, c2, k, q, q_c1, q_c2, rl)
    return zin * zc1 / (zin + zc1)


def port_transfer(freq, f0, l1, c1, l2, c2, k=K_NOMINAL, q=WINDING_Q, q_c1=15.0, q_c2=35.0, rl=RL):
    """V_port / I_drain at the frequencies freq: the share of a drain current that reaches the port."""
    w, m, zs, z22, zin, zc1 = _network(freq, f0, l1, c1, l2, c2, k, q, q_c1, q_c2, rl)
    i1 = zc1 / (zin + zc1)                  # the primary's share of the drain current
    i2 = -1j * w * m * i1 / z22             # the secondary loop current
    return -i2 * zs


def network_efficiency(f0, l1, c1, l2, c2, k=K_NOMINAL, q=WINDING_Q, q_c1=15.0, q_c2=35.0, rl=RL):
    """Power into the 50 ohm port over power into the drain node at f0, and Zd(f0)."""
    w, m, zs, z22, zin, zc1 = _network(f0, f0, l1, c1, l2, c2, k, q, q_c1, q_c2, rl)
    vd = 1.0                                 # 1 V at the drain
    p_in = 0.5 * (abs(vd) ** 2 * (1.0 / zin + 1.0 / zc1)).real
    i1 = vd / zin
    i2 = -1j * w * m * i1 / z22              # the secondary loop current
    p_load = 0.5 * abs(i2 * zs) ** 2 / rl
    return float(p_load / p_in), complex(1.0 / (1.0 / zin + 1.0 / zc1))


def report(l1=L1, l2=L2, k=K_NOMINAL, f1_ratio=F1_RATIO, f2_ratio=F2_RATIO, scale=1.0, bank_q=None):
    """One row a band: C1, C2 (pF), zero and poles (over f0), Zd(f0), network efficiency, the two
    impedance ratios and the 2 f0 transfer to the port (dB against f0). The banks are the tuned values
    times scale (a MIM corner), so the zero and poles move with it."""
    rows = []
    for band in BANDS_MHZ:
        f0 = band * 1e6
        q_c1, q_c2 = (bank_q or BANK_Q)[band]
        c1, c2 = bank_values(f0, l1, l2, k, f1_ratio, f2_ratio)
        c1, c2 = c1 * scale, c2 * scale
        f1 = 1 / (2 * math.pi * math.sqrt(l1 * c1)) / f0
        f2 = 1 / (2 * math.pi * math.sqrt(l2 * c2)) / f0
        zero, poles = lossless_roots(f1, f2, k)
        eff, zd0 = network_efficiency(f0, l1, c1, l2, c2, k, WINDING_Q, q_c1, q_c2)
        z = np.abs(drain_impedance([f0, 2 * f0, 3 * f0], f0, l1, c1, l2, c2, k, WINDING_Q, q_c1, q_c2))
        vp = np.abs(port_transfer([f0, 2 * f0], f0, l1, c1, l2, c2, k, WINDING_Q, q_c1, q_c2))
        rows.append((band, c1 * 1e12, c2 * 1e12, zero, poles[0], poles[1], zd0.real, zd0.imag, eff,
                     z[1] / z[0], z[2] / z[1], 20 * math.log10(vp[1] / vp[0])))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--l1", type=float, default=L1)
    parser.add_argument("--l2", type=float, default=L2)
    parser.add_argument("--k", type=float, default=K_NOMINAL)
    parser.add_argument("--f1", type=float, default=F1_RATIO, help="primary resonance over f0")
    parser.add_argument("--f2", type=float, default=F2_RATIO,
                        help="secondary resonance over f0 (0: put the zero at exactly 2 f0)")
    parser.add_argument("--scale", type=float, default=1.0, help="both banks times this (MIM corner)")
    args = parser.parse_args()
    print(f"# L1 {args.l1 * 1e9:.2f} nH, L2 {args.l2 * 1e9:.2f} nH, k {args.k}, winding Q {WINDING_Q:g}, "
          f"banks x{args.scale:g}")
    print("# band  C1/pF  C2/pF  zero/f0 pole1/f0 pole2/f0  Rd/ohm  Xd/ohm  eta_net  |Zd2|/|Zd1|  |Zd3|/|Zd2|"
          "  port 2f0/dB")
    for row in report(args.l1, args.l2, args.k, args.f1, args.f2 or None, args.scale):
        print("# {:4d}  {:6.2f} {:6.2f}  {:6.3f}  {:6.3f}  {:6.3f}  {:6.1f}  {:6.1f}  {:6.3f}  {:10.3f}  {:10.2f}"
              "  {:10.1f}".format(*row))


if __name__ == "__main__":
    main()
