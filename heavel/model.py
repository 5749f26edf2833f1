"""Hand model of the 6T bitcell on fitted sg13_lv devices.

Each device is a long-channel MOSFET with velocity saturation, fitted per drawn width and
per corner to DC simulations of single devices (benches/planning/fit_devices.py). The
fitted tables live in heavel/data/, one per corner of cornerMOSlv.lib.
"""

import csv
import math
from dataclasses import dataclass, replace
from pathlib import Path
from statistics import NormalDist

import numpy as np

from . import butterfly

CORNERS = ("tt", "ss", "ff", "sf", "fs")
KINDS = ("nmos", "pmos")
DATA = Path(__file__).resolve().parent / "data"
VDD = 1.2
LENGTH_UM = 0.13
PHI = 0.8
SMOOTHING = 0.07
COLUMNS = (
    "kind", "width_um", "vth0_v", "kprime_ua_per_v2", "ec_v_per_um", "lambda_per_v",
    "gamma_sqrt_v", "eta", "avt_mv_um", "ion_ua", "rms_error",
)
TRANSITIONS = ("0to1", "1to0")


class FitTableError(RuntimeError):
    """The fitted device table is missing, garbled or was made for another corner."""


class UnknownDeviceError(LookupError):
    """No fit exists for the asked kind, width or corner."""


class OutOfRangeError(ValueError):
    """A closed form or solver was asked for a point outside its range."""


# device equations

def drain_current(vgs, vds, vsb, vth0, k, vc, lam, gamma, eta):
    """Drain current in A, all voltages as magnitudes (source-referred).

    The overdrive is smoothed over SMOOTHING (about 2 n kT/q) so that the fit is not
    bent by the weak-inversion points near the trip point; drain-induced barrier
    lowering (eta) moves the threshold with Vds.
    """
    vgs = np.asarray(vgs, dtype=float)
    vds = np.maximum(np.asarray(vds, dtype=float), 0.0)
    vsb = np.asarray(vsb, dtype=float)
    vth = vth0 + gamma * (np.sqrt(np.maximum(PHI + vsb, 0.0)) - math.sqrt(PHI)) - eta * vds
    x = np.minimum((vgs - vth) / SMOOTHING, 40.0)
    vov = SMOOTHING * np.log1p(np.exp(x))
    vdsat = vc * (np.sqrt(1.0 + 2.0 * vov / vc) - 1.0)
    vde = np.minimum(vds, vdsat)
    return k * (vov * vde - 0.5 * vde * vde) / (1.0 + vde / vc) * (1.0 + lam * vds)


@dataclass(frozen=True)
class Device:
    kind: str
    width: float
    vth0: float
    kprime: float
    ec: float
    lam: float
    gamma: float
    eta: float
    avt: float
    dvth: float = 0.0

    @property
    def k(self):
        return self.kprime * 1e-6 * self.width / LENGTH_UM

    @property
    def vc(self):
        return self.ec * LENGTH_UM

    @property
    def sigma_vth(self):
        return self.avt * 1e-3 / math.sqrt(self.width * LENGTH_UM)

    def current(self, vgs, vds, vsb=0.0):
        return drain_current(vgs, vds, vsb, self.vth0 + self.dvth, self.k, self.vc, self.lam, self.gamma, self.eta)

    def on_current(self, vdd=VDD):
        return float(self.current(vdd, vdd))

    def shifted(self, dvth):
        return replace(self, dvth=self.dvth + dvth)


# fitting

def _unpack(params):
    vth0, log_k, log_vc, lam, gamma, eta = params
    return vth0, math.exp(log_k), math.exp(log_vc), lam, gamma, eta


