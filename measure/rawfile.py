from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawError(ValueError):
    pass


def read(path, names, points=None, plot=None):
    """The named vectors of an ngspice raw file, ASCII or binary, as {name: float array}.

    spicelib reads the file. The file must hold exactly one plot unless plot names the one
    to read. Names match without regard to case. With points given, every vector must hold
    exactly that many points, and every value must be finite.
    """
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    try:
        raw = RawRead(path, "*", dialect="ngspice", verbose=False)
    except Exception as error:
        # spicelib raises its own exception, and KeyError or ValueError, on a garbled header or value
        raise RawError(f"{path}: not a readable raw file ({type(error).__name__}: {error})") from error

    if not raw.plots:
        raise RawError(f"{path}: no plot in the file")
    found = raw.plots if plot is None else [each for each in raw.plots if each.get_plot_name() == plot]
    if plot is None and len(found) != 1:
        titles = ", ".join(f"'{each.get_plot_name()}'" for each in found)
        raise RawError(f"{path}: {len(found)} plots ({titles}); one is read here")
    if plot is not None and len(found) != 1:
        raise RawError(f"{path}: {len(found)} plots are named '{plot}'")
    chosen = found[0]

    spelled = {name.lower(): name for name in chosen.get_trace_names()}
    vectors = {}
    for name in names:
        if name.lower() not in spelled:
            raise RawError(f"{path}: no vector {name} in plot '{chosen.get_plot_name()}'")
        wave = np.asarray(chosen.get_wave(spelled[name.lower()]))
        if np.iscomplexobj(wave):
            raise RawError(f"{path}: vector {name} is complex")
        wave = wave.astype(float)
        if points is not None and wave.size != points:
            raise RawError(f"{path}: vector {name} has {wave.size} points, not {points}")
        bad = np.flatnonzero(~np.isfinite(wave))
        if bad.size:
            raise RawError(f"{path}: vector {name} is not finite at point {bad[0]}")
        vectors[name] = wave
    return vectors
