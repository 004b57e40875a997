"""pt_ctrl closed around the loop model"""

import math
import sys
import tomllib
from pathlib import Path

from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.loop import Loop  # noqa: E402
from model.search import COMPARATOR_OFFSET_V, CalibrationError, accepted_band, lock_point  # noqa: E402

CONTROL = tomllib.loads((ROOT / "model" / "control.toml").read_text())

# Register addresses, as in the register table
BAND_OVR, ICP_OVR, SEARCH, LOCK_CHECKS, LOL_CHECKS, START_BAND, LANE, STATUS = range(8)
MON_CTRL, MON_FIRST, MON_COUNT, MON_CODE, MON_ONES, MON_BELOW = range(8, 14)

# Flip-flops of the synchroniser on every flag input
SYNC_STAGES = 2
FLAG_NAMES = ("hl", "railhi", "railsr", "raillo", "alive", "mon")

# Inputs tried for a lock in a given band, those in the range first
BAND_INPUTS = [2.4e9 + 0.1e9 * k for k in range(9)] + [3.4e9 + 0.2e9 * k for k in range(14)]

# EVEN and ODD one-hot index of each sector
SECTORS = [(0, 0), (1, 0), (1, 1), (2, 1), (2, 2), (3, 2), (3, 3), (0, 3)]


def lane_vectors(code):
    """EVEN, ODD and WEIGHT of a lane code, from the lane code table."""
    sector, fine = divmod(code, 16)
    even_index, odd_index = SECTORS[sector]
    ones = fine if sector % 2 == 0 else 16 - fine
    return 1 << even_index, 1 << odd_index, (1 << ones) - 1


def lane_code(even, odd, weight):
    """Lane code of decoded vectors, or None when they match no code."""
    if even not in (1, 2, 4, 8) or odd not in (1, 2, 4, 8) or weight & (weight + 1):
        return None
    pair = (even.bit_length() - 1, odd.bit_length() - 1)
    if pair not in SECTORS:
        return None
    sector = SECTORS.index(pair)
    ones = weight.bit_length()
    fine = ones if sector % 2 == 0 else 16 - ones
    if not 0 <= fine < 16:
        return None
    return sector * 16 + fine


def dwells(trace, first):
    """MON levels of each swept code, in sweep order, from the lane code and MON of each cycle."""
    groups = []
    for code, values in trace:
        if groups and groups[-1][0] == code:
            groups[-1][1].append(values["mon"])
        elif code == (first + len(groups)) % 128:
            groups.append((code, [values["mon"]]))
        else:
            break
    return groups


def sweep_result(groups, samples, start, strict=False):
    """FOUND, MON_CODE, MON_ONES and MON_BELOW that a sweep rule gives, or None when a window runs short.

    Each code counts MON over samples cycles from cycle start of its dwell, and the crossing is the first code
    whose count is at least half (more than half when strict) after one whose count is not.
    """
    counts = []
    for code, levels in groups:
        window = levels[start:start + samples]
        if len(window) < samples:
            return None
        counts.append((code, sum(window)))

    def high(ones):
        return 2 * ones > samples if strict else 2 * ones >= samples

    for (_, before), (code, ones) in zip(counts, counts[1:]):
        if not high(before) and high(ones):
            return 1, code, ones, before
    if len(counts) < 2:
        return None
    return 0, None, counts[-1][1], counts[-2][1]


def band_start(params, band):
    """An input at which the search ends in the band, and the START_BAND that it needs, or None, None.

    The lock point must lie a comparator offset inside the band's window (above VREFSR, or VREFLO in band 3, and
    below VREFHI), so that the model's own flags stay clear of every threshold. A search from band 0 comes before a
    forced start, and the first input of BAND_INPUTS that serves is taken. Band 0 may need an input above the
    range, as at tt, where the search accepts band 1 at 3.2 GHz.
    """
    def inside(fin_hz):
        point, _ = lock_point(params, band, fin_hz)
        if point is None:
            return False
        vctrl, vreg = point
        low = vreg - params.vref_lo_v if band == 3 else vctrl - params.vref_sr_v
        return min(low, params.vref_hi_v - vctrl) >= COMPARATOR_OFFSET_V

    def searched(fin_hz):
        try:
            return accepted_band(params, fin_hz)[0] == band
        except CalibrationError:
            return False

    for fin_hz in BAND_INPUTS:
        if searched(fin_hz) and inside(fin_hz):
            return fin_hz, 0
    for fin_hz in BAND_INPUTS:
        if inside(fin_hz):
            return fin_hz, band
    return None, None


def decision_cycle(driven, names, first, count):
    """Cycle in which the outputs show the end of the first run of count checks with one of the named flags.

    driven holds the flags of cycle n at index n - 1, and the run is looked for from cycle first on. The
    synchroniser takes SYNC_STAGES edges and the sequencer one more, and the outputs show the decision in the
    cycle after that. None when no such run was driven.
    """
    run = 0
    for cycle in range(first, len(driven) + 1):
        values = driven[cycle - 1][1]
        run = run + 1 if any(values[name] for name in names) else 0
        if run == count:
            return cycle + SYNC_STAGES + 1
    return None


