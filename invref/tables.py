"""gm/ID tables of the sg13_lv devices: loading and lookup."""

from pathlib import Path

import numpy as np

DEVICES = ["nmos", "pmos"]

# model library and temperature (C) of each table
CONDITIONS = {
    "typical": ("mos_tt", 27.0),
    "slow_hot": ("mos_ss", 105.0),
    "slow_cold": ("mos_ss", -40.0),
    "fast_cold": ("mos_ff", -40.0),
}

QUANTITIES = ["gm_id", "id_w", "gm_gds", "gds_id", "gmb_gm", "ft", "cgg_w", "cgd_w",
              "cdd_w", "cjd_w", "vth", "vdsat"]
AXES = ["length_um", "vsb", "vds", "vgs"]


class TableError(ValueError):
    pass


def table_path(directory, device, condition):
    return Path(directory) / f"sg13_lv_{device}_{condition}.npz"


def bracket(axis, value):
    """Index pair and weight of value on a rising axis (linear interpolation)."""
    axis = np.asarray(axis, dtype=float)
    if len(axis) == 1:
        if not np.isclose(value, axis[0], atol=1e-9):
            raise TableError(f"{value} is off the single-point axis {axis[0]}")
        return 0, 0, 0.0
    if value < axis[0] - 1e-9 or value > axis[-1] + 1e-9:
        raise TableError(f"{value} is outside the table range {axis[0]} to {axis[-1]}")
    upper = int(np.clip(np.searchsorted(axis, value), 1, len(axis) - 1))
    lower = upper - 1
    weight = float((value - axis[lower]) / (axis[upper] - axis[lower]))
    return lower, upper, float(np.clip(weight, 0.0, 1.0))


def falling_branch(x, y):
    """The part of a gm/ID curve past its peak, where gm/ID falls with VGS."""
    start = int(np.nanargmax(x))
    return x[start:], y[start:]


class Table:
    def __init__(self, arrays, name="table"):
        self.name = name
        missing = [key for key in AXES + QUANTITIES if key not in arrays]
        if missing:
            raise TableError(f"{name}: missing {', '.join(missing)}")
        self.axes = {key: np.asarray(arrays[key], dtype=float) for key in AXES}
        shape = tuple(len(self.axes[key]) for key in AXES)
        self.data = {}
        for key in QUANTITIES:
            value = np.asarray(arrays[key], dtype=float)
            if value.shape != shape:
                raise TableError(f"{name}: {key} has shape {value.shape}, expected {shape}")
            self.data[key] = value
        for key in AXES:
            if np.any(np.diff(self.axes[key]) <= 0):
                raise TableError(f"{name}: axis {key} does not rise")
        current = self.data["id_w"]
        if not np.all(np.isfinite(current)) or np.any(current <= 0):
            raise TableError(f"{name}: id_w is not finite and positive everywhere")
        if np.any(np.diff(current, axis=-1) <= 0):
            raise TableError(f"{name}: id_w does not rise with VGS")
        self.meta = {key: arrays[key].item() for key in ("device", "condition", "temperature",
                                                          "finger_width_um", "fingers")
                     if key in arrays}

    @classmethod
    def load(cls, directory, device, condition):
        path = table_path(directory, device, condition)
        if not path.exists():
            raise FileNotFoundError(f"no gm/ID table {path}: build it with tools/gmid.py")
        try:
            with np.load(path, allow_pickle=False) as archive:
                arrays = {key: archive[key] for key in archive.files}
        except (OSError, ValueError) as error:
            raise TableError(f"{path}: unreadable table ({error})") from error
        return cls(arrays, name=str(path))

    def curve(self, quantity, index_l, vds, vsb):
        """One quantity against VGS at grid length index_l, bilinear in VSB and VDS."""
        values = self.data[quantity][index_l]
        s0, s1, ws = bracket(self.axes["vsb"], vsb)
        d0, d1, wd = bracket(self.axes["vds"], vds)
        low = (1 - wd) * values[s0, d0] + wd * values[s0, d1]
        high = (1 - wd) * values[s1, d0] + wd * values[s1, d1]
        return (1 - ws) * low + ws * high

    def _at_length(self, quantity, index_l, vds, vsb, gm_id, id_w, vgs):
        vgs_axis = self.axes["vgs"]
        if vgs is not None:
            bracket(vgs_axis, vgs)
            position = vgs
        elif id_w is not None:
            density = self.curve("id_w", index_l, vds, vsb)
            if not density[0] <= id_w <= density[-1]:
                raise TableError(f"{self.name}: ID/W {id_w:.3g} A/m outside "
                                 f"{density[0]:.3g} to {density[-1]:.3g}")
            position = np.interp(np.log(id_w), np.log(density), vgs_axis)
        else:
            efficiency, branch_vgs = falling_branch(self.curve("gm_id", index_l, vds, vsb),
                                                    vgs_axis)
            if not efficiency[-1] <= gm_id <= efficiency[0]:
                raise TableError(f"{self.name}: gm/ID {gm_id:.3g} outside "
                                 f"{efficiency[-1]:.3g} to {efficiency[0]:.3g}")
            position = np.interp(gm_id, efficiency[::-1], branch_vgs[::-1])
        if quantity == "vgs":
            return float(position)
        return float(np.interp(position, vgs_axis, self.curve(quantity, index_l, vds, vsb)))

    def lookup(self, quantity, length_um, vds, vsb=0.0, gm_id=None, id_w=None, vgs=None):
        """Quantity (or "vgs") at one bias point, given exactly one of gm_id, id_w, vgs.

        Voltages are magnitudes (VSG, VSD for the PMOS), id_w in A/m. Between two
        table lengths the value is interpolated linearly in L at the same bias."""
        if sum(value is not None for value in (gm_id, id_w, vgs)) != 1:
            raise TableError("give exactly one of gm_id, id_w, vgs")
        if quantity != "vgs" and quantity not in self.data:
            raise TableError(f"unknown quantity {quantity}")
        l0, l1, wl = bracket(self.axes["length_um"], length_um)
        if wl == 1.0:
            l0, wl = l1, 0.0
        low = self._at_length(quantity, l0, vds, vsb, gm_id, id_w, vgs)
        if wl == 0.0:
            return low
        high = self._at_length(quantity, l1, vds, vsb, gm_id, id_w, vgs)
        return (1 - wl) * low + wl * high


def load_all(directory):
    return {(device, condition): Table.load(directory, device, condition)
            for device in DEVICES for condition in CONDITIONS}
