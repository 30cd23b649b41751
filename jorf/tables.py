import csv
import pathlib

import numpy as np

# rppd sheet resistance against the typical one at each process corner, and its TC1
RES_CORNER = {"tt": 1.0, "ss": 286.0 / 260.0, "ff": 234.0 / 260.0}
RES_TC1 = 170e-6


class Device:
    def __init__(self, rows):
        self.rows = rows

    def _curve(self, corner, temp, length_um):
        rows = [r for r in self.rows
                if r["corner"] == corner and int(r["temp"]) == temp and abs(float(r["l_um"]) - length_um) < 1e-6]
        if not rows:
            raise ValueError(f"no table rows for {corner}, {temp} C, L {length_um} um")
        keys = ["vgs", "id_ua_per_um", "gm_id", "gm_gds", "ft_ghz", "vdss", "vth"]
        data = {k: np.array([float(r[k]) for r in rows]) for k in keys}
        order = np.argsort(data["vgs"])
        return {k: v[order] for k, v in data.items()}

    def at_gmid(self, corner, temp, length_um, gm_id):
        curve = self._curve(corner, temp, length_um)
        # gm/ID falls monotonically with vgs above weak inversion
        mask = curve["gm_id"] < curve["gm_id"].max()
        order = np.argsort(curve["gm_id"][mask])
        return {k: float(np.interp(gm_id, curve["gm_id"][mask][order], v[mask][order]))
                for k, v in curve.items()}

    def at_density(self, corner, temp, length_um, id_ua_per_um):
        curve = self._curve(corner, temp, length_um)
        x = np.log(curve["id_ua_per_um"])
        return {k: float(np.interp(np.log(id_ua_per_um), x, v)) for k, v in curve.items()}


class Tables:
    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self.devices = {}

    def device(self, name):
        if name not in self.devices:
            path = self.folder / f"{name}.csv"
            with open(path) as handle:
                lines = [line for line in handle if not line.startswith("#")]
            self.devices[name] = Device(list(csv.DictReader(lines)))
        return self.devices[name]

    def constant_gm_scale(self, corner, temp, length_um, gm_id_tt, device="sg13_hv_pmos"):
        """Branch current at a corner over that at tt, 27 C, for gm held at k/R by the bias."""
        pmos = self.device(device)
        typical = pmos.at_gmid("tt", 27, length_um, gm_id_tt)
        gm_tt = typical["gm_id"] * typical["id_ua_per_um"]
        resistance = RES_CORNER[corner] * (1 + RES_TC1 * (temp - 27))
        target = gm_tt / resistance
        curve = pmos._curve(corner, temp, length_um)
        gm_density = curve["gm_id"] * curve["id_ua_per_um"]
        density = float(np.exp(np.interp(target, gm_density, np.log(curve["id_ua_per_um"]))))
        return density / typical["id_ua_per_um"]
