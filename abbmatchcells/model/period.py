# Hand model of the delay element's period

import numpy
from scipy import interpolate, optimize

from .. import conditions
from ..bench import compare
from ..bench import fit as linefit
from ..bench.stage import FRACTIONS, POINTS
from ..blocks import delay_stage
from . import capacitance, fit

STEPS = 400
STAGES = 3
# the reset is counted as done within this of VDD, where the limits' current runs out
RESET_GAP = 0.05

# the model agrees with the settled ring within this factor at tt, so a bound takes it whole
MODEL_ERROR = 1.5
# slowest of the review ring's mismatch samples over its tt period
MISMATCH = 2.3

# role: fitted device; every role must have the fitted device's size
ROLES = {
    ("bias", "leak_n"): "off_n", ("bias", "leak_p"): "off_p", ("stage", "reset_p"): "off_p",
    ("stage", "thyristor_p"): "off_p", ("bias", "diode_n"): "n", ("bias", "mirror_n"): "n",
    ("stage", "sink"): "n", ("stage", "trip_shift"): "n", ("stage", "thyristor_n_limit"): "n",
    ("bias", "diode_p"): "p", ("stage", "reset_p_limit"): "p", ("stage", "thyristor_p_limit"): "p",
    ("stage", "trip_n"): "stack", ("stage", "output_p"): "off_p", ("stage", "output_n_limit"): "n",
    ("stage", "output_p_limit"): "p", ("stage", "output_n"): "out_n",
}


class ModelError(ValueError):
    pass


def _root(function, low, high, what):
    try:
        return optimize.brentq(function, low, high, xtol=1e-9, maxiter=200)
    except ValueError as error:
        raise ModelError(f"no {what} between {low:.3f} V and {high:.3f} V: {error}") from error


