# ------------------------------------------------------------------------------
# plotting.py                pyplot and figure finishing for every plot
# ------------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def finish(plt, figure, panels, xlabel, ylabels, png, caption):
    """Label and grid the panels, legend on the first, x label on the last, then save."""
    if len(panels) != len(ylabels):
        raise ValueError(f"{len(panels)} panels and {len(ylabels)} y labels")
    for axes, ylabel in zip(panels, ylabels):
        axes.set_ylabel(ylabel)
        axes.grid(True)
    panels[0].legend(fontsize=7)
    panels[-1].set_xlabel(xlabel)
    figure.suptitle(caption, fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    plt.close(figure)
