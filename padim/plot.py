"""gm/ID charts"""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from padim import kit  # noqa: E402
from padim.table import TableSet  # noqa: E402

CHARTS = (("ID_W", "ID/W (A/um)", "log"), ("GM_GDS", "gm/gds", "log"), ("FT", "fT (Hz)", "log"))


def gm_id_charts(folder, device, width, corners, out_dir, vds=0.6, vsb=0.0, lengths=None):
    """ID/W, gm/gds and fT against gm/ID, one curve an L, overlaid over the corners given"""
    tables = TableSet(folder, device, width, corners)
    dev = kit.device(device)
    sign = dev.polarity
    lengths = lengths or [length for length in dev.lengths if length in (dev.l_min, 0.5, 1.0, 2.0, 8.0)]
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)

    figure, axes = plt.subplots(1, len(CHARTS), figsize=(15, 4.5))
    styles = ["-", "--", ":", "-."]
    for corner_index, (corner, table) in enumerate(tables.tables.items()):
        vgs = table.axes["VGS"][np.abs(table.axes["VGS"]) >= 0.1]
        for length_index, length in enumerate(lengths):
            gm_id = table.lookup("GM_ID", L=length, VGS=vgs, VDS=sign * vds, VSB=sign * vsb)
            color = f"C{length_index}"
            for axis, (quantity, label, scale) in zip(axes, CHARTS):
                values = table.lookup(quantity, L=length, VGS=vgs, VDS=sign * vds, VSB=sign * vsb)
                axis.plot(gm_id, values, styles[corner_index % len(styles)], color=color,
                          label=f"L = {length:g} um, {corner}")
                axis.set_yscale(scale)
                axis.set_xlabel("gm/ID (1/V)")
                axis.set_ylabel(label)
                axis.grid(True, which="both", alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.suptitle(f"{dev.name}, one finger of {width:g} um, |VDS| = {vds:g} V, |VSB| = {vsb:g} V")
    figure.tight_layout()
    path = out_dir / f"{dev.name}_w{width:g}_{'_'.join(tables.tables)}.png"
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return [path]


def pelgrom_chart(fits, path):
    """sigma(dVT) of every size against 1/sqrt(W L), with each fit and its 95 % interval"""
    figure, axis = plt.subplots(figsize=(7, 5))
    for index, fitted in enumerate(fits):
        color = f"C{index}"
        x = np.array([1 / np.sqrt(result.size.area) for result in fitted.results])
        sigma = np.array([result.sigma_vt * 1e3 for result in fitted.results])
        axis.plot(x, sigma, "o", color=color, label=f"{fitted.device}, {fitted.temp} C")
        line = np.linspace(0, x.max() * 1.05, 50)
        axis.plot(line, fitted.a_vt.value * line, "-", color=color, linewidth=1)
        axis.fill_between(line, fitted.a_vt.low * line, fitted.a_vt.high * line, color=color, alpha=0.15)
    axis.set_xlabel("1 / sqrt(W L) (1/um)")
    axis.set_ylabel("sigma(dVT) of a pair (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.suptitle("Pelgrom fit through the origin, 95 % interval shaded")
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path
