# ----------------------------------------------------------------------------
# gmid.py  gm/ID tables of sg13_lv_nmos from the kit's models
# ----------------------------------------------------------------------------
"""gm/ID tables of sg13_lv_nmos against VGS, one DC sweep per corner."""

import numpy as np

from upmixer import kit

LENGTHS_UM = (0.13, 0.25, 0.5, 1.0)
WIDTH_UM = 10.0
FINGER_UM = 2.0
VGS_START, VGS_STOP, VGS_STEP = 0.2, 1.2, 0.005
FIELDS = ("id", "gm", "gds", "vdss", "vth", "cgg")


def deck(lengths_um, vds, vsb):
    fingers = max(1, round(WIDTH_UM / FINGER_UM))
    lines = [
        f"Vs s 0 dc {vsb}",
        "Vg g s dc 0",
    ]
    saves = []
    for k, length in enumerate(lengths_um):
        lines.append(f"XM{k} d{k} g s 0 sg13_lv_nmos w={WIDTH_UM}u l={length}u ng={fingers}")
        lines.append(f"Vd{k} d{k} s dc {vds}")
        device = f"@n.xm{k}.nsg13_lv_nmos"
        saves += [f"i(vd{k})"] + [f"{device}[{name}]" for name in FIELDS[1:]]
    lines.append(".save " + " ".join(saves))

    lines += [".control", f"dc vg {VGS_START} {VGS_STOP} {VGS_STEP}"]
    for k in range(len(lengths_um)):
        device = f"@n.xm{k}.nsg13_lv_nmos"
        lines.append(f"let id{k} = -i(vd{k})")
        columns = [f"id{k}"] + [f"{device}[{name}]" for name in FIELDS[1:]]
        lines.append(f"wrdata table{k}.txt " + " ".join(columns))
    lines.append(".endc")
    return "\n".join(lines)


def read_table(path):
    raw = np.loadtxt(path)
    if raw.ndim != 2 or raw.shape[1] != 2 * len(FIELDS):
        raise kit.SimulationError(f"{path} does not hold {len(FIELDS)} columns")
    table = {"vgs": raw[:, 0]}
    for column, name in enumerate(FIELDS):
        table[name] = raw[:, 2 * column + 1]
    return table


def sweep(corner="tt", lengths_um=LENGTHS_UM, vds=0.4, vsb=0.0, folder=None):
    """Returns {length_um: table}; each table maps a field to an array over VGS."""
    folder = folder or kit.ROOT / "build" / "sizing" / f"gmid_{corner}_vds{vds:g}_vsb{vsb:g}"
    kit.run(deck(lengths_um, vds, vsb), corner=corner, folder=folder)
    tables = {}
    for k, length in enumerate(lengths_um):
        raw = read_table(f"{folder}/table{k}.txt")
        width = WIDTH_UM * 1e-6
        tables[length] = {
            "vgs": raw["vgs"],
            "id_w": raw["id"] / width,
            "gm_id": raw["gm"] / raw["id"],
            "gds_id": raw["gds"] / raw["id"],
            "vdsat": raw["vdss"],
            "vth": raw["vth"],
            "cgg_w": raw["cgg"] / width,
        }
    return tables


def at(table, key, value, field):
    """Interpolates field where table[key] equals value, over the monotonic part."""
    keys = table[key]
    if key == "gm_id":
        # gm/ID falls with VGS above weak inversion; keep only that branch
        start = int(np.argmax(keys))
        keys, values = keys[start:][::-1], table[field][start:][::-1]
    else:
        values = table[field]
    if not keys[0] <= value <= keys[-1]:
        raise ValueError(f"{key} = {value} lies outside the table ({keys[0]:.4g} to {keys[-1]:.4g})")
    return float(np.interp(value, keys, values))


def main():
    corner = "tt"
    tables = sweep(corner)
    print(f"sg13_lv_nmos at {corner}, VDS 0.4 V, VSB 0, gm/ID = 14 /V")
    print(f"{'L um':>6} {'VGS V':>7} {'ID/W uA/um':>11} {'VDSAT V':>8} {'gds/ID /V':>10} {'Cgg/W fF/um':>12}")
    for length, table in tables.items():
        row = [at(table, "gm_id", 14.0, field) for field in ("vgs", "id_w", "vdsat", "gds_id", "cgg_w")]
        print(f"{length:6.2f} {row[0]:7.3f} {row[1]:11.2f} {row[2]:8.3f} {row[3]:10.3f} {row[4] * 1e9:12.3f}")


if __name__ == "__main__":
    main()