class Stage:
    """The delay element and its bias at one condition, from the fits and the capacitance tables.

    wiring, {net: F}, adds wiring capacitance on N1 and on N2 and OUT's edges, as
    the sizing loop takes it from a trial's extracted layout.
    """

    def __init__(self, condition, fits=None, curves=None, sizes=None, wiring=None):
        self.condition = condition
        self.wiring = {net: compare.positive(f"the wiring on {net}", value, "number of F")
                       for net, value in (wiring or {}).items()}
        unknown = set(self.wiring) - set(delay_stage.WIRED)
        if unknown:
            raise ModelError(f"wiring on {', '.join(sorted(unknown))}: the model takes {', '.join(delay_stage.WIRED)}")
        self.process, self.temp, self.vdd = conditions.lookup(condition)
        fits = fits if fits is not None else fit.load()
        curves = curves if curves is not None else capacitance.load()
        self.sizes = sizes or delay_stage.load()
        if condition not in fits:
            raise ModelError(f"no device fits at {condition}; run make fits")
        if condition not in curves:
            raise ModelError(f"no capacitance curves at {condition}; run make fits")
        self.devices = {}
        for name, entry in fits[condition].items():
            self.devices[name] = (entry["kind"], fit.parameters(entry), entry["vth0"])
        for (section, role), name in ROLES.items():
            drawn, fitted = self.sizes[section][role], fits[condition][name]
            if (drawn["w"], drawn["l"], drawn.get("stack", 1)) != (fitted["w"], fitted["l"], fitted["stack"]):
                raise ModelError(f"{role} is {drawn['w']:g}/{drawn['l']:g} um, but the {name} fit is of "
                                 f"{fitted['w']:g}/{fitted['l']:g} um; run make fits on these sizes")
        drawn = self.sizes["capacitor"]["c1"]
        if curves[condition]["c1_size"] != (drawn["w"], drawn["l"], drawn["units"]):
            raise ModelError("C1's curve is of {:g}/{:g} um x {}, but C1 is drawn {:g}/{:g} um x {}; run make fits"
                             .format(*curves[condition]["c1_size"], drawn["w"], drawn["l"], drawn["units"]))
        c1 = curves[condition]["c1"]
        self._c1 = interpolate.PchipInterpolator([v for v, _ in c1], [c for _, c in c1], extrapolate=False)
        self._c1_range = (c1[0][0], c1[-1][0])
        self._n1 = curves[condition]["n1"]
        self._edges = {edge: curves[condition][edge] for edge in capacitance.EDGES}
        self.bias = self._solve_bias()

    def units(self, section, role):
        return self.sizes[section][role]["units"]

    def _bias(self, device, gate, drain, source, body):
        kind, values, vth = self.devices[device]
        return values, fit.bias_of(kind, drain, gate, source, body), vth

    def current(self, device, gate, drain, source, body):
        """Current in A into the drain of one fitted device at node voltages."""
        values, bias, vth = self._bias(device, gate, drain, source, body)
        return float(fit.current(values, bias, vth, self.temp))

    def source_current(self, device, gate, drain, source, body):
        """Current in A out of the source of one fitted device at node voltages."""
        values, bias, vth = self._bias(device, gate, drain, source, body)
        return float(fit.source_current(values, bias, vth, self.temp))

    def capacitance(self, node, vcon):
        """N1's capacitance in F: C1 at its gate-to-VCON voltage and the parasitic part."""
        difference = node - vcon
        low, high = self._c1_range
        if not low - 1e-9 <= difference <= high + 1e-9:
            raise ModelError(f"N1 - VCON of {difference:.3f} V is outside the capacitor table "
                             f"({low:g} to {high:g} V)")
        c1 = float(self._c1(min(max(difference, low), high)))
        parasitic = float(numpy.interp(node, [v for v, _ in self._n1], [c for _, c in self._n1]))
        return (c1 + parasitic) * 1e-15 + self.wiring.get("N1", 0.0)

    def _solve_bias(self):
        vdd = self.vdd

        # VBN: the diode carries what the off pfets' drains and the off nfets' sources give it
        def reference(vbn):
            leak = self.units("bias", "leak_p") * self.current("off_p", vdd, vbn, vdd, vdd) \
                + self.units("bias", "leak_n") * self.source_current("off_n", vbn, vdd, vbn, 0)
            return self.units("bias", "diode_n") * self.current("n", vbn, vbn, 0, 0) - leak

        vbn = _root(reference, 1e-4, vdd / 2, "VBN")
        i_ref = self.units("bias", "diode_n") * self.current("n", vbn, vbn, 0, 0)

        # VBP: the diode pfet carries the mirror nfet's current
        def mirror(vbp):
            return self.units("bias", "mirror_n") * self.current("n", vbn, vbp, 0, 0) \
                - self.units("bias", "diode_p") * self.current("p", vbp, vbp, vdd, vdd)

        vbp = _root(mirror, 0.05, vdd - 1e-4, "VBP")
        i_vbp = self.units("bias", "mirror_n") * self.current("n", vbn, vbp, 0, 0)
        return {"vbn": vbn, "vbp": vbp, "i_ref": i_ref, "i_vbp": i_vbp}

    def sink(self, node):
        return self.units("stage", "sink") * self.current("n", self.bias["vbn"], node, 0, 0)

    def limit(self, drain):
        """One pfet limit unit's current with its drain at a voltage."""
        return self.current("p", self.bias["vbp"], drain, self.vdd, self.vdd)

    def reset_leak(self, node):
        """reset_p's off-current into N1 while IN is high, its source held near VDD by its limits."""
        return self.units("stage", "reset_p") * self.current("off_p", self.vdd, node, self.vdd, self.vdd)

    def diode(self, current):
        """S2, the voltage of trip_shift carrying a current."""
        units = self.units("stage", "trip_shift")
        return _root(lambda s2: units * self.current("n", s2, s2, 0, 0) - current, 0.0, self.vdd / 2,
                     "S2 for the diode's current")

    def chain(self, node, n2):
        """Current of the thyristor pfet and its limits into N2, with N1 at a voltage."""
        units = self.units("stage", "thyristor_p_limit")
        thyristor = self.units("stage", "thyristor_p")

        def balance(t2):
            return units * self.limit(t2) - thyristor * self.current("off_p", node, n2, t2, self.vdd)

        t2 = _root(balance, n2 + 1e-6, self.vdd - 1e-6, "T2 of the thyristor pfet")
        return units * self.limit(t2)

    def trip(self):
        """N1 at which trip_n, 0.1 V across it, can no longer carry the thyristor pfet's current."""
        units = self.units("stage", "trip_n")

        def through(node):
            # the thyristor pfet's current with N2 0.1 V above S2, and S2 at that current
            current = self.chain(node, self.diode(self.chain(node, 0.0)) + 0.1)
            return current, self.diode(current)

        def margin(node):
            current, s2 = through(node)
            return units * self.current("stack", node, s2 + 0.1, s2, 0) - current

        level = _root(margin, 0.02, self.vdd - 0.02, "trip level")
        current, s2 = through(level)
        return {"trip_v": level, "i_trip": current, "s2": s2}

    def output_leak(self, n2):
        """Current through output_n and its limits while OUT is high and N2 sits at a voltage."""
        units = self.units("stage", "output_n")
        limits = self.units("stage", "output_n_limit")
        vbn, vdd = self.bias["vbn"], self.vdd

        def balance(outn):
            return units * self.current("out_n", n2, vdd, outn, 0) - limits * self.current("n", vbn, outn, 0, 0)

        outn = _root(balance, 1e-6, vdd / 2, "the output's source node")
        return limits * self.current("n", vbn, outn, 0, 0)

    def fired_pull(self):
        """The fired thyristor nfet's current through its limits to S2, with trip_n off."""
        units = self.units("stage", "thyristor_n_limit")
        vbn = self.bias["vbn"]
        shift = self.units("stage", "trip_shift")
        s2 = _root(lambda s: shift * self.current("n", s, s, 0, 0) - units * self.current("n", vbn, self.vdd / 2, s, 0),
                   0.0, self.vdd / 2, "S2 with the thyristor nfet fired")
        return units * self.current("n", vbn, self.vdd / 2, s2, 0)

    def charge(self, edge, low, high):
        """Charge in C that moves a switching node from one voltage to another, from its
        capacitance curve, held flat beyond the curve's ends."""
        points = self._edges[edge]
        grid = numpy.linspace(low, high, 101)
        values = numpy.interp(grid, [v for v, _ in points], [c for _, c in points]) * 1e-15
        wire = self.wiring.get("N2" if edge == "n2" else "OUT", 0.0) * (high - low)
        return float(numpy.sum((values[1:] + values[:-1]) / 2 * numpy.diff(grid))) + wire

    def edges(self, trip):
        """Times of the edges that follow the trip: N2 rising to where output_p gives
        way to the output's pull-down, OUT falling to VDD/2, and OUT rising to VDD/2 once
        N2 has fallen at the reset."""
        vdd, half = self.vdd, self.vdd / 2
        down = self.units("stage", "output_n_limit") * self.current("n", self.bias["vbn"], half, 0, 0)
        up = self.units("stage", "output_p_limit") * self.limit(half)
        output = self.units("stage", "output_p")
        switch = _root(lambda n2: output * self.current("off_p", n2, half, vdd, vdd) - down,
                       trip["s2"], vdd, "N2 at which the output switches")
        rise = self.charge("n2", trip["s2"], switch) / trip["i_trip"] + self.charge("out_fall", half, vdd) / down
        return {"n2_switch_v": switch, "edge_rise": rise, "edge_fall": self.charge("out_rise", 0.0, half) / up}

    def _integral(self, low, high, function, steps=STEPS):
        grid = numpy.linspace(low, high, steps + 1)
        values = numpy.array([function(v) for v in grid])
        if not numpy.all(numpy.isfinite(values)) or numpy.any(values < 0):
            raise ModelError("a current of the model does not keep its sign over the swing")
        weights = numpy.ones(steps + 1)
        weights[1:-1:2], weights[2:-1:2] = 4, 2
        return float(numpy.sum(weights * values) * (high - low) / (3 * steps))

    def delays(self, share=0.5):
        """Td, Tf, the period in s of a ring of three at VCON = share * VDD, and the ring's
        average supply current in A."""
        if not 0 < share < 1:
            raise ModelError(f"VCON must lie between 0 and VDD, not {share:g} VDD")
        vdd, vcon = self.vdd, share * self.vdd
        trip = self.trip()
        level = trip["trip_v"]
        pull = self.fired_pull()
        reset_units = self.units("stage", "reset_p_limit")

        def timing(v):
            current = self.sink(v) - self.reset_leak(v)
            if current <= 0:
                raise ModelError(f"the sink does not overcome reset_p's leakage at N1 = {v:.3f} V")
            return current

        def reset(v):
            current = reset_units * self.limit(v) - self.sink(v) - (pull if v < level else 0.0)
            if current <= 0:
                raise ModelError(f"the reset does not overcome the sink at N1 = {v:.3f} V")
            return current

        # timing: the sink, less reset_p's leakage, carries N1 from VDD to the trip level
        td = self._integral(level, vdd, lambda v: self.capacitance(v, vcon) / timing(v))

        # reset: the limits lift N1 from VSS back to the trip level against the sink and the fired nfet
        tf = self._integral(0.0, level, lambda v: self.capacitance(v, vcon) / reset(v))
        edge = self.edges(trip)
        td += edge["edge_rise"]
        tf += edge["edge_fall"]
        period = STAGES * (td + tf)

        # supply: the reset's charge and what the sink takes through it, the sink while N1 rests
        # near VDD (IN is low for Td + 2 Tf), the thyristor pfet's current through trip_n and
        # output_n's while that current lifts N2 to the diode's voltage, and the leakage of
        # reset_p while IN is high and of output_p while OUT is low
        top = vdd - RESET_GAP
        rise = self._integral(0.0, top, lambda v: self.capacitance(v, vcon) / reset(v), 40)
        drawn = self._integral(0.0, top, lambda v: self.capacitance(v, vcon) * reset_units * self.limit(v)
                               / reset(v), 40)
        held = self.sink(vdd) * max(0.0, td + 2 * tf - rise)
        def through(v):
            current = self.chain(v, 0.0)
            return current + self.output_leak(self.diode(current))

        chain = self._integral(level, vdd, lambda v: through(v) * self.capacitance(v, vcon) / timing(v), 40)
        leak = self._integral(level, vdd, lambda v: self.reset_leak(v) * self.capacitance(v, vcon) / timing(v), 40) \
            + self.reset_leak(0.0) * (td + tf) \
            + self.units("stage", "output_p") * self.current("off_p", vdd, 0.0, vdd, vdd) * (td + 2 * tf)
        supply = self.bias["i_ref"] + self.bias["i_vbp"] + STAGES * (drawn + held + chain + leak) / period
        return {"td": td, "tf": tf, "period": period, "vcon": vcon, "i_ring": supply, **trip, **self.bias,
                **edge, "i_sink_top": self.sink(vdd), "i_sink_trip": self.sink(level), "i_fired": pull}


