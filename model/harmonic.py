# Harmonic transfer of the switched network

import math

import numpy as np
import scipy.linalg

# Capacitances below this share of the largest are taken as zero, and the nodes that
# carry none are solved as algebraic nodes in each interval.
ZERO_SHARE = 1e-9

# The expm reference needs an invertible capacitance matrix, so it raises every node to
# at least this much to ground. Its pole lies near 3 PHz for 50 Ohm.
FLOOR_FARAD = 1e-18

IN, OUT = 0, 1


def _phi1(x):
    """(exp(x) - 1) / x, with its series near zero."""
    x = np.asarray(x, dtype=complex)
    small = np.abs(x) < 1e-6
    safe = np.where(small, 1.0, x)
    return np.where(small, 1.0 + x / 2 + x * x / 6, np.expm1(safe) / safe)


class Network:
    """The eight-path notch as a linear periodically switched RC network.

    Nodes are RFIN, RFOUT, then plates A_0 .. A_{N-1} and B_0 .. B_{N-1}, then, when the
    parameters give board coupling capacitors, the source and load sides of those
    capacitors (``source_node`` and ``load_node``; otherwise these are RFIN and RFOUT).
    Every switch is
    a resistor, ``switch_ohm`` inside its path's window and ``off_ohm`` outside it, so the
    network is linear and time-invariant between window edges. Each interval is solved
    exactly from the modes of its own conductance and capacitance matrices (generalised
    symmetric eigenproblem), which is the matrix exponential of that interval's system in
    diagonal form. ``interval_maps_expm`` gives the same maps through scipy.linalg.expm of
    the augmented system, as a reference.

    The system is taken as a descriptor system: directions that carry no capacitance
    (a port without capacitance, the common mode of a path without plate capacitance)
    are solved algebraically in each interval and feed the nodes directly. A floating
    direction with neither capacitance nor conductance (an off path with infinite off
    resistance) is held at zero, which it cannot affect.

    Example::

        network = Network(FilterParameters(fs_hz=433e6))
        response = network.response(np.linspace(300e6, 560e6, 2001), [0])
    """

    def __init__(self, params, shared_modes=None):
        self.params = params
        paths = params.paths
        self.paths = paths
        self.size = 2 + 2 * paths
        self.plate_a = 2 + np.arange(paths)
        self.plate_b = 2 + paths + np.arange(paths)
        self.source_node, self.load_node = IN, OUT
        if params.board_farad > 0:
            self.source_node, self.load_node = self.size, self.size + 1
            self.size += 2

        # capacitance matrix
        ground = np.zeros(self.size)
        ground[self.plate_a] = params.plate_in_farad
        ground[self.plate_b] = params.plate_out_farad
        ground[IN] = params.port_in_farad
        ground[OUT] = params.port_out_farad
        self.ground_farad = ground
        capacitance = np.diag(ground)
        capacitance[IN, IN] += params.bridge_farad
        capacitance[OUT, OUT] += params.bridge_farad
        capacitance[IN, OUT] -= params.bridge_farad
        capacitance[OUT, IN] -= params.bridge_farad
        series = list(zip(self.plate_a, self.plate_b, [params.path_farad] * paths))
        if params.board_farad > 0:
            series += [(self.source_node, IN, params.board_farad), (OUT, self.load_node, params.board_farad)]
        for a, b, farad in series:
            capacitance[a, a] += farad
            capacitance[b, b] += farad
            capacitance[a, b] -= farad
            capacitance[b, a] -= farad
        self.capacitance = capacitance

        # split into charged and algebraic directions
        values, basis = scipy.linalg.eigh(capacitance)
        charged = values > ZERO_SHARE * values.max()
        self.charged = basis[:, charged]
        self.algebraic = basis[:, ~charged]
        self.reduced_capacitance = np.diag(values[charged])

        # A switch's channel capacitance exists only while it conducts, so each interval
        # has its own capacitance matrix and node charge, not voltage, carries across edges.
        self.varying = params.channel_farad > 0
        if self.varying:
            if self.algebraic.shape[1]:
                raise ValueError("channel_farad needs capacitance to ground at every port and plate")
            self.charged = np.eye(self.size)
            self.algebraic = np.zeros((self.size, 0))
            self.reduced_capacitance = capacitance

        # switch terminals, S1_k then S2_k
        self.switch_nodes = [(IN, a) for a in self.plate_a] + [(b, OUT) for b in self.plate_b]
        self.intervals = self._intervals()
        # modes depend on the on-states alone, so networks at other fs may share them
        self._modes = {} if shared_modes is None else shared_modes

    def _intervals(self):
        """Start, length and on-state of each interval between window edges, or the
        profile's intervals with each path's share of full-on conductance."""
        if self.params.profile is not None:
            return list(self.params.profile)
        period = self.params.period_s
        windows = self.params.phase_windows
        edges = {0.0}
        for start, stop in windows:
            edges.add(start % period)
            edges.add(stop % period)
        edges = sorted(edges) + [period]
        intervals = []
        for begin, end in zip(edges[:-1], edges[1:]):
            if end - begin <= period * 1e-12:
                continue
            middle = 0.5 * (begin + end)
            on = tuple(bool(((middle - start) % period) < (stop - start)) for start, stop in windows)
            intervals.append((begin, end - begin, on))
        return intervals

    def switch_resistances(self, on):
        """Resistance of each switch (S1 then S2) for a path on-state, or for each path's
        share of full-on conductance (the off conductance makes up the rest)."""
        shares = np.asarray(on, dtype=float)
        off = 0.0 if math.isinf(self.params.off_ohm) else 1.0 / self.params.off_ohm
        conductance = shares / self.params.switch_ohm + (1.0 - np.minimum(shares, 1.0)) * off
        with np.errstate(divide="ignore"):
            path_ohm = np.where(conductance > 0, 1.0 / np.where(conductance > 0, conductance, 1.0), math.inf)
        return np.concatenate([path_ohm, path_ohm])

    def conductance(self, on):
        conductance = np.zeros((self.size, self.size))
        conductance[self.source_node, self.source_node] += 1.0 / self.params.source_ohm
        conductance[self.load_node, self.load_node] += 1.0 / self.params.load_ohm
        if not math.isinf(self.params.feed_ohm):
            conductance[IN, IN] += 1.0 / self.params.feed_ohm
            conductance[OUT, OUT] += 1.0 / self.params.feed_ohm

        # An idle plate leaks through its own off switch, so the leakage runs from plate to port.
        idle = 1.0 - np.minimum(np.asarray(on, dtype=float), 1.0)
        leaks = np.concatenate([idle * self.params.plate_leak_in_siemens, idle * self.params.plate_leak_out_siemens])
        conductances = [0.0 if math.isinf(ohm) else 1.0 / ohm for ohm in self.switch_resistances(on)]
        for (i, j), g in zip(self.switch_nodes + self.switch_nodes, conductances + leaks.tolist()):
            conductance[i, i] += g
            conductance[j, j] += g
            conductance[i, j] -= g
            conductance[j, i] -= g
        return conductance

    def modes(self, on):
        """Reduced modes of one on-state.

        Returns the rates mu, V (charged coordinates from modes, V^T C_r V = I), the
        node voltages per mode (Psi), the algebraic solve K that maps injected currents
        to node voltages directly, and the projection of injected currents onto the
        modes: q' = -(mu + j w) q + V^T R i, v = Psi q + K i.
        """
        if on not in self._modes and self.varying:
            conductance = self.conductance(on)
            capacitance = self.interval_capacitance(on)
            rates, vectors = scipy.linalg.eigh(0.5 * (conductance + conductance.T), capacitance)
            self._modes[on] = (np.maximum(rates, 0.0), vectors, vectors.T, vectors, np.zeros((self.size, self.size)), capacitance)
        if on not in self._modes:
            conductance = self.conductance(on)
            charged, algebraic = self.charged, self.algebraic
            g_rr = charged.T @ conductance @ charged
            g_rn = charged.T @ conductance @ algebraic
            g_nn = algebraic.T @ conductance @ algebraic
            solve_nn = np.linalg.pinv(g_nn, rcond=1e-15, hermitian=True) if g_nn.size else g_nn
            reduced = g_rr - g_rn @ solve_nn @ g_rn.T
            reduced = 0.5 * (reduced + reduced.T)
            rates, vectors = scipy.linalg.eigh(reduced, self.reduced_capacitance)
            # injected node currents to reduced currents, and to algebraic voltages
            project = charged.T - g_rn @ solve_nn @ algebraic.T
            direct = algebraic @ solve_nn @ algebraic.T
            node_modes = (charged - algebraic @ solve_nn @ g_rn.T) @ vectors
            self._modes[on] = (np.maximum(rates, 0.0), vectors, vectors.T @ project, node_modes, direct, None)
        return self._modes[on]

    def interval_capacitance(self, on):
        """Capacitance matrix of one interval: half of each conducting switch's channel
        capacitance on each of its two terminals, in proportion to its share of full-on."""
        capacitance = self.capacitance.copy()
        shares = np.minimum(np.asarray(on, dtype=float), 1.0)
        half = 0.5 * self.params.channel_farad * np.concatenate([shares, shares])
        for (i, j), extra in zip(self.switch_nodes, half):
            capacitance[i, i] += extra
            capacitance[j, j] += extra
        return capacitance

    # drives: one column a drive, the current injected into each node per volt of drive
    def source_drive(self):
        """Unit EMF behind the source resistance at RFIN, same for every interval."""
        column = np.zeros((self.size, 1))
        column[self.source_node, 0] = 1.0 / self.params.source_ohm
        return [column] * len(self.intervals)

    def load_drive(self):
        """Unit EMF behind the load resistance at RFOUT."""
        column = np.zeros((self.size, 1))
        column[self.load_node, 0] = 1.0 / self.params.load_ohm
        return [column] * len(self.intervals)

    def noise_drive(self):
        """Thermal noise of the source and of every switch, each of density 4kT (V^2/Hz/Ohm).

        A resistor R(t) with series EMF e of density 4kT R(t) injects e / R(t), so a white
        w of density 4kT drives the current w / sqrt(R(t)). The source is column 0 and the
        switches S1_0 .. S1_{N-1}, S2_0 .. S2_{N-1} follow.
        """
        drives = []
        for _, _, on in self.intervals:
            columns = np.zeros((self.size, 1 + 2 * self.paths))
            columns[self.source_node, 0] = 1.0 / math.sqrt(self.params.source_ohm)
            for index, ((i, j), ohm) in enumerate(zip(self.switch_nodes, self.switch_resistances(on))):
                weight = 0.0 if math.isinf(ohm) else 1.0 / math.sqrt(ohm)
                columns[i, 1 + index] += weight
                columns[j, 1 + index] -= weight
            drives.append(columns)
        return drives

    def response(self, frequencies, harmonics, drive=None, nodes=None):
        """Conversion gains from a drive at each frequency to each node at f + m fs.

        frequencies: (F,) in Hz, every one positive. harmonics: (K,) or (F, K) integers m.
        nodes defaults to the source and load nodes.
        Returns (F, K, len(nodes), S) complex phasors per unit drive.
        """
        if nodes is None:
            nodes = (self.source_node, self.load_node)
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        if frequencies.ndim != 1 or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
            raise ValueError("frequencies must be finite and positive")
        harmonics = np.asarray(harmonics)
        if harmonics.ndim == 1:
            harmonics = np.broadcast_to(harmonics, (frequencies.size, harmonics.size))
        if harmonics.shape[0] != frequencies.size:
            raise ValueError("harmonics must have one row a frequency")
        if drive is None:
            drive = self.source_drive()

        omega = 2 * np.pi * frequencies
        omega_s = 2 * np.pi * self.params.fs_hz
        period = self.params.period_s
        order = self.charged.shape[1]
        count = frequencies.size
        identity = np.eye(order)
        rows = list(nodes)

        # interval maps y_next = Phi y + Gamma in modal form
        steps = []
        # With a varying capacitance the state is the node charge: modes read it through
        # V^T and give it back through C V. Otherwise it is the reduced voltage.
        for (begin, length, on), columns in zip(self.intervals, drive):
            rates, vectors, project, node_modes, direct, capacitance = self.modes(on)
            z = -rates[None, :] - 1j * omega[:, None]
            growth = np.exp(z * length)
            forced = length * _phi1(z * length)
            beta = project @ columns
            if capacitance is None:
                inverse, back = vectors.T @ self.reduced_capacitance, vectors
            else:
                inverse, back = vectors.T, capacitance @ vectors
            steps.append((begin, length, back, inverse, z, growth, forced, beta, node_modes[rows], direct[rows] @ columns))

        # close the period
        width = drive[0].shape[1]
        monodromy = np.broadcast_to(identity, (count, order, order)).astype(complex)
        offset = np.zeros((count, order, width), dtype=complex)
        for _, _, back, inverse, _, growth, forced, beta, _, _ in steps:
            transition = back[None, :, :] * growth[:, None, :] @ inverse[None, :, :]
            monodromy = transition @ monodromy
            offset = transition @ offset + back[None, :, :] @ (forced[:, :, None] * beta[None, :, :])
        state = np.linalg.solve(identity[None, :, :] - monodromy, offset)

        # Fourier coefficients of the chosen nodes over the period
        result = np.zeros((count, harmonics.shape[1], len(rows), width), dtype=complex)
        shift = 1j * harmonics * omega_s
        for begin, length, back, inverse, z, growth, forced, beta, outputs, feedthrough in steps:
            modal = np.einsum("ij,fjs->fis", inverse, state)
            particular = beta[None, :, :] / z[:, :, None]
            rotate = np.exp(-shift * begin)
            decaying = length * _phi1((z[:, None, :] - shift[:, :, None]) * length)
            steady = length * _phi1(-shift * length)
            integral = decaying[:, :, :, None] * (modal + particular)[:, None, :, :] - steady[:, :, None, None] * particular[:, None, :, :]
            coefficient = np.einsum("oj,fkjs->fkos", outputs, integral) + steady[:, :, None, None] * feedthrough[None, None, :, :]
            result += rotate[:, :, None, None] * coefficient
            state = (back[None, :, :] * growth[:, None, :]) @ modal + back[None, :, :] @ (forced[:, :, None] * beta[None, :, :])
        return result / period

    def interval_maps_expm(self, frequency, drive=None):
        """Node-voltage Phi and Gamma of every interval from scipy.linalg.expm of the
        augmented system, with every node raised to FLOOR_FARAD to ground."""
        if drive is None:
            drive = self.source_drive()
        omega = 2 * np.pi * frequency
        floor = np.maximum(self.ground_farad, FLOOR_FARAD) - self.ground_farad
        inverse_capacitance = np.linalg.inv(self.capacitance + np.diag(floor))
        maps = []
        for (_, length, on), columns in zip(self.intervals, drive):
            system = -inverse_capacitance @ self.conductance(on) - 1j * omega * np.eye(self.size)
            inputs = inverse_capacitance @ columns
            augmented = np.zeros((self.size + inputs.shape[1],) * 2, dtype=complex)
            augmented[: self.size, : self.size] = system
            augmented[: self.size, self.size :] = inputs
            exponential = scipy.linalg.expm(augmented * length)
            maps.append((exponential[: self.size, : self.size], exponential[: self.size, self.size :]))
        return maps

    def interval_maps(self, frequency, drive=None):
        """Node-voltage Phi and Gamma of every interval from the modal form, for a network
        that has capacitance at every node, to compare with interval_maps_expm."""
        if self.algebraic.shape[1]:
            raise ValueError("interval_maps needs capacitance to ground at every node")
        if drive is None:
            drive = self.source_drive()
        omega = 2 * np.pi * frequency
        maps = []
        for (_, length, on), columns in zip(self.intervals, drive):
            rates, vectors, project, node_modes, _, _ = self.modes(on)
            inverse = vectors.T @ self.reduced_capacitance @ self.charged.T
            z = -rates - 1j * omega
            transition = node_modes * np.exp(z * length) @ inverse
            forced = node_modes @ ((length * _phi1(z * length))[:, None] * (project @ columns))
            maps.append((transition, forced))
        return maps


