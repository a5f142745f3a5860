#!/usr/bin/env python3
"""Build gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from ngspice DC sweeps."""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from invref.tables import CONDITIONS, DEVICES, table_path  # noqa: E402

LENGTHS_UM = [0.13, 0.2, 0.3, 0.4, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 5.0]
VGS_START, VGS_STOP, VGS_STEP = 0.05, 1.2, 0.01
VDS_START, VDS_STOP, VDS_STEP = 0.05, 1.0, 0.05
VSB = {"nmos": [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6], "pmos": [0.0]}

# Two 2 um fingers, so the drain junction is the inner, shared one of a
# multi-finger device (as=0 lets the model compute the areas).
FINGER_WIDTH_UM = 2.0
FINGERS = 2

# Small-signal values are the PSP operating-point outputs of the device.
# The model reports intrinsic charges apart from overlap and junction, so
# totals are formed below (checked against an AC run of one device).
OP_VALUES = ["ids", "gm", "gds", "gmb", "cgg", "cgd", "cdd", "cgsol", "cgdol",
             "cjd", "cjs", "vth", "vdss"]


def deck(device, condition, length_um, data_dir):
    library, temperature = CONDITIONS[condition]
    width = FINGER_WIDTH_UM * FINGERS
    sign = 1 if device == "nmos" else -1
    instance = f"@n.xm1.nsg13_lv_{device}"
    vectors = " ".join(f"{instance}[{name}]" for name in OP_VALUES)

    lines = [
        f"gm/ID sweep {device} {condition} L={length_um}u",
        f".lib cornerMOSlv.lib {library}",
        f".temp {temperature}",
        "vg g 0 0",
        "vd d 0 0",
        "vb b 0 0",
        f"xm1 d g 0 b sg13_lv_{device} w={width}u l={length_um}u ng={FINGERS}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
    ]
    for index, vsb in enumerate(VSB[device]):
        lines += [
            f"alter vb dc={-sign * vsb}",
            f"save {vectors}",
            f"dc vg {sign * VGS_START} {sign * VGS_STOP} {sign * VGS_STEP}"
            f" vd {sign * VDS_START} {sign * VDS_STOP} {sign * VDS_STEP}",
            f"wrdata {data_dir}/sweep{index}.txt {vectors}",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def axis(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return start + step * np.arange(count)


def read_sweep(path, vgs_count, vds_count):
    with open(path) as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle)
    columns = {}
    for position, name in enumerate(header):
        key = name.split("[")[-1].rstrip("]") if "[" in name else name
        columns[key] = data[:, position]
    if data.shape[0] != vgs_count * vds_count:
        raise RuntimeError(f"{path}: {data.shape[0]} rows, expected {vgs_count * vds_count}")
    # VGS is the inner sweep
    return {key: value.reshape(vds_count, vgs_count) for key, value in columns.items()}


def run_length(device, condition, length_um, spiceinit):
    vgs = axis(VGS_START, VGS_STOP, VGS_STEP)
    vds = axis(VDS_START, VDS_STOP, VDS_STEP)
    with tempfile.TemporaryDirectory(prefix="gmid_") as work:
        shutil.copy(spiceinit, Path(work) / ".spiceinit")
        (Path(work) / "sweep.cir").write_text(deck(device, condition, length_um, work))
        environment = dict(os.environ, PDK="ihp-sg13g2")
        result = subprocess.run(["ngspice", "-b", "sweep.cir"], cwd=work, env=environment,
                                capture_output=True, text=True, timeout=600)
        sweeps = []
        for index in range(len(VSB[device])):
            path = Path(work) / f"sweep{index}.txt"
            if not path.exists():
                raise RuntimeError(f"ngspice wrote no {path.name} for {device} {condition} "
                                   f"L={length_um}u:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
            sweeps.append(read_sweep(path, len(vgs), len(vds)))
    return {name: np.stack([sweep[name] for sweep in sweeps]) for name in OP_VALUES}


def build(device, condition, out_dir, spiceinit, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda length: run_length(device, condition, length, spiceinit),
                                LENGTHS_UM))
    raw = {name: np.stack([result[name] for result in results]) for name in OP_VALUES}
    width = FINGER_WIDTH_UM * FINGERS * 1e-6

    # shape (L, VSB, VDS, VGS)
    current = np.abs(raw["ids"])
    gm = np.abs(raw["gm"])
    gds = np.abs(raw["gds"])
    cgg = raw["cgg"] + raw["cgsol"] + raw["cgdol"]
    cgd = raw["cgd"] + raw["cgdol"]
    cdd = raw["cdd"] + raw["cgdol"] + raw["cjd"]
    with np.errstate(divide="ignore", invalid="ignore"):
        tables = {
            "gm_id": gm / current,
            "id_w": current / width,
            "gm_gds": gm / gds,
            "gds_id": gds / current,
            "gmb_gm": np.abs(raw["gmb"]) / gm,
            "ft": gm / (2 * np.pi * cgg),
            "cgg_w": cgg / width,
            "cgd_w": cgd / width,
            "cdd_w": cdd / width,
            "cjd_w": raw["cjd"] / width,
            "vth": np.abs(raw["vth"]),
            "vdsat": np.abs(raw["vdss"]),
        }
    out_dir.mkdir(parents=True, exist_ok=True)
    path = table_path(out_dir, device, condition)
    np.savez_compressed(
        path,
        device=device, condition=condition,
        library=CONDITIONS[condition][0], temperature=CONDITIONS[condition][1],
        length_um=np.array(LENGTHS_UM),
        vsb=np.array(VSB[device]),
        vds=axis(VDS_START, VDS_STOP, VDS_STEP),
        vgs=axis(VGS_START, VGS_STOP, VGS_STEP),
        finger_width_um=FINGER_WIDTH_UM, fingers=FINGERS,
        **tables)
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/gmid"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--device", choices=DEVICES, action="append")
    parser.add_argument("--condition", choices=list(CONDITIONS), action="append")
    arguments = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit_init = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit_init.exists():
        sys.exit(f"no {kit_init}: set PDK_ROOT")
    arguments.out.mkdir(parents=True, exist_ok=True)
    spiceinit = arguments.out / "spiceinit"
    spiceinit.write_text(kit_init.read_text() + "\nset num_threads=1\n")

    start = time.monotonic()
    for device in arguments.device or DEVICES:
        for condition in arguments.condition or list(CONDITIONS):
            path = build(device, condition, arguments.out, spiceinit, arguments.jobs)
            print(f"{path}  {time.monotonic() - start:6.1f} s", flush=True)


if __name__ == "__main__":
    main()
