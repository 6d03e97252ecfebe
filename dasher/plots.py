"""Plot set-up and finish shared by the bench commands."""

from pathlib import Path


def pyplot():
    """matplotlib.pyplot on a backend that needs no display."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def finish(figure, axes, path, title, legend, software=None):
    """Title, grid and legend, then write the figure to path and close it."""
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc=legend)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": software} if software else None)
    pyplot().close(figure)
