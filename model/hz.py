"""Charge-conservation H(z) of the band-pass Sallen-Key SC biquad"""

import math
from dataclasses import dataclass, replace

import numpy as np

FS = 100e6
F0 = 1e6
Q = 2.0

# Node names of the differential half circuit. The driven nodes are
# ground (also the differential VCMI), the input and the amplifier's
# output and source, which follow Y.
GROUND, INPUT, OUTPUT, SOURCE = "gnd", "in", "out", "src"
X, Y = "x", "y"
PLATE_R1, PLATE_RF, PLATE_R2 = "p_r1", "p_rf", "p_r2"
DRIVEN = (GROUND, INPUT, OUTPUT, SOURCE)


@dataclass
class Design:
    """Single-ended capacitor values (F) and the amplifier seen by the filter

    C1 and C3 are the half-circuit values, so the capacitor drawn between
    the two halves is half of each. Parasitics are carried separately, so
    the drawn capacitor is the value here.
    """

    c1: float = 1.15e-12
    c2: float = 2.0e-12
    c3: float = 0.30e-12
    cr1: float = 39e-15
    cr2: float = 35e-15
    crf: float = 330e-15
    gain: float = 1.30
    # plate parasitics of each toggle branch (switch junctions, wiring)
    plate_r1: float = 0.0
    plate_rf: float = 0.0
    plate_r2: float = 0.0
    # node parasitics on X and Y to ground
    node_x: float = 0.0
    node_y: float = 0.0
    # amplifier input two-port: Y to output, Y to the pair source
    c_y_out: float = 0.0
    c_y_src: float = 0.0
    source_gain: float = 0.0
    # plate voltage just after its switch opens, over that of the node it
    # leaves (channel charge and clock feedthrough of the switch)
    sample_r1: float = 1.0
    sample_rf: float = 1.0
    join_r1: float = 1.0
    join_rf: float = 1.0
    join_r2: float = 1.0
    # channel charge per volt that a switch on X or Y leaves on that node
    # as it opens (F)
    node_r1: float = 0.0
    node_rf: float = 0.0
    node_r2: float = 0.0
    # switches clocked in the other phase, by name (S1 to S6)
    swapped: tuple = ()

    def with_gain(self, gain):
        return replace(self, gain=gain)


def capacitors(d):
    """Half-circuit capacitors as (node, node, farad)"""
    return [
        (PLATE_R1, GROUND, d.cr1 + d.plate_r1),
        (PLATE_RF, GROUND, d.crf + d.plate_rf),
        (PLATE_R2, GROUND, d.cr2 + d.plate_r2),
        (X, GROUND, d.c1 + d.node_x),
        (X, Y, d.c2),
        (Y, GROUND, d.c3 + d.node_y),
        (Y, OUTPUT, d.c_y_out),
        (Y, SOURCE, d.c_y_src),
    ]


# every switch: the plate, the node it joins and the phase it closes in
# CR1 samples the input in phase 1 and gives its charge to X in phase 2, CRf
# toggles between the output and X, and CR2 between Y and VCMI, which is
# ground differentially.
SWITCHES = {
    "S1": (PLATE_R1, INPUT, 1), "S2": (PLATE_R1, X, 2),
    "S3": (PLATE_RF, OUTPUT, 1), "S4": (PLATE_RF, X, 2),
    "S5": (PLATE_R2, Y, 1), "S6": (PLATE_R2, GROUND, 2),
}


def switches(d, phase):
    """Plate connections closed in a phase (1 or 2)"""
    unknown = set(d.swapped) - set(SWITCHES)
    if unknown:
        raise ValueError(f"no switch {', '.join(sorted(unknown))}")
    closed = []
    for name, (plate, node, own) in SWITCHES.items():
        if (phase == own) != (name in d.swapped):
            closed.append((plate, node))
    return closed


NODES = [X, Y, PLATE_R1, PLATE_RF, PLATE_R2, GROUND, INPUT, OUTPUT, SOURCE]
INDEX = {name: i for i, name in enumerate(NODES)}


def groups(closed):
    """Nodes joined by closed switches, as a map node -> group root"""
    parent = {n: n for n in NODES}

    def root(n):
        while parent[n] != n:
            n = parent[n]
        return n

    for a, b in closed:
        ra, rb = root(a), root(b)
        if ra != rb:
            parent[rb] = ra
    return {n: root(n) for n in NODES}


def channels(d):
    """Per plate, the charge per volt left on it by the switch to its driven
    node and by the switch to its floating node, and that left on the
    floating node (F)"""
    caps = {a: c for a, b, c in capacitors(d) if a.startswith("p_")}
    ratios = {PLATE_R1: (d.sample_r1, d.join_r1, d.node_r1), PLATE_RF: (d.sample_rf, d.join_rf, d.node_rf),
              PLATE_R2: (1.0, d.join_r2, d.node_r2)}
    return {plate: ((sample - 1) * caps[plate], (join - 1) * caps[plate], node)
            for plate, (sample, join, node) in ratios.items()}


