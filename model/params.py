"""Model parameters of one corner"""

import json
from dataclasses import asdict, dataclass, field

import numpy as np


@dataclass
class BandCurve:
    vctrl: np.ndarray
    vreg: np.ndarray
    delay: np.ndarray

    def __post_init__(self):
        self.vctrl, self.vreg, self.delay = (np.asarray(x, dtype=float) for x in (self.vctrl, self.vreg, self.delay))
        if not (self.vctrl.size == self.vreg.size == self.delay.size) or self.vctrl.size < 2:
            raise ValueError("a band curve needs two or more points of equal length")
        if np.any(np.diff(self.vctrl) <= 0):
            raise ValueError("a band curve needs VCTRL ascending")


@dataclass
class PumpCurve:
    vctrl: np.ndarray
    i_up: np.ndarray
    i_dn: np.ndarray

    def __post_init__(self):
        self.vctrl, self.i_up, self.i_dn = (np.asarray(x, dtype=float) for x in (self.vctrl, self.i_up, self.i_dn))
        if not (self.vctrl.size == self.i_up.size == self.i_dn.size) or self.vctrl.size < 2:
            raise ValueError("a pump curve needs two or more points of equal length")
        if np.any(np.diff(self.vctrl) <= 0):
            raise ValueError("a pump curve needs VCTRL ascending")


@dataclass
class Params:
    corner: str
    vdd: float
    tuning_clock_hz: float
    bands: dict
    pump: dict
    c_loop_f: float
    leak_a: float
    pfd_offset_s: float
    overlap_s: float
    blind_s: float
    reg_pole_hz: float
    t_r_s: float
    vref_lo_v: float
    vref_sr_v: float
    vref_hi_v: float
    preset_vctrl_v: float
    t_start_s: float
    ck_to_p0_s: float
    interp_delay_s: float | None
    preset_rise_s: float
    preset_fall_s: float
    follower_shift_v: float = 0.0
    follower_shift_slope_v: float | None = 0.0
    follower_clock_hz: float | None = None
    notes: list = field(default_factory=list)

    def __post_init__(self):
        if sorted(self.bands) != [0, 1, 2, 3]:
            raise ValueError(f"bands {sorted(self.bands)}, expected 0 to 3")
        if sorted(self.pump) != [0, 1, 2, 3]:
            raise ValueError(f"ICP codes {sorted(self.pump)}, expected 0 to 3")
        if self.c_loop_f <= 0:
            raise ValueError("C_loop must be positive")

    def to_json(self):
        table = asdict(self)
        for group in ("bands", "pump"):
            table[group] = {str(key): {name: np.asarray(value).tolist() for name, value in asdict(curve).items()}
                            for key, curve in getattr(self, group).items()}
        return json.dumps(table)

    @classmethod
    def from_json(cls, text):
        table = json.loads(text)
        table["bands"] = {int(key): BandCurve(**curve) for key, curve in table["bands"].items()}
        table["pump"] = {int(key): PumpCurve(**curve) for key, curve in table["pump"].items()}
        return cls(**table)
