"""Run captions for plots"""

import subprocess

from bulrush.corner import ROOT

UNCOMMITTED = "uncommitted"
SOURCES = {"model": "the model", "schematic": "the schematic (transistor) simulation"}


def git(root, *arguments):
    return subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True, check=True).stdout.strip()


def tree_commit(root=ROOT):
    """Short commit of the tree at root, or UNCOMMITTED when any file differs from it."""
    # Skip PNGs and the read error tables, because one make run writes them into the tree one
    # corner after another
    try:
        head = git(root, "rev-parse", "--short", "HEAD")
        changed = git(root, "status", "--porcelain", "--", ".", ":(exclude)*.png",
                      ":(exclude)bench/logic/read_tables/*.json")
    except (OSError, subprocess.CalledProcessError):
        return UNCOMMITTED
    return head if head and not changed else UNCOMMITTED


def text(commit, corner, source, root=ROOT):
    """Caption naming the run, with the commit read when the run started."""
    if source not in SOURCES:
        raise ValueError(f"unknown plot source {source!r}, expected one of {', '.join(SOURCES)}")

    # Read the tree again, since a commit made during a long run is not what the run was made from
    if commit != tree_commit(root):
        commit = UNCOMMITTED
    origin = "uncommitted tree" if commit == UNCOMMITTED else f"commit {commit}"
    return f"{origin}, corner {corner}, from {SOURCES[source]}"


def draw(figure, caption):
    """Caption line at the foot of the figure, then the layout around it."""
    figure.text(0.01, 0.01, caption, ha="left", va="bottom", fontsize=7, color="dimgray")
    figure.tight_layout(rect=(0, 0.04, 1, 1))


def draw_eye(time, volts, centres, ui, vref, path, run_caption, labels, size=(6, 4)):
    """Eye of volts over a UI either side of each centre, with VREF and the caption; labels are the
    x label, y label and title."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=size, dpi=100)
    for centre in centres[1:-1]:
        chosen = (time >= centre - ui) & (time <= centre + ui)
        axes.plot((time[chosen] - centre) / ui, volts[chosen], color="tab:blue", alpha=0.15, linewidth=0.8)
    axes.axhline(vref, color="tab:red", linewidth=0.8)
    axes.set_xlim(-1, 1)
    xlabel, ylabel, title = labels
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    draw(figure, run_caption)

    # Save at 90 dpi, since a few hundred faint traces make a large PNG at 100 dpi
    figure.savefig(path, dpi=90)
    plt.close(figure)