def figures(condition, fits=None, curves=None, sizes=None, shares=FRACTIONS, wiring=None):
    """The model at each VCON point of a condition, with the implied line fit and the
    period bounds over those points."""
    stage = Stage(condition, fits, curves, sizes, wiring)
    points = [stage.delays(share) for share in shares]
    vcon = [point["vcon"] for point in points]
    line = linefit.linear(vcon, [1 / point["period"] for point in points], 0.5 * stage.vdd)
    longest = max(point["period"] for point in points)
    return {"points": points, "line": line, "vdd": stage.vdd, "bound": headroom(longest),
            "bound_mismatch": headroom(longest, mismatch=True)}


def headroom(period, mismatch=False):
    """A period bound from a model period in s: the model's error, and for a mismatch run
    the slowest sample's share."""
    try:
        period = compare.positive("a period", period, "number of s")
    except ValueError as error:
        raise ModelError(str(error)) from error
    return period * MODEL_ERROR * (MISMATCH if mismatch else 1)


def bound(condition, share=None, mismatch=False, fits=None, curves=None, sizes=None):
    """Period bound in s for a bench's stop time, which the bench multiplies by its count
    of periods: the model's longest period over the VCON points (or at one share of
    VDD), times the model's error, and times the slowest mismatch sample's share for a
    mismatch run. A run at VDD 0.9 V takes its corner's own 0.9 V condition."""
    stage = Stage(condition, fits, curves, sizes)
    shares = FRACTIONS if share is None else (share,)
    longest = max(stage.delays(value)["period"] for value in shares)
    return headroom(longest, mismatch)
