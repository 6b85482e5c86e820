"""The plots of a datasheet page: each twin's output current at the middle point of an arc and edge."""
from __future__ import annotations

from pathlib import Path


def current_plot(path: Path, title: str, waves: dict[str, dict]) -> None:
    """Output current (mA) against time (ns) of each twin on one axis, written as PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(7, 3.6))
    for kit, wave in waves.items():
        ax.plot(wave["time"], wave["current"], label=kit)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("current into the load (mA)")
    ax.set_title(title, fontsize=9)
    ax.axhline(0, color="grey", lw=0.5)
    ax.legend()
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)
    plt.close(fig)
