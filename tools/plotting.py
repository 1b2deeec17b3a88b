"""The common finish of the datasheet's plots."""


def finish(figure, axes, xlabel, ylabel, title, out):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