def fit_device(kind, width, vgs, vds, vsb, ids, avt, iterations=200):
    """Least-squares fit of the device equations to simulated magnitudes.

    Residuals are relative to the simulated current plus a floor of 2% of its maximum,
    so that the weak-inversion points neither dominate nor vanish. The on-current point
    weighs ten times as much, since the strength ratios are taken there.
    """
    vgs, vds, vsb, ids = (np.asarray(a, dtype=float) for a in (vgs, vds, vsb, ids))
    floor = 0.02 * ids.max()
    weight = 1.0 / (ids + floor)
    on = (np.abs(vgs - vgs.max()) < 1e-9) & (np.abs(vds - vds.max()) < 1e-9) & (vsb == 0)
    if not on.any():
        raise ValueError("the sweep has no point at the top gate and drain voltage")
    ion = float(ids[on].max())
    weight = np.where(on, 10.0 * weight, weight)

    def residual(p):
        return (drain_current(vgs, vds, vsb, *_unpack(p)) - ids) * weight

    params = np.array([0.4, math.log(2 * ion / 0.64), math.log(1.0), 0.1, 0.2, 0.05])
    damping = 1e-3
    cost = float(np.sum(residual(params) ** 2))
    for _ in range(iterations):
        r = residual(params)
        jacobian = np.empty((r.size, params.size))
        for i in range(params.size):
            step = np.zeros_like(params)
            step[i] = 1e-6
            jacobian[:, i] = (residual(params + step) - r) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r

        # Levenberg-Marquardt step, raising the damping until the cost falls
        while damping < 1e8:
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = params + delta
            trial[3:] = np.maximum(trial[3:], 0.0)
            trial_cost = float(np.sum(residual(trial) ** 2))
            if trial_cost < cost:
                break
            damping *= 4
        else:
            break
        converged = cost - trial_cost < 1e-10 * cost
        params, cost, damping = trial, trial_cost, damping / 3
        if converged:
            break

    vth0, k, vc, lam, gamma, eta = (float(value) for value in _unpack(params))
    rms = math.sqrt(cost / ids.size)
    device = Device(kind, width, vth0, k * 1e6 * LENGTH_UM / width, vc / LENGTH_UM, lam, gamma, eta, avt)
    return device, ion, rms


# fitted tables

def table_path(corner, folder=DATA):
    return Path(folder) / f"sg13_lv_{corner}.csv"


def header_line(script, model_file, corner, run):
    return (f"# generated by {script} from {model_file} section mos_{corner}, "
            f"1.2 V, 27 C, run {run}")


def write_table(path, header, devices):
    with open(path, "w", newline="") as stream:
        stream.write(header + "\n")
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for device, ion, rms in devices:
            writer.writerow([
                device.kind, f"{device.width:.2f}", f"{device.vth0:.5f}", f"{device.kprime:.4f}",
                f"{device.ec:.5f}", f"{device.lam:.5f}", f"{device.gamma:.5f}", f"{device.eta:.5f}",
                f"{device.avt:.3f}",
                f"{ion * 1e6:.3f}", f"{rms:.4f}",
            ])


def load_table(corner, folder=DATA):
    """Fitted devices of one corner, keyed by (kind, width in nm)."""
    if corner not in CORNERS:
        raise UnknownDeviceError(f"unknown corner {corner!r}; the fits cover {', '.join(CORNERS)}")
    path = table_path(corner, folder)
    if not path.is_file():
        raise FitTableError(f"no fit table for corner {corner} at {path}; run benches/planning/fit_devices.py")

    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by "):
        raise FitTableError(f"{path}: first line does not name the script that generated it")
    if "cornerMOSlv.lib" not in lines[0] or f"section mos_{corner}," not in lines[0]:
        raise FitTableError(f"{path}: first line does not name cornerMOSlv.lib section mos_{corner}")

    rows = list(csv.reader(lines[1:]))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise FitTableError(f"{path}: column header is not {','.join(COLUMNS)}")
    if len(rows) < 2:
        raise FitTableError(f"{path}: no devices")

    devices = {}
    for number, row in enumerate(rows[1:], start=3):
        if len(row) != len(COLUMNS):
            raise FitTableError(f"{path}:{number}: expected {len(COLUMNS)} fields, found {len(row)}")
        kind = row[0]
        if kind not in KINDS:
            raise FitTableError(f"{path}:{number}: unknown device kind {kind!r}")
        try:
            values = [float(field) for field in row[1:]]
        except ValueError as error:
            raise FitTableError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise FitTableError(f"{path}:{number}: value not finite")
        width, vth0, kprime, ec, lam, gamma, eta, avt, _, _ = values
        if width <= 0 or kprime <= 0 or ec <= 0 or min(lam, gamma, eta) < 0 or avt <= 0:
            raise FitTableError(f"{path}:{number}: parameter out of its physical range")
        key = (kind, round(width * 1000))
        if key in devices:
            raise FitTableError(f"{path}:{number}: {kind} at {width} um appears twice")
        devices[key] = Device(kind, width, vth0, kprime, ec, lam, gamma, eta, avt)
    return devices


