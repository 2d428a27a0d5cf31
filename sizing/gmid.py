"""gm/ID tables of the sg13_lv devices, simulated with ngspice and the kit's models."""

import argparse
import csv
import os
import pathlib
import shutil
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import ngspice  # noqa: E402

BUILD = ROOT / "build" / "gmid"
LENGTHS_UM = (0.13, 0.26, 0.5, 1.0, 2.0, 4.0, 8.0)
WIDTH_UM = 10.0
COLUMNS = ("vgs", "ids", "gm", "gds", "vth", "cgg", "sid", "sfl")
CORNERS = {"tt": (27, "tt"), "ss": (-40, "ss"), "ff": (85, "ff")}

DECK = """gm/ID sweep
.lib cornerMOSlv.lib mos_{process}
.temp {temp}
vd d 0 {vds}
vg g 0 0
vb b 0 0
x1 d g 0 b sg13_lv_{kind} w={width}u l={length}u
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(g) @n.x1.nsg13_lv_{kind}[ids] @n.x1.nsg13_lv_{kind}[gm] @n.x1.nsg13_lv_{kind}[gds] @n.x1.nsg13_lv_{kind}[vth]
save @n.x1.nsg13_lv_{kind}[cgg] @n.x1.nsg13_lv_{kind}[sid] @n.x1.nsg13_lv_{kind}[sfl]
dc vg {start} {stop} {step}
let ids = abs(@n.x1.nsg13_lv_{kind}[ids])
let gm = abs(@n.x1.nsg13_lv_{kind}[gm])
let gds = @n.x1.nsg13_lv_{kind}[gds]
let vth = abs(@n.x1.nsg13_lv_{kind}[vth])
let cgg = @n.x1.nsg13_lv_{kind}[cgg]
let sid = @n.x1.nsg13_lv_{kind}[sid]
let sfl = @n.x1.nsg13_lv_{kind}[sfl]
let vgs = abs(v(g))
wrdata {out} vgs ids gm gds vth cgg sid sfl
.endc
.end
"""


def table_path(kind, corner, length):
    return BUILD / f"{kind}_{corner}_l{length:g}.csv"


def simulate(kind, corner, vds=0.3):
    """Sweep |vgs| at fixed |vds| for every length; the pmos sweep is mirrored to negative voltages."""
    BUILD.mkdir(parents=True, exist_ok=True)
    spiceinit = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    shutil.copy(spiceinit, BUILD / ".spiceinit")
    temp, process = CORNERS[corner]
    sign = -1 if kind == "pmos" else 1
    for length in LENGTHS_UM:
        raw = BUILD / f"{kind}_{corner}_l{length:g}.dat"
        deck = DECK.format(process=process, temp=temp, vds=sign * vds, kind=kind, width=WIDTH_UM, length=length,
                           start=0, stop=sign * 1.2, step=sign * 0.005, out=raw.name)
        sweep = BUILD / f"{kind}_{corner}_l{length:g}.sp"
        sweep.write_text(deck)
        ngspice.run(sweep, ngspice.environment(), outputs=(raw.name,))
        data = numpy.loadtxt(raw, skiprows=1)
        with open(table_path(kind, corner, length), "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(COLUMNS)
            writer.writerows(data[:, 1:1 + len(COLUMNS)] if data.shape[1] > len(COLUMNS) else data)
        raw.unlink()


class Table:
    """One device at one length and corner, per um of width, looked up by gm/ID."""

    def __init__(self, kind, corner, length):
        path = table_path(kind, corner, length)
        if not path.exists():
            simulate(kind, corner)
        data = numpy.genfromtxt(path, delimiter=",", names=True)
        keep = data["ids"] > 1e-13
        self.kind, self.corner, self.length = kind, corner, length
        self.vgs = data["vgs"][keep]
        self.ids = data["ids"][keep] / WIDTH_UM
        self.gm_id = data["gm"][keep] / data["ids"][keep]
        self.gm_gds = data["gm"][keep] / data["gds"][keep]
        self.vth = data["vth"][keep]
        self.cgg = data["cgg"][keep] / WIDTH_UM
        self.sid = data["sid"][keep] / WIDTH_UM
        self.sfl = data["sfl"][keep] / WIDTH_UM

    def _at(self, column, gm_id):
        order = numpy.argsort(self.gm_id)
        return float(numpy.interp(gm_id, self.gm_id[order], column[order]))

    def current_density(self, gm_id):
        """Drain current per um of width, in A/um."""
        return self._at(self.ids, gm_id)

    def gate_voltage(self, gm_id):
        return self._at(self.vgs, gm_id)

    def intrinsic_gain(self, gm_id):
        return self._at(self.gm_gds, gm_id)

    def width_for(self, current, gm_id):
        """Width in um that carries this current at this gm/ID."""
        return current / self.current_density(gm_id)

    def gm_id_at(self, current_density):
        """gm/ID at a given current per um of width."""
        order = numpy.argsort(self.ids)
        return float(numpy.interp(numpy.log(current_density), numpy.log(self.ids[order]), self.gm_id[order]))

    @property
    def weak_limit(self):
        """The largest gm/ID of the sweep, the weak-inversion plateau 1/(n UT)."""
        return float(self.gm_id.max())

    def slope_factor(self, temp_c):
        """n from the weak-inversion plateau: gm/ID = 1/(n UT)."""
        thermal_voltage = 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19
        return 1 / (self.weak_limit * thermal_voltage)


def main():
    parser = argparse.ArgumentParser(description="build and print the gm/ID tables")
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    arguments = parser.parse_args()
    for kind in ("nmos", "pmos"):
        simulate(kind, arguments.corner)
        print(f"{kind} {arguments.corner}: gm/ID plateau, slope factor, current density at gm/ID 20")
        for length in LENGTHS_UM:
            table = Table(kind, arguments.corner, length)
            temp = CORNERS[arguments.corner][0]
            print(f"  L={length:5.2f} um  {table.weak_limit:5.1f} /V  n={table.slope_factor(temp):4.2f}"
                  f"  {table.current_density(20) * 1e9:9.2f} nA/um  vgs={table.gate_voltage(20):.3f} V")


if __name__ == "__main__":
    main()
