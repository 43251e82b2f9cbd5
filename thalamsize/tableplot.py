"""The tables' plot: gm/ID against ID/W for each swept L, at tt and 27 C, one panel a device.

Written by `make tables` (thalamsize/tablegen.py calls plot_all) to build/tables/gmid_tt_27.png, at
one finger width, V_DS and V_BS (PLOT_W, PLOT_VDS, PLOT_VBS); `make figures` writes the small copy
committed as docs/gmid_tt_27.png. Each PNG says in its metadata which command wrote it.
"""
from __future__ import annotations

from pathlib import Path


from . import tables

PLOT_W = 1.0
PLOT_VDS = 1.65
PLOT_VBS = 0.0
NAME = "gmid_tt_27.png"
SOURCE = "written by `make tables` (thalamsize/tableplot.py) from build/tables/sg13_hv_*_tt_27.csv"
DOCS_SOURCE = "written by `make figures` (thalamsize/tableplot.py) from build/tables/sg13_hv_*_tt_27.csv"


def plot(folder: str | Path, png: str | Path, dpi: int = 110, source: str = SOURCE) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder, png = Path(folder), Path(png)
    fig, axs = plt.subplots(1, 2, figsize=(10, 4.2), sharey=True)
    for ax, device in zip(axs, tables.DEVICES):
        t = tables.find(folder, device, "tt", 27)
        vg = t.axes["VGS"]
        ls = t.axes["L"]
        for i, l in enumerate(ls):
            r = t.at(l, PLOT_W, vg, PLOT_VDS, PLOT_VBS, outputs=("ID/W", "gm/ID"))
            ok = r["ID/W"] > 1e-13  # above the leakage floor, where gm/ID means what it says
            ax.semilogx(r["ID/W"][ok], r["gm/ID"][ok], color=plt.cm.viridis(i / max(1, len(ls) - 1)),
                        label=f"L {l:g} um")
        ax.legend(fontsize=7, ncol=2)
        ax.set_title(f"{device}, tt, 27 C, W {PLOT_W:g} um, |V_DS| {PLOT_VDS:g} V, |V_BS| {PLOT_VBS:g} V",
                     fontsize=8)
        ax.set_xlabel("|I_D| / W (A/um)")
        ax.grid(True, which="both", lw=0.3)
    axs[0].set_ylabel("g_m / I_D (1/V)")
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=dpi, metadata={"Description": source})
    plt.close(fig)
    return png


def plot_all(folder: str | Path) -> list[Path]:
    folder = Path(folder)
    return [plot(folder, folder / NAME)]