def device(kind, width, corner, folder=DATA):
    devices = load_table(corner, folder)
    key = (kind, round(width * 1000))
    if key not in devices:
        known = sorted(w for k, w in devices if k == kind)
        raise UnknownDeviceError(
            f"no {kind} fit at W = {width} um for corner {corner}; fitted widths are "
            + ", ".join(f"{w / 1000:.2f}" for w in known) + " um")
    return devices[key]


# solvers

def _bisect(function, low, high, iterations=60):
    """Root of a function that rises from low to high, elementwise on arrays."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    low, high = np.broadcast_arrays(low, high)
    low, high = low.copy(), high.copy()
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        above = function(middle) > 0
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return 0.5 * (low + high)


def seevinck_read_snm(vdd, vt, r, q):
    """Read SNM of the full-CMOS cell in the closed form of "Static-noise margin analysis
    of MOS SRAM cells" (Seevinck, List, Lohstroh).

    Square-law devices with one threshold vt; r = beta_PD / beta_PG, q = beta_PU / beta_PG.
    The form assumes the pull-up is off at the corner of the largest square. It raises
    where that corner does not exist and grows optimistic as r + 1 nears (Vs / Vr)^2,
    which at 1.2 V is close to our cell.
    """
    vs = vdd - vt
    vr = vs - r / (r + 1) * vt
    if vr <= 0 or r + 1 - vs * vs / (vr * vr) <= 0:
        raise OutOfRangeError(f"closed form undefined at vdd={vdd}, vt={vt:.3f}, r={r:.3f}")
    k = r / (r + 1) * (math.sqrt((r + 1) / (r + 1 - vs * vs / (vr * vr))) - 1)
    first = (vdd - (2 * r + 1) / (r + 1) * vt) / (1 + r / (k * (r + 1)))
    second = (vdd - 2 * vt) / (1 + k * r / q + math.sqrt(r / q * (1 + 2 * k + r / q * k * k)))
    return vt - (first - second) / (k + 1)


def butterfly_snm(forward, backward, vdd, points=2001):
    """Smaller lobe of the butterfly of QB = forward(Q) and Q = backward(QB)."""
    swept = np.linspace(0.0, vdd, points)
    return butterfly.snm(swept, forward(swept), swept, backward(swept), vdd)


def worst_of_samples(samples):
    """Expected number of standard deviations to the worst of n normal samples (Blom)."""
    if samples < 1:
        raise ValueError("need at least one sample")
    return -NormalDist().inv_cdf((1 - 0.375) / (samples + 0.25))


# the cell

@dataclass(frozen=True)
class Cell:
    """Six devices, index 0 on the Q side (BL) and 1 on the QB side (BLB)."""
    pd: tuple
    pg: tuple
    pu: tuple
    corner: str
    vdd: float = VDD

    def side(self, index):
        return self.pd[index], self.pg[index], self.pu[index]

    def devices(self):
        return {f"{name}{index}": getattr(self, name)[index] for name in ("pd", "pg", "pu") for index in (0, 1)}

    def with_shift(self, name, index, dvth):
        pair = list(getattr(self, name))
        pair[index] = pair[index].shifted(dvth)
        return replace(self, **{name: tuple(pair)})

    # drawn and fitted ratios

    @property
    def cell_ratio(self):
        return self.pd[0].width / self.pg[0].width

    @property
    def pull_up_ratio(self):
        return self.pu[0].width / self.pg[0].width

    @property
    def read_strength(self):
        return self.pd[0].on_current(self.vdd) / self.pg[0].on_current(self.vdd)

    @property
    def pull_up_strength(self):
        return self.pu[0].on_current(self.vdd) / self.pg[0].on_current(self.vdd)

    # static figures

    def read_disturb(self, index=0):
        """Storing-0 node voltage with WL, BL and the other node at VDD."""
        pd, pg, _ = self.side(index)
        vdd = self.vdd
        return float(_bisect(lambda v: pd.current(vdd, v) - pg.current(vdd - v, vdd - v, v), 0.0, vdd))

    def trip_point(self, index=0):
        """Switching voltage V_M of the hold inverter driving node index."""
        pd, _, pu = self.side(index)
        vdd = self.vdd
        return float(_bisect(lambda v: pd.current(v, v) - pu.current(vdd - v, vdd - v), 0.0, vdd))

    def square_law_threshold(self, device=None):
        """Threshold of the square law through the saturated current at 0.75 VDD and VDD."""
        device = device or self.pd[0]
        low = 0.75 * self.vdd
        lower = math.sqrt(float(device.current(low, self.vdd)))
        upper = math.sqrt(float(device.current(self.vdd, self.vdd)))
        return low - lower * (self.vdd - low) / (upper - lower)

    def read_snm(self):
        """Seevinck's closed form on square-law equivalents of the fitted devices.

        The threshold is the pull-down's square-law threshold, and each beta is
        2 I_on / (VDD - V_T)^2, so the closed form sees the fitted on-current ratios.
        """
        pd, pg, pu = self.side(0)
        vt = self.square_law_threshold(pd)
        scale = 2.0 / (self.vdd - vt) ** 2
        beta_pd, beta_pg, beta_pu = (scale * device.on_current(self.vdd) for device in (pd, pg, pu))
        return seevinck_read_snm(self.vdd, vt, beta_pd / beta_pg, beta_pu / beta_pg)

    def _output(self, index, gate, wl, bitline):
        """Node index voltage for a gate voltage on its inverter, with its PG at wl to bitline."""
        pd, pg, pu = self.side(index)
        vdd = self.vdd
        gate = np.asarray(gate, dtype=float)

        def net_down(v):
            down = pd.current(gate, v)
            up = pu.current(vdd - gate, vdd - v)
            if bitline > 0:
                up = up + pg.current(wl - v, bitline - v, v)
            else:
                down = down + pg.current(wl, v)
            return down - up

        return _bisect(net_down, np.zeros_like(gate), np.full_like(gate, vdd))

    def read_snm_numeric(self, points=801):
        """Read SNM from the butterfly of the fitted devices, without the closed form."""
        vdd = self.vdd
        return butterfly_snm(lambda q: self._output(1, q, vdd, vdd),
                             lambda qb: self._output(0, qb, vdd, vdd), vdd, points)

    def hold_snm(self, points=801):
        vdd = self.vdd
        return butterfly_snm(lambda q: self._output(1, q, 0.0, vdd),
                             lambda qb: self._output(0, qb, 0.0, vdd), vdd, points)

    def writes(self, transition, wl, points=1201):
        """True when a static write at word-line voltage wl leaves only the written state.

        The node being written low is swept; its fixed points through both inverters
        are the crossings of the gap. One crossing below the other node means the old
        state and the metastable point have merged and gone.
        """
        falling = 0 if transition == "1to0" else 1
        rising = 1 - falling
        vdd = self.vdd
        low_node = np.linspace(0.0, vdd, points)
        high_node = self._output(rising, low_node, wl, vdd)
        gap = self._output(falling, high_node, wl, 0.0) - low_node
        crossings = np.flatnonzero(np.sign(gap[1:]) != np.sign(gap[:-1]))
        if crossings.size != 1:
            return False
        first = crossings[0]
        return bool(low_node[first] < high_node[first])

    def write_trip(self, transition):
        """Lowest word-line voltage at which a static write flips the cell."""
        if transition not in TRANSITIONS:
            raise ValueError(f"transition is one of {TRANSITIONS}, not {transition!r}")
        low, high = 0.0, self.vdd
        if not self.writes(transition, high):
            raise OutOfRangeError(f"cell does not write {transition} even at WL = VDD")
        for _ in range(14):
            middle = 0.5 * (low + high)
            if self.writes(transition, middle):
                high = middle
            else:
                low = middle
        return high

    def write_margins(self):
        return {transition: self.vdd - self.write_trip(transition) for transition in TRANSITIONS}

    def worst_write_trip(self):
        """Word-line voltage of the harder transition, the greater of the two trips."""
        return max(self.write_trip(transition) for transition in TRANSITIONS)

    def write_margin(self):
        """The lesser of the two static write margins, VDD minus the trip voltage."""
        return min(self.write_margins().values())

    def write_margin_sigma(self, transition):
        """Spread of one transition's static write margin from each device's Pelgrom sigma."""
        nominal = self.vdd - self.write_trip(transition)
        total = 0.0
        for name in ("pd", "pg", "pu"):
            for index in (0, 1):
                sigma = getattr(self, name)[index].sigma_vth
                shifted = self.with_shift(name, index, sigma)
                total += (self.vdd - shifted.write_trip(transition) - nominal) ** 2
        return math.sqrt(total)

    def worst_write_margin(self, samples=40):
        """Expected worst over samples of the lesser transition, static estimate."""
        worst = []
        for transition in TRANSITIONS:
            nominal = self.vdd - self.write_trip(transition)
            worst.append(nominal - worst_of_samples(2 * samples) * self.write_margin_sigma(transition))
        return min(worst)

    def figures(self):
        return {
            "cr": self.cell_ratio,
            "pr": self.pull_up_ratio,
            "read_strength": self.read_strength,
            "pull_up_strength": self.pull_up_strength,
            "read_disturb_v": self.read_disturb(),
            "trip_point_v": self.trip_point(),
            "read_snm_v": self.read_snm(),
            "write_trip_wl_v": self.worst_write_trip(),
        }


def bitcell(corner, sizes=None, vdd=VDD, folder=DATA):
    """The cell from the size table (heavel/cells/sizes.py unless sizes are given)."""
    from heavel.cells import sizes as table

    if sizes is None:
        sizes = table.BITCELL
    if abs(table.LENGTH - LENGTH_UM) > 1e-9:
        raise UnknownDeviceError(f"the fits are at L = {LENGTH_UM} um, the size table has {table.LENGTH} um")
    missing = {"pd", "pg", "pu"} - set(sizes)
    if missing:
        raise KeyError(f"size table lacks {', '.join(sorted(missing))}")
    pd = device("nmos", sizes["pd"], corner, folder)
    pg = device("nmos", sizes["pg"], corner, folder)
    pu = device("pmos", sizes["pu"], corner, folder)
    return Cell((pd, pd), (pg, pg), (pu, pu), corner, vdd)


def worst_corner(values):
    """Corner with the least value, from a mapping of corner to figure."""
    if not values:
        raise ValueError("no corners given")
    return min(values, key=values.get)


# layout cost

def cell_area(sizes):
    """Bitcell outline area in um2, from the layout generator."""
    from heavel.cells.bitcell import Bitcell

    return Bitcell(sizes).area_um2