def phase_matrices(d, phase):
    """Node voltages at the end of a phase: v_new = A v_old + b u

    u is the input voltage during the phase. Each floating group keeps its
    charge, the output follows G times Y, the source follows Y.
    """
    a, b, _ = phase_system(d, phase)
    return a, b


def phase_system(d, phase, isolated=False):
    """A and b of a phase, and g, the response of every node to a voltage
    added to the amplifier's output (its curvature, or its noise)

    With isolated set, every switch is open, and A gives the step of every
    node for a unit charge put on each node (kT/C noise as a switch opens).
    """
    closed = [] if isolated else switches(d, phase)
    before = {} if isolated else dict(switches(d, 3 - phase))
    channel = {} if isolated else channels(d)
    root = groups(closed)
    roots = sorted(set(root.values()), key=NODES.index)
    col = {r: i for i, r in enumerate(roots)}
    caps = capacitors(d)
    n = len(NODES)
    m = len(roots)

    lhs = np.zeros((m, m))
    rhs_old = np.zeros((m, n))
    rhs_in = np.zeros(m)
    rhs_error = np.zeros(m)
    y_root = root[Y]

    for r in roots:
        row = col[r]
        members = [k for k in NODES if root[k] == r]

        # pin a driven group to its source
        driven = [k for k in members if k in DRIVEN]
        if len(driven) > 1:
            raise ValueError(f"phase {phase} shorts {driven}")
        if driven:
            lhs[row, row] = 1.0
            if driven[0] == INPUT:
                rhs_in[row] = 1.0
            elif driven[0] == OUTPUT:
                lhs[row, col[y_root]] -= d.gain
                rhs_error[row] = 1.0
            elif driven[0] == SOURCE:
                lhs[row, col[y_root]] -= d.source_gain
            continue

        # conserve the charge of a floating group
        if isolated:
            for k in members:
                rhs_old[row, INDEX[k]] = 1.0
        for a, b, c in caps:
            for near, far in ((a, b), (b, a)):
                if root[near] == r and root[far] != r:
                    lhs[row, row] += c
                    lhs[row, col[root[far]]] -= c
                    if not isolated:
                        rhs_old[row, INDEX[near]] += c
                        rhs_old[row, INDEX[far]] -= c

        # A switch that opened at the end of the last phase left part of its
        # channel charge on the plate and the rest on a floating node. One that
        # closes now draws its channel charge from the group, like a capacitor
        # that starts empty.
        for plate, (sample_share, join_share, node_share) in channel.items():
            left = before.get(plate)
            if left in DRIVEN:
                if root[plate] == r:
                    rhs_old[row, INDEX[plate]] += sample_share
            elif left is not None:
                if root[plate] == r:
                    rhs_old[row, INDEX[plate]] += join_share
                if root[left] == r:
                    rhs_old[row, INDEX[plate]] += node_share
            now = dict(closed).get(plate)
            if now is not None and now not in DRIVEN and root[plate] == r:
                lhs[row, row] += join_share + node_share

    solve = np.linalg.solve(lhs, np.column_stack([rhs_old, rhs_in, rhs_error]))
    expand = np.zeros((n, m))
    for k in NODES:
        expand[INDEX[k], col[root[k]]] = 1.0
    full = expand @ solve
    return full[:, :n], full[:, n], full[:, n + 1]


def state_space(d):
    """One clock period from the end of phase 1 to the next: x' = M x + B u"""
    a2, b2 = phase_matrices(d, 2)
    a1, b1 = phase_matrices(d, 1)
    m = a1 @ a2
    # the input held over the period, where a phase 2 takes it as well
    b = a1 @ b2 + b1
    c = np.zeros(len(NODES))
    c[INDEX[OUTPUT]] = 1.0
    return m, b, c


def response(d, freqs, fs=FS):
    """H(e^jwT) at the end of phase 1 for an input sampled in phase 1"""
    m, b, c = state_space(d)
    return _evaluate(m, b, c, freqs, fs)


def _evaluate(m, b, c, freqs, fs):
    """H(z) = c z (zI - M)^-1 b = c (I - M/z)^-1 b on the unit circle"""
    z = np.exp(2j * math.pi * np.atleast_1d(np.asarray(freqs, dtype=float)) / fs)
    systems = np.eye(len(m))[None, :, :] - m[None, :, :] / z[:, None, None]
    right = np.broadcast_to(b.astype(complex), (len(z), len(b)))[..., None]
    return np.linalg.solve(systems, right)[..., 0] @ c


def impulse(d, count):
    """h[n] for a unit input sample at n = 0"""
    m, b, c = state_space(d)
    x = b.copy()
    h = []
    for _ in range(count):
        h.append(c @ x)
        x = m @ x
    return np.array(h)


def poles(d):
    m, _, _ = state_space(d)
    eig = np.linalg.eigvals(m)
    return eig[np.abs(eig) > 1e-9]


@dataclass
class Figures:
    f0: float
    bw: float
    peak_db: float