class Unknown(Exception):
    """An output of pt_ctrl read as x or z."""


class Bench:
    """One pt_ctrl instance clocked against one Loop."""

    def __init__(self, dut, params):
        self.dut = dut
        self.params = params
        self.loop = None
        self.cycles = 0
        self.lock_cycle = None
        self.lock_time_s = None
        self.harmonic = False
        self.lol_seen = False
        self.sources = {}
        self.driven = []
        self.outputs = {}
        self.code = 0
        self.violations = []

    def read(self, name):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            raise Unknown(f"{name} is {value}")
        return int(value)

    def sample(self):
        names = ("band", "icp", "preset", "pden", "even", "odd", "weight", "lock", "lol", "cal_fail", "reg_rdata")
        self.outputs = {name: self.read(name) for name in names}
        return self.outputs

    @property
    def period_s(self):
        return 1 / self.loop.fin_hz

    def at_period(self, tolerance=0.05):
        return math.isfinite(self.loop.delay) and abs(self.loop.delay - self.period_s) < tolerance * self.period_s

    def drive(self, flags):
        """Drive the model's flags, each through its source when a case gives one."""
        values = {
            "hl": flags.hl[0] | flags.hl[1] << 1 | flags.hl[2] << 2,
            "railhi": flags.railhi,
            "railsr": flags.railsr,
            "raillo": flags.raillo,
            "alive": flags.alive,
            "mon": flags.mon,
        }
        for name, source in self.sources.items():
            values[name] = int(source(values[name]))
        for name in FLAG_NAMES:
            getattr(self.dut, name).value = values[name]
        self.driven.append((self.code, values))

    async def edge(self, half_s):
        """Let the inputs settle with the clock low, then give a rising edge."""
        half = max(round(half_s * 1e12), 1)
        self.dut.clk.value = 0
        await Timer(half, unit="ps")
        self.dut.clk.value = 1
        await Timer(half, unit="ps")

    async def reset(self, fin_hz, vctrl=0.0, armed="fb", phase_s=0.0, band=0):
        """Hold reset for four cycles, then start the model at time zero."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.ckloss.value = 0
        dut.reg_sel.value = 0
        dut.reg_write.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        for name in FLAG_NAMES:
            getattr(dut, name).value = 0
        for _ in range(4):
            await self.edge(4 / fin_hz)
        dut.rst_n.value = 1
        self.loop = Loop(self.params, fin_hz, vctrl, band=band, icp=CONTROL["icp_by_band"][band], armed=armed,
                         phase_s=phase_s)
        self.cycles = 0
        self.lock_cycle = None
        self.lock_time_s = None
        self.harmonic = False
        self.lol_seen = False
        self.sources = {}
        self.driven = []
        self.violations = []
        self.sample()

    async def cycle(self, clocked=True):
        """One CLKDIV cycle: the model runs on the outputs, then the logic takes its flags."""
        out = self.outputs
        code = lane_code(out["even"], out["odd"], out["weight"])
        if code is None:
            raise AssertionError(f"lane outputs {out['even']:04b} {out['odd']:04b} {out['weight']:016b} match no code")
        self.code = code
        flags = self.loop.cycle(out["band"], out["icp"], bool(out["preset"]), bool(out["pden"]), code)
        self.drive(flags)
        if clocked:
            await self.edge(4 * self.period_s)
        else:
            await Timer(max(round(8e12 * self.period_s), 1), unit="ps")
        self.cycles += 1
        out = self.sample()

        # Check the rules that hold in every cycle
        decoded = (out["preset"], out["pden"], out["cal_fail"])
        if sum(decoded) != 1:
            self.violations.append(f"PRESET, PDEN and CAL_FAIL read {decoded} in cycle {self.cycles}, "
                                   "expected exactly one high")
        if out["lock"] and out["cal_fail"]:
            self.violations.append(f"LOCK and CAL_FAIL both high in cycle {self.cycles}")

        # Keep what the case checks
        if out["lock"]:
            if self.lock_cycle is None:
                self.lock_cycle = self.cycles
                self.lock_time_s = self.loop.time_s
            if not math.isfinite(self.loop.delay) or self.loop.delay >= 1.5 * self.period_s:
                self.harmonic = True
        if out["lol"]:
            self.lol_seen = True
        return out

    async def run(self, cycles):
        for _ in range(cycles):
            await self.cycle()

    async def run_until(self, condition, limit):
        """Run until condition() holds after a cycle; False when the limit comes first."""
        for _ in range(limit):
            await self.cycle()
            if condition():
                return True
        return False

    async def write(self, address, data):
        dut = self.dut
        dut.reg_sel.value = 1
        dut.reg_write.value = 1
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        await self.cycle()
        dut.reg_sel.value = 0
        dut.reg_write.value = 0

    async def read_register(self, address):
        dut = self.dut
        dut.reg_sel.value = 1
        dut.reg_write.value = 0
        dut.reg_addr.value = address
        await self.cycle()
        dut.reg_sel.value = 0
        return self.outputs["reg_rdata"]

    def locked(self):
        return bool(self.outputs["lock"])

    def failed(self):
        return bool(self.outputs["cal_fail"])
