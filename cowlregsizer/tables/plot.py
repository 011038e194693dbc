from pathlib import Path

import matplotlib

from cowlregsizer import replacing


def plot_device(table, folder, corner="tt", temperature=27.0, vsb=0.0):
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    vds = float(table.axes["vds"][len(table.axes["vds"]) // 2])
    figure, axes = plt.subplots(1, 3, figsize=(15, 4.5))
    for length in table.axes["length"]:
        length = float(length)
        _, gm_id = table.curve("GM_ID", corner, temperature, length, vsb, vds)
        _, current = table.curve("ID_W", corner, temperature, length, vsb, vds)
        on = current > 1e-12
        label = f"L {length:g} um"
        axes[0].semilogy(gm_id[on], current[on], label=label)
        for axis, quantity in ((axes[1], "GM_GDS"), (axes[2], "FT")):
            axis.semilogy(gm_id[on], table.curve(quantity, corner, temperature, length, vsb, vds)[1][on], label=label)
    for axis, name in zip(axes, ("ID/W (A/um)", "gm/gds", "fT (Hz)")):
        axis.set_xlabel("gm/ID (1/V)")
        axis.set_ylabel(name)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].legend(fontsize="small")
    figure.suptitle(f"{table.device}, {corner}, {temperature:g} C, VSB {vsb:g} V, VDS {vds:g} V")
    figure.tight_layout()
    path = Path(folder) / f"{table.device}.png"
    try:
        with replacing(path) as partial:
            figure.savefig(partial, dpi=90)
    finally:
        plt.close(figure)
    return path