def figures(d, fs=FS, lo=100e3, hi=10e6):
    """Centre frequency, -3 dB bandwidth and peak gain of H(z)"""
    m, b, c = state_space(d)

    def magnitude(f):
        return np.abs(_evaluate(m, b, c, f, fs))

    # locate the peak on a coarse grid, then by golden section
    f = np.geomspace(lo, hi, 401)
    k = int(np.argmax(magnitude(f)))
    a, z = f[max(k - 1, 0)], f[min(k + 1, len(f) - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        p, q = z - ratio * (z - a), a + ratio * (z - a)
        if magnitude([p])[0] > magnitude([q])[0]:
            z = q
        else:
            a = p
    f0 = 0.5 * (a + z)
    peak = magnitude([f0])[0]

    # find the -3 dB points on each side by bisection
    edge = peak / math.sqrt(2.0)
    low = _crossing(magnitude, lo, f0, edge)
    high = _crossing(magnitude, f0, hi, edge)
    return Figures(f0=f0, bw=high - low, peak_db=20 * math.log10(peak))


def stable(d):
    """All poles inside the unit circle"""
    return bool(np.max(np.abs(poles(d))) < 1.0)


def gain_for_bandwidth(d, target=F0 / Q, step=0.01, walks=40, iterations=40):
    """G that puts the -3 dB bandwidth of a design at a target (Hz)

    The bandwidth falls as G rises, down to zero where the poles reach the
    unit circle. The search walks from the design's own G in steps of 1 %
    until the target is bracketed, then bisects on log G. Past the unit
    circle the bandwidth of the unit-circle response rises again, so every
    trial G must give a stable filter. A target that no stable G within the
    walk reaches raises ValueError.
    """
    if not target > 0:
        raise ValueError(f"bandwidth target {target!r} is not a positive frequency")

    def excess(gain):
        trial = d.with_gain(gain)
        if not stable(trial):
            raise ValueError(f"G {gain:.4f} is unstable before the bandwidth reaches {target / 1e3:.1f} kHz")
        try:
            return math.log(figures(trial).bw / target)
        except ValueError as error:
            raise ValueError(f"no G gives a bandwidth of {target / 1e3:.1f} kHz ({error} at G {gain:.4f})") from None

    # walk until the bandwidth crosses the target
    low = high = d.gain
    error = excess(low)
    if error == 0.0:
        return low
    rising = error > 0
    for _ in range(walks):
        ahead = (high if rising else low) * (1 + step if rising else 1 / (1 + step))
        moved = excess(ahead)
        if abs(moved) >= abs(error) and (moved > 0) == (error > 0):
            raise ValueError(f"the bandwidth does not fall as G rises near G {ahead:.4f}")
        if rising:
            low, high = high, ahead
        else:
            low, high = ahead, low
        if (moved > 0) != (error > 0) or moved == 0.0:
            break
        error = moved
    else:
        raise ValueError(f"no G within {walks} steps of {step:.0%} gives a bandwidth of {target / 1e3:.1f} kHz")

    # bisect on log G, with the bandwidth above the target at low
    for _ in range(iterations):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def _crossing(magnitude, a, b, level):
    """Frequency between a and b where the magnitude crosses level"""
    ga = magnitude([a])[0] - level
    gb = magnitude([b])[0] - level
    if ga * gb > 0:
        raise ValueError("no -3 dB point in range")
    for _ in range(50):
        mid = 0.5 * (a + b)
        gm = magnitude([mid])[0] - level
        if ga * gm <= 0:
            b, gb = mid, gm
        else:
            a, ga = mid, gm
    return 0.5 * (a + b)


def analog_bandpass(freqs, f0=F0, q=Q, peak=1.0):
    """Second-order analog band-pass with the given centre, Q and peak"""
    s = 2j * math.pi * np.atleast_1d(freqs)
    w0 = 2 * math.pi * f0
    return peak * (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)


def design_for(target_f0=F0, target_bw=F0 / Q, target_peak_db=0.0,
               base=None, iterations=30):
    """Adjust C1, CR1 and CRf so that H(z) meets f0, bandwidth and peak

    C2, C3, CR2 and G stay as given. Newton steps on the logarithms of the
    three capacitors, with a numerical Jacobian.
    """
    d = base or Design()
    names = ("c1", "crf", "cr1")
    goal = np.array([math.log(target_f0), math.log(target_bw), target_peak_db / 20 * math.log(10)])

    def error(design):
        fig = figures(design)
        return np.array([math.log(fig.f0), math.log(fig.bw), fig.peak_db / 20 * math.log(10)]) - goal

    for _ in range(iterations):
        e = error(d)
        if np.max(np.abs(e)) < 1e-5:
            break
        jac = np.zeros((3, 3))
        for i, name in enumerate(names):
            step = getattr(d, name) * 1e-4
            jac[:, i] = (error(replace(d, **{name: getattr(d, name) + step})) - e) / math.log(1 + 1e-4)
        delta = np.linalg.solve(jac, -e)
        delta = np.clip(delta, -0.2, 0.2)
        d = replace(d, **{name: getattr(d, name) * math.exp(dx) for name, dx in zip(names, delta)})
    else:
        raise RuntimeError("capacitor search did not converge")
    return d
