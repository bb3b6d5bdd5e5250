"""gm/ID tables from ngspice sweeps"""

import argparse
import sys
from pathlib import Path

import numpy as np

from alertbias import spice

WIDTH_UM = 10.0
VGS_STEP = 0.01
VDS_POINTS = np.round(np.arange(0.05, 1.80001, 0.05), 3)

# Device types and the lengths (um) the design uses
DEVICES = {
    "nfet_01v8": {"polarity": "n", "lengths": [0.5, 1.0, 7.0, 8.0, 10.0, 20.0]},
    "nfet_01v8_lvt": {"polarity": "n", "lengths": [0.5, 1.0, 4.0]},
    "pfet_01v8_lvt": {"polarity": "p", "lengths": [0.35, 0.5, 4.0, 8.0, 10.0, 20.0]},
    "pfet_01v8": {"polarity": "p", "lengths": [1.0]},
}


def table_path(folder, device, length, corner):
    return Path(folder) / f"{device}_L{length:g}_{corner}.npz"


def sweep_deck(device, corner, output):
    process, temp, _ = spice.CORNERS[corner]
    polarity = DEVICES[device]["polarity"]
    sign = 1 if polarity == "n" else -1
    lines = [f"gm/ID sweep {device} {corner}", spice.model_line(process),
             f".temp {temp}", ".option num_threads=1"]
    lines.append("vg g 0 0")
    lines.append("vd d 0 0")
    saves = []
    for index, length in enumerate(DEVICES[device]["lengths"]):
        w = WIDTH_UM
        area = w * 0.29
        perimeter = 2 * (w + 0.29)
        lines.append(
            f"x{index} d g 0 0 sky130_fd_pr__{device} w={w} l={length} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
        for quantity in ("id", "gm", "gds", "vth"):
            saves.append(f"@m.x{index}.msky130_fd_pr__{device}[{quantity}]")
    lines.append(".save " + " ".join(saves))
    vds_start, vds_stop = VDS_POINTS[0], VDS_POINTS[-1]
    vds_step = VDS_POINTS[1] - VDS_POINTS[0]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vg 0 {sign * 1.8} {sign * VGS_STEP} vd {sign * vds_start} {sign * vds_stop} {sign * vds_step:.3f}",
        f"wrdata {output} " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def build(device, corner, folder):
    """Sweep one device type at one corner and store one table per length."""
    folder = Path(folder)
    work = folder / "runs" / f"{device}_{corner}"
    deck = sweep_deck(device, corner, "sweep.txt")
    spice.run(deck, work, name="sweep")
    data = np.loadtxt(work / "sweep.txt", skiprows=1, ndmin=2)
    lengths = DEVICES[device]["lengths"]
    if data.shape[1] != 1 + 4 * len(lengths):
        raise spice.SimulationError(f"{work}: unexpected sweep output shape {data.shape}")
    vgs_points = int(round(1.8 / VGS_STEP)) + 1
    if data.shape[0] != vgs_points * len(VDS_POINTS):
        raise spice.SimulationError(f"{work}: sweep has {data.shape[0]} rows")
    sign = 1 if DEVICES[device]["polarity"] == "n" else -1
    vgs = np.round(np.arange(vgs_points) * VGS_STEP, 4)
    for index, length in enumerate(lengths):
        block = data[:, 1 + 4 * index: 5 + 4 * index]
        shape = (len(VDS_POINTS), vgs_points)
        current = np.abs(block[:, 0]).reshape(shape)
        gm = np.abs(block[:, 1]).reshape(shape)
        gds = np.abs(block[:, 2]).reshape(shape)
        vth = sign * block[:, 3].reshape(shape)
        np.savez(table_path(folder, device, length, corner), vgs=vgs, vds=VDS_POINTS,
                 id=current, gm=gm, gds=gds, vth=vth, width_um=WIDTH_UM, length_um=length)


class Table:
    """One device type at one length and corner."""

    def __init__(self, folder, device, length, corner):
        path = table_path(folder, device, length, corner)
        if not path.is_file():
            raise FileNotFoundError(f"no gm/ID table {path}; run make tables")
        data = np.load(path)
        self.vgs = data["vgs"]
        self.vds = data["vds"]
        self.id = data["id"]
        self.gm = data["gm"]
        self.gds = data["gds"]
        self.width = float(data["width_um"])

    def _row(self, vds):
        return int(np.argmin(np.abs(self.vds - vds)))

    def at_gmid(self, gm_id, vds):
        """Return ID/W (uA/um), VGS and gds/ID at a gm/ID and VDS."""
        row = self._row(vds)
        current = self.id[row]
        ratio = self.gm[row] / np.maximum(current, 1e-18)
        valid = current > 1e-12
        # gm/ID falls with VGS above weak inversion; search on that side
        peak = int(np.argmax(np.where(valid, ratio, 0)))
        falling = ratio[peak:]
        if gm_id > falling[0] or gm_id < falling[-1]:
            raise ValueError(f"gm/ID {gm_id} outside the table ({falling[-1]:.2f} to {falling[0]:.2f})")
        order = np.argsort(falling)
        pick = lambda values: float(np.interp(gm_id, falling[order], values[peak:][order]))
        current_per_width = pick(current) / self.width * 1e6
        return current_per_width, pick(self.vgs), pick(self.gds[row] / np.maximum(current, 1e-18))

    def at_current(self, current_per_width_ua, vds):
        """Return gm/ID, VGS and gds/ID at a current density (uA/um) and VDS."""
        row = self._row(vds)
        density = self.id[row] / self.width * 1e6
        target = np.log(current_per_width_ua)
        valid = density > 1e-9
        log_density = np.log(density[valid])
        if not log_density[0] < target < log_density[-1]:
            raise ValueError(f"{current_per_width_ua} uA/um outside the table")
        pick = lambda values: float(np.interp(target, log_density, values[valid]))
        ratio = self.gm[row] / np.maximum(self.id[row], 1e-18)
        gds_ratio = self.gds[row] / np.maximum(self.id[row], 1e-18)
        return pick(ratio), pick(self.vgs), pick(gds_ratio)


def plot(folder, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6))
    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
    for device, length, colour in (("nfet_01v8", 20.0, "C0"), ("pfet_01v8_lvt", 20.0, "C3"),
                                   ("nfet_01v8_lvt", 1.0, "C2")):
        for corner, style in styles.items():
            table = Table(folder, device, length, corner)
            row = table._row(0.25 if length > 4 else 0.5)
            current = table.id[row]
            valid = current > 1e-12
            density = current[valid] / table.width * 1e6
            ratio = table.gm[row][valid] / current[valid]
            label = f"{device} L={length:g}" if corner == "tt" else None
            axes[0].semilogx(density, ratio, style, color=colour, label=label)
            axes[1].plot(table.vgs[valid], ratio, style, color=colour)
    axes[0].set_xlabel("ID/W (uA/um)")
    axes[0].set_ylabel("gm/ID (1/V)")
    axes[0].set_xlim(1e-4, 30)
    axes[0].legend(fontsize=7)
    axes[1].set_xlabel("|VGS| (V)")
    axes[1].set_xlim(0.2, 1.4)
    axes[0].set_title("solid tt, dashed ss_cold, dotted ff_hot", fontsize=8)
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.set_ylim(0, 30)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--plot", default="doc/gmid.png")
    args = parser.parse_args(argv)
    for device in DEVICES:
        for corner in spice.CORNERS:
            print(f"tables: sweeping {device} at {corner}", flush=True)
            build(device, corner, args.out)
    print(f"tables: plotting {args.plot}", flush=True)
    plot(args.out, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
