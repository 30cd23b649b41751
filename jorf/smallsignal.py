import numpy as np

BOLTZMANN = 1.380649e-23

# node order of one half of the filter
NODES = ["x1", "out1", "y1", "x2", "out2", "y2"]
NOISE_SOURCES = ["m1", "m2", "m3", "ib1", "ib2"]


class Stage:
    """One half of a source-follower-coupled cell, small-signal values in S and F."""

    def __init__(self, gm1, gm2, gm3, c1, c2, c3, gds1=0.0, gds2=0.0, gds3=0.0,
                 g_ib1=0.0, g_ib2=0.0, gm_ib1=0.0, gm_ib2=0.0, cx=0.0, gamma=1.0):
        self.gm1, self.gm2, self.gm3 = gm1, gm2, gm3
        self.c1, self.c2, self.c3 = c1, c2, c3
        self.gds1, self.gds2, self.gds3 = gds1, gds2, gds3
        self.g_ib1, self.g_ib2 = g_ib1, g_ib2
        self.gm_ib1, self.gm_ib2 = gm_ib1, gm_ib2
        self.cx = cx
        self.gamma = gamma

    def noise_psd(self, temp_k):
        """Drain current noise densities in A^2/Hz, one per source."""
        four_kt = 4 * BOLTZMANN * temp_k * self.gamma
        return {"m1": four_kt * self.gm1, "m2": four_kt * self.gm2, "m3": four_kt * self.gm3,
                "ib1": four_kt * self.gm_ib1, "ib2": four_kt * self.gm_ib2}


def _stamp(matrix, s, stage, x, out, y, vin_node):
    """Add one cell's KCL rows; vin_node is None for the filter input (driven)."""
    g = matrix
    # m1: source out, gate vin, drain x; current source to drain
    # i1 = gm1 (v_out - v_in) + gds1 (v_out - v_x), out of node out, into node x
    for node, sign in ((x, +1), (out, -1)):
        g[node, out] += sign * (stage.gm1 + stage.gds1)
        g[node, x] -= sign * stage.gds1
        if vin_node is not None:
            g[node, vin_node] -= sign * stage.gm1
    # m2: source at vdd (ground), gate y, drain out; i2 = -gm2 v_y - gds2 v_out into out
    g[out, y] -= stage.gm2
    g[out, out] -= stage.gds2
    # m3: source y, gate x, drain ground; i3 = gm3 (v_y - v_x) + gds3 v_y out of y
    g[y, y] -= stage.gm3 + stage.gds3
    g[y, x] += stage.gm3
    # current source outputs and capacitors
    g[x, x] -= stage.g_ib1 + s * stage.cx
    g[y, y] -= stage.g_ib2 + s * stage.c3
    g[x, x] -= s * stage.c1
    g[x, out] += s * stage.c1
    g[out, out] -= s * stage.c1 + s * stage.c2
    g[out, x] += s * stage.c1


def system(freq, stages, load=0.0):
    """Nodal matrices (KCL rows as sum of currents into each node = 0) and the input column."""
    n = len(NODES)
    mats = np.zeros((len(freq), n, n), dtype=complex)
    rhs = np.zeros((len(freq), n), dtype=complex)
    for k, f in enumerate(freq):
        s = 2j * np.pi * f
        g = mats[k]
        _stamp(g, s, stages[0], 0, 1, 2, None)
        _stamp(g, s, stages[1], 3, 4, 5, 1)
        g[4, 4] -= s * load
        # filter input drives m1 of the first cell: move gm1 v_in to the right side
        rhs[k, 0] = -stages[0].gm1
        rhs[k, 1] = +stages[0].gm1
    return mats, rhs


def transfer(freq, stages, load=0.0):
    """Voltage gain from the filter input to out2 of one half."""
    mats, rhs = system(freq, stages, load)
    return np.array([np.linalg.solve(m, -r)[4] for m, r in zip(mats, rhs)])


def noise_contributions(freq, stages, temp_k, load=0.0):
    """Output noise density squared (V^2/Hz) at out2 of one half, by cell and source."""
    mats, _ = system(freq, stages, load)
    result = {}
    # each noise current flows source to drain inside its device
    placements = {
        "m1": lambda x, out, y: (out, x),
        "m2": lambda x, out, y: (None, out),
        "m3": lambda x, out, y: (y, None),
        "ib1": lambda x, out, y: (x, None),
        "ib2": lambda x, out, y: (None, y),
    }
    for index, stage in enumerate(stages):
        nodes = (0, 1, 2) if index == 0 else (3, 4, 5)
        psd = stage.noise_psd(temp_k)
        for name in NOISE_SOURCES:
            leaving, entering = placements[name](*nodes)
            injection = np.zeros(len(NODES), dtype=complex)
            if leaving is not None:
                injection[leaving] -= 1.0
            if entering is not None:
                injection[entering] += 1.0
            gain = np.array([np.linalg.solve(m, -injection)[4] for m in mats])
            result[f"stage{index + 1}.{name}"] = np.abs(gain) ** 2 * psd[name]
    return result


def butterworth_caps(gm, fc, gm3_ratio=1.0):
    """Node capacitances of the two cells for gm1 = gm2 = gm and gm3 = gm3_ratio gm."""
    g = gm / (2 * np.pi * fc)
    stage1 = {"c1": 2.618 * g, "c2": g, "c3": gm3_ratio * g / 2.618}
    stage2 = {"c1": 0.618 * g, "c2": 1.618 * g}
    return stage1, stage2


def butterworth(freq, fc, order=5):
    """Magnitude of the Butterworth low-pass response."""
    return 1.0 / np.sqrt(1.0 + (np.asarray(freq) / fc) ** (2 * order))


def synthesize(gm, fc, parasitics, start=None, iterations=30):
    """Node capacitances (c1a, c2a, c3a, c1b, c2b) that bring the model with the given
    fixed parasitics (cx1, cx2, cy2 in F, and gm3 of each cell) closest to the Butterworth
    magnitude, by Gauss-Newton on the log magnitude from fc/20 to 2 fc."""
    freq = np.logspace(np.log10(fc / 20), np.log10(2 * fc), 60)
    target = np.log(butterworth(freq, fc))
    if start is None:
        first, second = butterworth_caps(gm, fc, parasitics["gm3a"] / gm)
        start = [first["c1"], first["c2"], first["c3"], second["c1"], second["c2"]]
    x = np.log(np.array(start, dtype=float))

    def response(logc):
        c = np.exp(logc)
        cells = [Stage(gm, gm, parasitics["gm3a"], c[0], c[1], c[2], cx=parasitics["cx1"]),
                 Stage(gm, gm, parasitics["gm3b"], c[3], c[4], parasitics["cy2"], cx=parasitics["cx2"])]
        h = transfer(freq, cells)
        return np.log(np.abs(h / h[0]))

    for _ in range(iterations):
        residual = response(x) - target
        jacobian = np.empty((len(freq), len(x)))
        for k in range(len(x)):
            step = np.zeros(len(x))
            step[k] = 1e-4
            jacobian[:, k] = (response(x + step) - response(x)) / 1e-4
        delta, *_ = np.linalg.lstsq(jacobian, -residual, rcond=None)
        x = x + np.clip(delta, -0.2, 0.2)
        if np.max(np.abs(delta)) < 1e-7:
            break
    error_db = 20 / np.log(10) * np.max(np.abs(response(x) - target))
    return np.exp(x), error_db