def conversion(params, frequencies, harmonic, network=None):
    """Gain from the source EMF at f to V(RFOUT) at f + m fs, times 2 sqrt(Rs/RL).

    Negative input frequencies are allowed and use H_m(-f) = conj(H_-m(f)).
    """
    network = network or Network(params)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    harmonic = np.broadcast_to(np.asarray(harmonic), frequencies.shape)
    flip = frequencies < 0
    rows = np.where(flip, -harmonic, harmonic)[:, None]
    gains = network.response(np.abs(frequencies), rows, nodes=(network.load_node,))[:, 0, 0, 0]
    gains = np.where(flip, np.conj(gains), gains)
    return 2.0 * math.sqrt(params.source_ohm / params.load_ohm) * gains


def s_parameters(params, frequencies, network=None):
    """Two-port S (F, 2, 2) at each frequency, referred to source_ohm and load_ohm.

    S21 = 2 V(RFOUT)/Vs sqrt(Rs/RL) and S11 = 2 V(RFIN)/Vs - 1 with the source at RFIN,
    and the same from RFOUT for S12 and S22, all at the input's own frequency (m = 0).
    """
    network = network or Network(params)
    ratio = math.sqrt(params.source_ohm / params.load_ohm)
    forward = network.response(frequencies, [0], network.source_drive())[:, 0, :, 0]
    reverse = network.response(frequencies, [0], network.load_drive())[:, 0, :, 0]
    s = np.empty((forward.shape[0], 2, 2), dtype=complex)
    s[:, 0, 0] = 2.0 * forward[:, IN] - 1.0
    s[:, 1, 0] = 2.0 * forward[:, OUT] * ratio
    s[:, 0, 1] = 2.0 * reverse[:, IN] / ratio
    s[:, 1, 1] = 2.0 * reverse[:, OUT] - 1.0
    return s


def s21(params, frequencies, network=None):
    network = network or Network(params)
    forward = network.response(frequencies, [0], nodes=(network.load_node,))[:, 0, 0, 0]
    return 2.0 * math.sqrt(params.source_ohm / params.load_ohm) * forward


def s11(params, frequencies, network=None):
    network = network or Network(params)
    return 2.0 * network.response(frequencies, [0], nodes=(network.source_node,))[:, 0, 0, 0] - 1.0
