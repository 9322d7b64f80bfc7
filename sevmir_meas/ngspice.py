"""One ngspice transient run in its own folder, for the command benches."""

import subprocess

from . import rawfile


class RunError(Exception):
    pass


def run_transient(folder, deck, t_end, what):
    """Write deck as run.sp in folder, run ngspice there, and return the transient plot of run.raw.

    The deck must write run.raw. A failed run, a raw file that can't be read, a missing transient
    plot or a run that stops before t_end raises RunError, naming what.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RunError(f"{what}: ngspice exited {result.returncode}, see {folder / 'run.log'}")
    try:
        plots = rawfile.read(folder / "run.raw")
    except rawfile.RawFileError as error:
        raise RunError(f"{what}: {error}") from None
    transient = [plot for plot in plots if "transient" in plot.plotname.lower()]
    if not transient:
        raise RunError(f"{what}: no transient plot in run.raw")
    # A run that stopped early would be read past its end as its last value.
    end = transient[-1].vector("time").real[-1]
    if end < t_end * (1 - 1e-6):
        raise RunError(f"{what}: the run ends at {end * 1e6:.4g} us, before {t_end * 1e6:.4g} us")
    return transient[-1]
