# Filter parameters

import math
from dataclasses import dataclass, field, replace


def _finite(name, value, low=None, low_open=False, allow_inf=False):
    """Return value as a float, or raise ValueError naming the parameter."""
    if isinstance(value, bool):
        raise ValueError(f"{name}: expected a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: expected a number, got {value!r}") from None
    if math.isnan(number) or (math.isinf(number) and not (allow_inf and number > 0)):
        raise ValueError(f"{name}: {number} is not finite")
    if low is not None and (number < low or (low_open and number == low)):
        bound = "greater than" if low_open else "at least"
        raise ValueError(f"{name}: {number} must be {bound} {low}")
    return number


@dataclass(frozen=True)
class FilterParameters:
    """Element values of the eight-path notch for the RLC and harmonic models.

    Every value is in SI units. ``windows`` holds one (start_s, stop_s) pair a path, the
    interval within one period in which both of that path's switches are on, read at the
    switch turn-on level. None gives ideal phases: path k from k/(N fs) for 1/(N fs).
    Windows may overlap, leave gaps or be skewed. A start lies within one period of zero
    and a window lasts more than zero and at most one period, so a stop may pass the end
    of the period and then wraps.

    The capacitances are the plate capacitance of each plate to ground and each port's
    own capacitance to ground, without the plates of the conducting path (the model
    connects those itself). ``plate_in_farad`` and ``plate_out_farad``, when given, set the
    plates on the RFIN and RFOUT sides apart, in place of ``plate_farad``. ``bridge_farad``
    couples RFIN to RFOUT directly. ``channel_farad`` is one switch's gate-channel
    capacitance when fully on, which exists only while the switch conducts and then sits
    half on each terminal; it needs capacitance to ground at every port and plate.
    ``plate_leak_in_siemens`` and ``plate_leak_out_siemens`` are the small-signal leakage of
    an idle plate through its own off switch to its port on each side, taken at the voltage
    that the switches' charge injection leaves it at, and act in proportion to the path's
    share of being off. ``off_ohm`` is the off resistance of one switch, infinite unless a
    leakage figure is given.

    ``board_farad`` is the board's coupling capacitor in series with each port (none when
    zero), and ``feed_ohm`` each port's bias feed to AC ground (none when infinite).
    ``scaled_from_hz`` is set by ``at_fs`` to the fs whose block runs the parameters came
    from, so that a caller can refuse a model scaled from another fs.

    ``profile`` replaces the windows with switches that change gradually: a sequence of
    (start_s, length_s, shares) intervals that tile one period from zero, where shares
    holds each path's conductance as a share of the full-on conductance in that interval
    (0 is off, 1 is on; a gate driven above the supply may give a little more than 1).

    Example::

        params = FilterParameters(fs_hz=433e6, switch_ohm=9.0, port_in_farad=1.2e-12,
                                  port_out_farad=1.2e-12)
        params.at_fs(400e6)
    """

    fs_hz: float = 400e6
    paths: int = 8
    source_ohm: float = 50.0
    load_ohm: float = 50.0
    switch_ohm: float = 6.0
    off_ohm: float = math.inf
    path_farad: float = 20e-12
    plate_farad: float = 0.0
    port_in_farad: float = 0.0
    port_out_farad: float = 0.0
    windows: tuple = field(default=None)
    plate_in_farad: float = None
    plate_out_farad: float = None
    bridge_farad: float = 0.0
    profile: tuple = field(default=None)
    channel_farad: float = 0.0
    plate_leak_in_siemens: float = 0.0
    plate_leak_out_siemens: float = 0.0
    board_farad: float = 0.0
    feed_ohm: float = math.inf
    scaled_from_hz: float = None

    def __post_init__(self):
        if isinstance(self.paths, bool) or not isinstance(self.paths, int):
            raise ValueError(f"paths: expected an integer, got {self.paths!r}")
        if self.paths < 2:
            raise ValueError(f"paths: {self.paths} is fewer than 2")
        checked = {
            "fs_hz": _finite("fs_hz", self.fs_hz, 0.0, low_open=True),
            "source_ohm": _finite("source_ohm", self.source_ohm, 0.0, low_open=True),
            "load_ohm": _finite("load_ohm", self.load_ohm, 0.0, low_open=True),
            "switch_ohm": _finite("switch_ohm", self.switch_ohm, 0.0, low_open=True),
            "off_ohm": _finite("off_ohm", self.off_ohm, 0.0, low_open=True, allow_inf=True),
            "path_farad": _finite("path_farad", self.path_farad, 0.0, low_open=True),
            "plate_farad": _finite("plate_farad", self.plate_farad, 0.0),
            "port_in_farad": _finite("port_in_farad", self.port_in_farad, 0.0),
            "port_out_farad": _finite("port_out_farad", self.port_out_farad, 0.0),
            "bridge_farad": _finite("bridge_farad", self.bridge_farad, 0.0),
            "channel_farad": _finite("channel_farad", self.channel_farad, 0.0),
            "plate_leak_in_siemens": _finite("plate_leak_in_siemens", self.plate_leak_in_siemens, 0.0),
            "plate_leak_out_siemens": _finite("plate_leak_out_siemens", self.plate_leak_out_siemens, 0.0),
            "board_farad": _finite("board_farad", self.board_farad, 0.0),
            "feed_ohm": _finite("feed_ohm", self.feed_ohm, 0.0, low_open=True, allow_inf=True),
        }
        for name in ("plate_in_farad", "plate_out_farad"):
            value = getattr(self, name)
            checked[name] = checked["plate_farad"] if value is None else _finite(name, value, 0.0)
        if checked["off_ohm"] <= checked["switch_ohm"]:
            raise ValueError(f"off_ohm: {self.off_ohm} is not above switch_ohm {self.switch_ohm}")
        for name, value in checked.items():
            object.__setattr__(self, name, value)
        if self.windows is not None:
            object.__setattr__(self, "windows", self._checked_windows(self.windows))
        if self.profile is not None:
            if self.windows is not None:
                raise ValueError("profile: give either windows or a profile, not both")
            object.__setattr__(self, "profile", self._checked_profile(self.profile))

    def _checked_profile(self, profile):
        period = self.period_s
        try:
            intervals = [tuple(interval) for interval in profile]
        except TypeError:
            raise ValueError(f"profile: expected (start, length, shares) intervals, got {profile!r}") from None
        if not intervals:
            raise ValueError("profile: no intervals")
        checked = []
        expected_start = 0.0
        for index, interval in enumerate(intervals):
            if len(interval) != 3:
                raise ValueError(f"profile[{index}]: expected (start, length, shares), got {interval!r}")
            start = _finite(f"profile[{index}] start", interval[0])
            length = _finite(f"profile[{index}] length", interval[1], 0.0, low_open=True)
            if abs(start - expected_start) > period * 1e-9:
                raise ValueError(f"profile[{index}]: starts at {start:.4g} s, not where the last ended ({expected_start:.4g} s)")
            try:
                shares = tuple(_finite(f"profile[{index}] share", share, 0.0) for share in interval[2])
            except TypeError:
                raise ValueError(f"profile[{index}]: shares must be a sequence") from None
            if len(shares) != self.paths:
                raise ValueError(f"profile[{index}]: {len(shares)} shares for {self.paths} paths")
            if max(shares) > 2:
                raise ValueError(f"profile[{index}]: a share of {max(shares):.3g} is more than twice full-on")
            checked.append((start, length, shares))
            expected_start = start + length
        if abs(expected_start - period) > period * 1e-9:
            raise ValueError(f"profile: the intervals cover {expected_start:.4g} s, not one period ({period:.4g} s)")
        return tuple(checked)

    def _checked_windows(self, windows):
        period = self.period_s
        try:
            pairs = [tuple(pair) for pair in windows]
        except TypeError:
            raise ValueError(f"windows: expected {self.paths} (start, stop) pairs, got {windows!r}") from None
        if len(pairs) != self.paths:
            raise ValueError(f"windows: {len(pairs)} given for {self.paths} paths")
        checked = []
        for index, pair in enumerate(pairs):
            if len(pair) != 2:
                raise ValueError(f"windows[{index}]: expected (start, stop), got {pair!r}")
            start = _finite(f"windows[{index}] start", pair[0])
            stop = _finite(f"windows[{index}] stop", pair[1])
            if abs(start) >= period:
                raise ValueError(f"windows[{index}]: start {start:.4g} s is not within one period ({period:.4g} s)")
            length = stop - start
            if length <= 0:
                raise ValueError(f"windows[{index}]: stop {stop:.4g} s is not after start {start:.4g} s")
            if length > period * (1 + 1e-9):
                raise ValueError(f"windows[{index}]: {length:.4g} s is longer than a period ({period:.4g} s)")
            checked.append((start, stop))
        return tuple(checked)

    @property
    def period_s(self):
        return 1.0 / self.fs_hz

    @property
    def phase_windows(self):
        """Windows in seconds, the ideal ones when none were given."""
        if self.windows is not None:
            return self.windows
        slot = self.period_s / self.paths
        return tuple((k * slot, (k + 1) * slot) for k in range(self.paths))

    def at_fs(self, fs_hz):
        """The same filter at another fs, each window keeping its share of the period."""
        fs_hz = _finite("fs_hz", fs_hz, 0.0, low_open=True)
        source = self.fs_hz if self.scaled_from_hz is None else self.scaled_from_hz
        marked = None if fs_hz == source else source
        if self.profile is not None:
            scale = self.fs_hz / fs_hz
            profile = tuple((start * scale, length * scale, shares) for start, length, shares in self.profile)
            return replace(self, fs_hz=fs_hz, profile=profile, scaled_from_hz=marked)
        if self.windows is None:
            return replace(self, fs_hz=fs_hz, scaled_from_hz=marked)
        scale = self.fs_hz / fs_hz
        windows = tuple((start * scale, stop * scale) for start, stop in self.windows)
        return replace(self, fs_hz=fs_hz, windows=windows, scaled_from_hz=marked)

    def require_built_here(self, what):
        """Raise ValueError if these parameters were scaled from block runs at another fs."""
        if self.scaled_from_hz is not None:
            raise ValueError(f"{what}: the model at fs = {self.fs_hz / 1e6:g} MHz was scaled from block runs "
                             f"at {self.scaled_from_hz / 1e6:g} MHz; build it from block runs at its own fs")

    @classmethod
    def from_figures(cls, figures, fs_hz=None):
        """Build the parameters from printed block-run figures.

        ``figures`` maps names to numbers or number strings:

        ============================  ======  ==========================================
        name                          unit    meaning
        ============================  ======  ==========================================
        fs_hz                         Hz      switching frequency (or the fs_hz argument)
        switch_ohm                    Ohm     on resistance of one switch
        off_ohm (optional)            Ohm     off resistance, infinite when missing
        path_pf                       pF      path capacitor C
        plate_pf                      pF      each plate to ground
        port_in_pf, port_out_pf       pF      each port to ground
        source_ohm, load_ohm (opt.)   Ohm     port terminations, 50 when missing
        phase_start_ps_k (optional)   ps      turn-on of phase k, k = 0 .. paths-1
        phase_stop_ps_k (optional)    ps      turn-off of phase k
        ============================  ======  ==========================================

        Phase figures come all together or not at all. A missing or garbled entry raises
        ValueError.
        """
        if not hasattr(figures, "get"):
            raise ValueError(f"figures: expected a mapping, got {type(figures).__name__}")

        def number(name, **limits):
            if name not in figures:
                raise ValueError(f"figures: {name} is missing")
            return _finite(name, figures[name], **limits)

        if fs_hz is None:
            fs_hz = number("fs_hz")
        paths = 8
        starts = [f"phase_start_ps_{k}" for k in range(paths)]
        stops = [f"phase_stop_ps_{k}" for k in range(paths)]
        given = [name for name in starts + stops if name in figures]
        windows = None
        if given:
            missing = [name for name in starts + stops if name not in figures]
            if missing:
                raise ValueError(f"figures: phase windows incomplete, missing {', '.join(missing)}")
            windows = tuple((number(start) * 1e-12, number(stop) * 1e-12) for start, stop in zip(starts, stops))
        options = {}
        for name in ("source_ohm", "load_ohm", "off_ohm"):
            if name in figures:
                options[name] = _finite(name, figures[name], allow_inf=name == "off_ohm")
        return cls(
            fs_hz=fs_hz,
            paths=paths,
            switch_ohm=number("switch_ohm"),
            path_farad=number("path_pf") * 1e-12,
            plate_farad=number("plate_pf") * 1e-12,
            port_in_farad=number("port_in_pf") * 1e-12,
            port_out_farad=number("port_out_pf") * 1e-12,
            windows=windows,
            **options,
        )
