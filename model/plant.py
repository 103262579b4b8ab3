"""Loop plant for the logic bench."""

import json
import math
from pathlib import Path

import numpy as np

TABLE_KEYS = ("made_by", "corner", "fref_hz", "control_v", "band_hz", "icp_a",
              "cs_f", "cz_f", "cp_f", "preset_v", "hold_drift_v_per_s", "vd_limits")

PRESET_MID = 0b01
PRESET_BOTTOM = 0b10


def load_table(path):
    """Read a plant table and raise on a missing or malformed one."""
    table = json.loads(Path(path).read_text())
    missing = [key for key in TABLE_KEYS if key not in table]
    if missing:
        raise ValueError(f"{path}: missing keys {', '.join(missing)}")
    control = table["control_v"]
    if list(control) != sorted(control) or len(control) < 2:
        raise ValueError(f"{path}: control_v must ascend with two or more points")
    if len(table["band_hz"]) != 8 or any(len(row) != len(control) for row in table["band_hz"]):
        raise ValueError(f"{path}: band_hz must be 8 rows of {len(control)} frequencies")
    if len(table["icp_a"]) != 8:
        raise ValueError(f"{path}: icp_a must hold 8 currents")
    if not {"mid", "bottom"} <= set(table["preset_v"]):
        raise ValueError(f"{path}: preset_v needs mid and bottom")
    return table


def detector_charge(offset_s, period_s, i_up, i_down):
    """Charge of one reference cycle for a divided edge offset_s after the ref rising edge.

    offset_s is None when no divided edge arrives in the cycle. An edge that lands
    while ref is low is cleared, so a slipping cycle gives the up current's T/4.
    """
    quarter = period_s / 4
    if offset_s is None or offset_s >= period_s / 2:
        return i_up * quarter
    lag = offset_s - quarter
    return (i_up + i_down) * lag + (i_up - i_down) * quarter


class Plant:
    """Pump, filter, ring and divider, stepped once per reference cycle."""

    def __init__(self, table):
        self.table = table
        self.fref = float(table["fref_hz"])
        self.period = 1.0 / self.fref
        self.control = np.array(table["control_v"], dtype=float)
        self.bands = np.array(table["band_hz"], dtype=float)
        self.icp_table = [float(value) for value in table["icp_a"]]
        self.vd_low, self.vd_high = (float(value) for value in table["vd_limits"])
        self.drift = float(table["hold_drift_v_per_s"])

        # Filter as an integrator on Ct plus a decaying pole term
        cs, cz, cp = (float(table[key]) for key in ("cs_f", "cz_f", "cp_f"))
        self.cap_total = cz + cp
        self.omega_zero = cs * self.fref / cz
        self.omega_pole = cs * self.fref / cp
        self.pole_decay = math.exp(-self.omega_pole * self.period)
        self.pole_gain = (self.omega_pole - self.omega_zero) / (self.omega_zero * self.cap_total)

        # Logic inputs
        self.band = 4
        self.preset = PRESET_MID
        self.hold = False
        self.icp_code = 4
        self.enabled = True

        # Bench knobs for fault cases
        self.scale = 1.0
        self.pump_open = False

        self.integral = float(table["preset_v"]["mid"])
        self.pole = 0.0

    @property
    def vd(self):
        return self.integral + self.pole

    def ring_hz(self, vd=None):
        """Ring frequency of the present band at vd."""
        vd = self.vd if vd is None else vd
        return self.scale * float(np.interp(vd, self.control, self.bands[self.band]))

    def cycle_hz(self):
        """Mean ring frequency over the coming reference cycle."""
        if not self.enabled:
            return 0.0
        decay_mean = (1 - self.pole_decay) / (self.omega_pole * self.period)
        return self.ring_hz(self.integral + self.pole * decay_mean)

    def pump_current(self):
        return float(self.icp_table[self.icp_code])

    def end_cycle(self, offset_s):
        """Close one reference cycle with the divided edge's offset, or None."""
        self.pole *= self.pole_decay

        # Hold the control voltage while preset or hold is asserted
        if self.preset == PRESET_MID:
            self.integral = float(self.table["preset_v"]["mid"])
            self.pole = 0.0
            return 0.0
        if self.preset == PRESET_BOTTOM:
            self.integral = float(self.table["preset_v"]["bottom"])
            self.pole = 0.0
            return 0.0
        if self.hold:
            self.integral += self.drift * self.period
            self.clamp()
            return 0.0

        # Integrate the cycle's charge
        current = 0.0 if self.pump_open else self.pump_current()
        charge = detector_charge(offset_s, self.period, current, current)
        self.integral += charge / self.cap_total
        self.pole += charge * self.pole_gain
        self.clamp()
        return charge

    def idle_cycle(self):
        """Advance one reference period with no reference edge, so no charge moves."""
        self.pole *= self.pole_decay
        if self.hold and not self.preset:
            self.integral += self.drift * self.period
            self.clamp()

    def clamp(self):
        vd = self.vd
        if vd > self.vd_high:
            self.integral -= vd - self.vd_high
        elif vd < self.vd_low:
            self.integral += self.vd_low - vd
