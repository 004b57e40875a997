"""Sampled loop model"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

PERIODS_PER_CYCLE = 8
ALIVE_HALF_PERIODS = 32
HARMONIC_TAPS = (2, 4, 6)
ARMING = ("fb", "ref")

# Distance from the preset level below which PRESET has settled
PRESET_FLOOR_V = 1e-12

# Stage share of the period at which the built line was seen to stop, from the last taps back
STOP_SHARE = 1 / 6

# Relative distance within which an input clock counts as the clock of a measured follower shift
CLOCK_MATCH = 1e-6

NO_MONITOR = "the monitor level needs interp_delay_s, which the fit left out of this parameter set"


class MissingParameter(RuntimeError):
    """A figure that the fit left out of the parameter set was asked for."""


@dataclass
class Flags:
    hl: tuple
    railhi: int
    railsr: int
    raillo: int
    alive: int
    mon: int


@dataclass
class Record:
    time_s: float
    vctrl: float
    vreg: float
    delay: float
    error: float


def level_at(time, period):
    """Level of a clock that is high for the first half period after its rising edge at 0."""
    return int(time % period < period / 2)


def harmonic_levels(delay, period, t_r):
    """HL as the samplers read it, tap k showing the level P0 had at t_r - kD/8."""
    return tuple(level_at(t_r - tap * delay / 8, period) for tap in HARMONIC_TAPS)


def monitor_level(delay, period, ck_to_p0, interp_delay, code):
    """CK as the monitor sampler reads it on the CKOUT edge of a lane code."""
    if interp_delay is None:
        raise MissingParameter(NO_MONITOR)
    return level_at(ck_to_p0 + interp_delay + (code % 128) * delay / 128, period)


def follower_shift(params, fin_hz):
    """VCTRL by which the settled line needs more control than the line deck's curve for the same VREG.

    A fit for one input clock holds the shift measured at that clock and no slope, so it serves that clock alone.
    """
    clock = params.follower_clock_hz or params.tuning_clock_hz
    if params.follower_shift_slope_v is None:
        if abs(fin_hz / clock - 1) > CLOCK_MATCH:
            raise MissingParameter(f"the follower shift was measured at {clock / 1e9:g} GHz only, so it has no value "
                                   f"at {fin_hz / 1e9:g} GHz")
        return params.follower_shift_v
    return params.follower_shift_v + params.follower_shift_slope_v * math.log(fin_hz / clock)


class BandLine:
    """VREG against VCTRL and delay against VREG of one band, with the point where the line stops."""

    def __init__(self, curve, tuning_clock_hz, vdd, shift=0.0):
        running = np.isfinite(curve.delay)
        self.vctrl = curve.vctrl + shift
        self.vreg = curve.vreg
        self.vdd = vdd

        # A band whose line stopped at every step of the tuning clock never runs in the input range
        self.dead = not np.any(running)
        if self.dead:
            return
        self.run_vreg = curve.vreg[running]
        self.run_log_delay = np.log(curve.delay[running])
        if np.any(np.diff(self.run_vreg) <= 0):
            raise ValueError("a band curve needs VREG rising with VCTRL where the line runs")
        if np.any(curve.delay[running] <= 0):
            raise ValueError("a band curve needs positive delays")

        # A band that runs at its top point alone keeps that delay above it, the longest it can have there
        if self.run_vreg.size == 1:
            self.run_vreg = np.array([self.run_vreg[0], self.run_vreg[0] + 1.0])
            self.run_log_delay = np.repeat(self.run_log_delay, 2)

        # Interpolate log D with a continuous slope, because S sets the loop gain and the curve points are coarse
        self.log_delay = PchipInterpolator(self.run_vreg, self.run_log_delay, extrapolate=False)
        self.top_slope = float(self.log_delay.derivative()(self.run_vreg[-1]))

        # Stage share of the period at the last running point of the tuning run
        self.share = float(curve.delay[running][0]) / 8 * tuning_clock_hz
        self.stopped = not running[0]
        self.bottom_slope = float(self.log_delay.derivative()(self.run_vreg[0]))

        # A sweep that ends with the line still running leaves the stop below it, so extend the curve down to the
        # share at which the tuning runs saw the line stop
        if not self.stopped:
            self.share = max(self.share, STOP_SHARE)

    def vreg_at(self, vctrl):
        # Extend the end segments, since the preset may lie past the curve top
        v, r = self.vctrl, self.vreg
        if vctrl < v[0]:
            level = r[0] + (vctrl - v[0]) * (r[1] - r[0]) / (v[1] - v[0])
        elif vctrl > v[-1]:
            level = r[-1] + (vctrl - v[-1]) * (r[-1] - r[-2]) / (v[-1] - v[-2])
        else:
            level = float(np.interp(vctrl, v, r))
        return min(max(level, 0.0), self.vdd)

    def vregs_at(self, vctrls):
        """vreg_at at many VCTRL values at once, each figure equal to that of vreg_at."""
        v, r = self.vctrl, self.vreg
        vctrls = np.asarray(vctrls, dtype=float)
        levels = np.interp(vctrls, v, r)
        below = vctrls < v[0]
        above = vctrls > v[-1]
        levels[below] = r[0] + (vctrls[below] - v[0]) * (r[1] - r[0]) / (v[1] - v[0])
        levels[above] = r[-1] + (vctrls[above] - v[-1]) * (r[-1] - r[-2]) / (v[-1] - v[-2])
        return np.minimum(np.maximum(levels, 0.0), self.vdd)

    def runs_at(self, vregs, period):
        """Whether delay_at gives a finite delay at each VREG, evaluated at once."""
        vregs = np.asarray(vregs, dtype=float)
        if self.dead:
            return np.zeros(vregs.shape, dtype=bool)
        r, d = self.run_vreg, self.run_log_delay
        logs = np.empty(vregs.shape)
        below = vregs < r[0]
        above = vregs > r[-1]
        inside = ~(below | above)
        logs[below] = d[0] + (vregs[below] - r[0]) * self.bottom_slope
        logs[above] = d[-1] + (vregs[above] - r[-1]) * self.top_slope
        logs[inside] = self.log_delay(vregs[inside])
        # math.exp per value, so that the comparison at the stop is the one delay_at makes
        delays = np.array([math.exp(x) for x in logs])
        runs = ~(delays / 8 > self.share * period)
        if self.stopped:
            runs &= ~below
        return runs

    def delay_at(self, vreg, period):
        """Line delay P0 to P8, NaN when a stage needs more than its share of the period."""
        if self.dead:
            return math.nan
        r, d = self.run_vreg, self.run_log_delay
        if vreg < r[0] and self.stopped:
            return math.nan
        if vreg < r[0]:
            delay = math.exp(d[0] + (vreg - r[0]) * self.bottom_slope)
        elif vreg > r[-1]:
            delay = math.exp(d[-1] + (vreg - r[-1]) * self.top_slope)
        else:
            delay = math.exp(float(self.log_delay(vreg)))
        if delay / 8 > self.share * period:
            return math.nan
        return delay


SCALARS = ("vdd", "tuning_clock_hz", "c_loop_f", "leak_a", "pfd_offset_s", "overlap_s", "blind_s",
           "reg_pole_hz", "t_r_s", "vref_lo_v", "vref_sr_v", "vref_hi_v", "preset_vctrl_v", "t_start_s",
           "ck_to_p0_s", "preset_rise_s", "preset_fall_s", "follower_shift_v")

# Figures that a fit may leave out as None, each refused where it is used
OPTIONAL = ("interp_delay_s", "follower_shift_slope_v", "follower_clock_hz")


def check_params(params):
    """Refuse a parameter set with a missing or non-finite figure."""
    for name in SCALARS:
        value = getattr(params, name, None)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"model parameter {name} is missing or not a finite number: {value!r}")
    for name in OPTIONAL:
        if not hasattr(params, name):
            raise ValueError(f"model parameter {name} is missing")
        value = getattr(params, name)
        if value is not None and (not isinstance(value, (int, float)) or not math.isfinite(value)):
            raise ValueError(f"model parameter {name} is neither left out nor a finite number: {value!r}")
    if params.follower_clock_hz is not None and params.follower_clock_hz <= 0:
        raise ValueError("model parameter follower_clock_hz must be positive")
    for name in ("vdd", "tuning_clock_hz", "c_loop_f", "reg_pole_hz", "preset_rise_s", "preset_fall_s"):
        if getattr(params, name) <= 0:
            raise ValueError(f"model parameter {name} must be positive")
    for code, curve in params.pump.items():
        if not (np.all(np.isfinite(curve.i_up)) and np.all(np.isfinite(curve.i_dn))):
            raise ValueError(f"pump curve of ICP {code} has a non-finite current")
    for band, curve in params.bands.items():
        if not (np.all(np.isfinite(curve.vctrl)) and np.all(np.isfinite(curve.vreg))):
            raise ValueError(f"band {band} curve has a non-finite VCTRL or VREG")


class Loop:
    def __init__(self, params, fin_hz, vctrl, band=0, icp=2, armed="fb", phase_s=0.0, time_s=0.0, pden_delay_s=0.0):
        check_params(params)
        if armed not in ARMING:
            raise ValueError(f"unknown arming {armed!r}, use one of {ARMING}")
        if not fin_hz > 0:
            raise ValueError("the input frequency must be positive")
        self.params = params
        self.fin_hz = fin_hz
        self.lines, self.shift = {}, None
        self.line(0)
        self.armed = armed
        self.phase_s = phase_s
        self.pden_delay_s = pden_delay_s
        self.time_s = time_s
        self.clock_on = True
        self.history = []

        # Start settled at the given VCTRL
        self.band = band
        self.icp = icp
        self.vctrl = min(max(vctrl, 0.0), params.vdd)
        self.vreg = self.line(band).vreg_at(self.vctrl)
        self.delay = self.line(band).delay_at(self.vreg, self.period_s)
        self.error = math.nan

        # PFD and sampler state
        self.paired = None
        self.pfd_on = False
        self.pden_periods = 0
        self.last_phase = phase_s
        self.fb_periods = 0
        self.hl = (0, 0, 0)
        self.monitor_sample = None
        self.flags = None
        self.sample_taps(0)

    def line(self, band):
        # Rebuild the lines after a rate change, since the follower's V_GS follows the line current
        shift = follower_shift(self.params, self.fin_hz)
        if shift != self.shift:
            p = self.params
            self.lines = {number: BandLine(curve, p.tuning_clock_hz, p.vdd, shift) for number, curve in p.bands.items()}
            self.shift = shift
        return self.lines[band]

    @property
    def period_s(self):
        return 1 / self.fin_hz

    @property
    def running(self):
        return math.isfinite(self.delay)

    def sample_taps(self, code):
        # Stopped taps hold the level of their last running period
        if self.running:
            self.hl = harmonic_levels(self.delay, self.period_s, self.params.t_r_s)
            self.monitor_sample = (self.delay, self.period_s, code)

    @property
    def mon(self):
        """Monitor sampler level, worked out only when it is read, since a fit may leave out interp_delay_s."""
        p = self.params
        if p.interp_delay_s is None:
            raise MissingParameter(NO_MONITOR)
        if self.monitor_sample is None:
            return 0
        delay, period, code = self.monitor_sample
        return monitor_level(delay, period, p.ck_to_p0_s, p.interp_delay_s, code)

    def pump_charge(self, error, period):
        """Net charge of one period into VCTRL from the pump and the leakage."""
        p = self.params
        curve = p.pump[self.icp]
        i_up = float(np.interp(self.vctrl, curve.vctrl, curve.i_up))
        i_dn = float(np.interp(self.vctrl, curve.vctrl, curve.i_dn))

        # The replica loop has not settled yet, so the up source is still off
        if self.time_s < p.t_start_s:
            i_up = 0.0
        if error is None:
            return i_up * period + p.leak_a * period
        up = max(error - p.pfd_offset_s, 0.0) + p.overlap_s
        down = max(p.pfd_offset_s - error, 0.0) + p.overlap_s
        return i_up * up - i_dn * down + p.leak_a * period

    def phase_detector(self, period, slip=True):
        """Error of this period's pair, or None while INC is held for a whole period."""
        if not self.running:
            self.paired = None
            return None
        if self.paired is None:
            self.paired = math.floor(self.delay / period)
        jump = self.phase_s - self.last_phase
        error = self.delay - self.paired * period - jump

        # Slip a cycle once the error reaches past the blind time
        # The arming pair never slips, because no reset pulse is running when the first FB edge sets DEC.
        reach = period - self.params.blind_s if slip else math.inf
        while error > reach:
            self.paired += 1
            error -= period
        while error < -reach and self.paired > 0:
            self.paired -= 1
            error += period
        return error

    def arm(self, period):
        """Arm the PFD, True when it armed in this period."""
        if self.armed == "fb":
            if not self.running:
                return False

            # In the period that PDEN rises, an FB edge ahead of PDEN is not seen
            if self.pden_periods == 0 and self.delay % period <= self.pden_delay_s % period:
                return False

            # Pair the first FB edge with the next REF edge
            self.paired = math.floor(self.delay / period) + 1
        else:
            # A REF edge first holds INC until the FB edge that follows it
            self.paired = math.floor(self.delay / period) if self.running else None
        self.pfd_on = True
        return True

    def start_armed(self):
        """Arm the PFD on the nearest multiple of the period, as in a loop that has held lock with PDEN high."""
        if not self.running:
            raise ValueError("a stopped line cannot start with the PFD armed")
        self.paired = max(round(self.delay / self.period_s), 1)
        self.pfd_on = True
        self.pden_periods = 1

    def period(self, band, icp, preset, pden, code=0):
        p = self.params
        period = self.period_s
        self.band, self.icp = band, icp
        line = self.line(band)
        start = Record(self.time_s, self.vctrl, self.vreg, self.delay, math.nan)

        # Update the PFD and pump
        if not pden or preset:
            self.pfd_on = False
            self.paired = None
            self.pden_periods = 0
        charge = p.leak_a * period
        error = math.nan
        if self.clock_on:
            armed_now = pden and not preset and not self.pfd_on and self.arm(period)
            if pden and not preset:
                self.pden_periods += 1
            if self.pfd_on:
                paired_error = self.phase_detector(period, slip=not armed_now)
                charge = self.pump_charge(paired_error, period)
                if paired_error is not None:
                    error = paired_error
            else:
                error = self.free_error(period)
            # ALIVE divides FB, which toggles only while the line runs
            if self.running:
                self.fb_periods += 1
        self.last_phase = self.phase_s
        self.error = error
        start.error = error
        self.history.append(start)

        # Move VCTRL, then VREG through the regulator pole
        if preset:
            self.vctrl = self.preset_step(period)
        else:
            self.vctrl = min(max(self.vctrl + charge / p.c_loop_f, 0.0), p.vdd)
        settle = 1 - math.exp(-2 * math.pi * p.reg_pole_hz * period)
        self.vreg += settle * (line.vreg_at(self.vctrl) - self.vreg)
        self.delay = line.delay_at(self.vreg, period)
        self.time_s += period
        if self.clock_on:
            self.sample_taps(code)

    def preset_step(self, period):
        """VCTRL after one period of PRESET, which pulls it towards its level through the divider's RC."""
        p = self.params
        level = p.preset_vctrl_v
        tau = p.preset_rise_s if self.vctrl < level else p.preset_fall_s
        vctrl = level + (self.vctrl - level) * math.exp(-period / tau)

        # Drop a remainder below 1 pV, since rounding would otherwise hold it a few bits off the level for good
        return level if abs(vctrl - level) < PRESET_FLOOR_V else vctrl

    def free_error(self, period):
        # Without a pairing, count the error from the nearest multiple of the period
        if not self.running:
            return math.nan
        return self.delay - max(round(self.delay / period), 1) * period

    def read_flags(self):
        p = self.params
        return Flags(
            hl=self.hl,
            railhi=int(self.vctrl > p.vref_hi_v),
            railsr=int(self.vctrl < p.vref_sr_v),
            raillo=int(self.vreg < p.vref_lo_v),
            alive=self.fb_periods // ALIVE_HALF_PERIODS % 2,
            mon=self.mon,
        )

    def cycle(self, band, icp, preset, pden, code=0):
        for _ in range(PERIODS_PER_CYCLE):
            self.period(band, icp, preset, pden, code)

        # The samplers stop with CK, so the logic keeps its last flags
        if self.clock_on or self.flags is None:
            self.flags = self.read_flags()
        return self.flags
