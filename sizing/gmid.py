#!/usr/bin/env python3
"""gm/ID tables of sky130_fd_pr__nfet_01v8 and pfet_01v8 from ngspice DC sweeps at tt."""
import argparse
import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

LENGTHS = [0.15, 0.5, 1, 2, 2.5, 4, 7, 8, 10, 12]
WIDTH = 2
VDS = 0.9
STEP = 0.005
DEVICES = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8": "sky130_fd_pr__pfet_01v8"}


def sweep_deck(device, lengths=LENGTHS, width=WIDTH, vds=VDS, corner="tt", temp=27):
    """A DC sweep of |Vgs| from 0 to 1.8 V at |Vds| = vds for one device type, one instance per length."""
    pmos = device.startswith("pfet")
    lines = [f"gm/id sweep of {device}", f".lib {spice.KIT_LIB} {corner}", f".temp {temp}",
             "vgate gate 0 0", "vdrain drain 0 {0}".format(-vds if pmos else vds)]
    for index, length in enumerate(lengths):
        junction = f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}"
        lines.append(f"vmeter{index} drain d{index} 0")
        lines.append(f"xdevice{index} d{index} g 0 0 {DEVICES[device]} w={width} l={length} {junction}")
    lines.append("egate g 0 gate 0 {0}".format(-1 if pmos else 1))
    lines += [".control", f"dc vgate 0 1.8 {STEP}",
              "wrdata sweep.txt " + " ".join(f"i(vmeter{index})" for index in range(len(lengths))),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path, count, points=None):
    """Gate voltages and one current list per instance from a wrdata file (x, y pairs per vector)."""
    rows = spice.table(path, 2 * count)
    if points is not None and len(rows) != points:
        raise spice.SpiceError(f"{path} holds {len(rows)} points of the sweep, not {points}")
    voltages = [row[0] for row in rows]
    currents = [[abs(row[2 * index + 1]) for row in rows] for index in range(count)]
    return voltages, currents


def gm_over_id(voltages, currents):
    """gm/ID at each interior point, from a central difference of ln(ID)."""
    if len(voltages) != len(currents) or len(voltages) < 3:
        raise ValueError("need at least three points of equal-length voltage and current")
    result = []
    for index in range(1, len(voltages) - 1):
        low, high = currents[index - 1], currents[index + 1]
        if low <= 0 or high <= 0:
            raise ValueError(f"current is not positive near {voltages[index]:.3f} V")
        result.append((voltages[index], currents[index],
                       (math.log(high) - math.log(low)) / (voltages[index + 1] - voltages[index - 1])))
    return result


def build(folder):
    folder = Path(folder)
    written = []
    for device in DEVICES:
        run_folder = folder / f"run_{device}"
        spice.run(sweep_deck(device), run_folder)
        voltages, currents = read_sweep(run_folder / "sweep.txt", len(LENGTHS), round(1.8 / STEP) + 1)
        path = folder / f"gmid_{device}.csv"
        with path.open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["l_um", "vgs_v", "id_a", "gm_id_per_v", "id_w_a_per_um"])
            for length, column in zip(LENGTHS, currents):
                for vgs, current, ratio in gm_over_id(voltages, column):
                    writer.writerow([length, f"{vgs:.4f}", f"{current:.5e}", f"{ratio:.4f}", f"{current / WIDTH:.5e}"])
        written.append(path)
    return written


def lookup(path, length, current_per_um):
    """gm/ID of a device of the given length at a current density, interpolated in log(ID/W)."""
    points = []
    with Path(path).open() as handle:
        for row in csv.DictReader(handle):
            if math.isclose(float(row["l_um"]), length):
                points.append((float(row["id_w_a_per_um"]), float(row["gm_id_per_v"])))
    if not points:
        raise ValueError(f"{path} holds no length {length} um")
    points.sort()
    for (low_density, low_ratio), (high_density, high_ratio) in zip(points, points[1:]):
        if low_density <= current_per_um <= high_density and high_density > low_density:
            fraction = math.log(current_per_um / low_density) / math.log(high_density / low_density)
            return low_ratio + fraction * (high_ratio - low_ratio)
    raise ValueError(f"{current_per_um:.3g} A/um lies outside the table of length {length} um")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/sizing", help="folder for the tables")
    args = parser.parse_args(argv)
    for path in build(args.out):
        print(f"wrote {path}")

    # sense mirrors against the floating-gate device, at the reference and programmed currents
    folder = Path(args.out)
    for current in (0.2e-6, 0.72e-6, 2e-6):
        cell = lookup(folder / "gmid_pfet_01v8.csv", 4, current / 2)
        nmos = lookup(folder / "gmid_nfet_01v8.csv", 8, current / 4)
        pmos = lookup(folder / "gmid_pfet_01v8.csv", 7, current / 3.5)
        print(f"at {current * 1e6:.2f} ua: floating gate 2/4 {cell:.1f}/v, "
              f"sense nfet 4/8 {nmos:.1f}/v, pfet 3.5/7 {pmos:.1f}/v")

if __name__ == "__main__":
    main()
