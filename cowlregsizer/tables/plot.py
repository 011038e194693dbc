from pathlib import Path

import matplotlib

from cowlregsizer.tables.lookup import RATIOS


def plot_device(table, folder, corner="tt", temperature=27.0, vsb=0.0):
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    vds = float(table.axes["vds"][len(table.axes["vds"]) // 2])
    figure, axes = plt.subplots(1, 3, figsize=(15, 4.5))
    for length in table.axes["length"]:
        values = table._slice(corner, temperature, float(length), vsb, vds)
        gm_id = RATIOS["GM_ID"](values)
        on = values["id"] > 1e-12
        label = f"L {length:g} um"
        axes[0].semilogy(gm_id[on], values["id"][on], label=label)
        axes[1].semilogy(gm_id[on], RATIOS["GM_GDS"](values)[on], label=label)
        axes[2].semilogy(gm_id[on], RATIOS["FT"](values)[on], label=label)
    for axis, name in zip(axes, ("ID/W (A/um)", "gm/gds", "fT (Hz)")):
        axis.set_xlabel("gm/ID (1/V)")
        axis.set_ylabel(name)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].legend(fontsize="small")
    figure.suptitle(f"{table.device}, {corner}, {temperature:g} C, VSB {vsb:g} V, VDS {vds:g} V")
    figure.tight_layout()
    path = Path(folder) / f"{table.device}.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return path
