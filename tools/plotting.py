# ============================================================================
# plotting.py   matplotlib for the plots of the tools, and a checked save
# ============================================================================

from signoff_deck import fail


def pyplot():
    """matplotlib's pyplot on its file-only backend, or an error naming the missing package."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        fail("matplotlib is not installed (python3 -m pip install matplotlib)")
    return plt


def save(figure, path):
    """Write the figure to path and close it; a missing or empty file fails."""
    plt = pyplot()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    if not path.is_file() or path.stat().st_size == 0:
        fail(f"matplotlib wrote no figure {path}")
