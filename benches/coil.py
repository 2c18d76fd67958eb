#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# coil.py              Differential Q of a centre-tapped coil cell
# ----------------------------------------------------------------------------
"""AC run of one coil cell alone: a and b driven in antiphase, ct left open.

Z = (v(a) - v(b)) / i at the drive, with the substrate branch of every
terminal in place, and Q = Im(Z) / Re(Z).
"""
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ngspice import Failure, simulate  # noqa: E402

F_COIL = 4.0e9
Q_TARGET = 10.0
Q_TOLERANCE = 0.2


class Folder:
    """Run folder for a deck that needs no kit."""

    def __init__(self, folder):
        self.folder = Path(folder)


def coil_deck(path, cell, frequency):
    return "\n".join([
        f"* {cell} differential impedance",
        f'.include "{Path(path).resolve()}"',
        "Ia 0 a DC 0 AC 1",
        "Ib b 0 DC 0 AC 1",
        "Rct ct 0 1e12",
        f"X1 a b ct 0 {cell}",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {frequency:.6e} {frequency:.6e}",
        "let z = v(a) - v(b)",
        "let z_re = real(z)",
        "let z_im = imag(z)",
        "print z_re z_im",
        ".endc",
        ".end",
    ]) + "\n"


def differential_q(path, cell, frequency=F_COIL):
    """(Q, Re Z, Im Z) of the cell at the frequency, with one ampere in and out of a and b."""
    if not Path(path).is_file():
        raise Failure(f"{path} is missing")
    with tempfile.TemporaryDirectory() as folder:
        _, values = simulate(Folder(folder), cell, coil_deck(path, cell, frequency), minutes=1,
                             expect=["z_re", "z_im"])
    real, imaginary = values["z_re"], values["z_im"]
    if not real > 0 or not imaginary > 0:
        raise Failure(f"{cell}: Z = {real:.4g} + j{imaginary:.4g} ohm is not that of a coil")
    return imaginary / real, real, imaginary


def check_q(path, cell, frequency=F_COIL):
    """The cell's Q, which must lie within Q_TOLERANCE of Q_TARGET."""
    q, _, _ = differential_q(path, cell, frequency)
    if abs(q - Q_TARGET) > Q_TOLERANCE:
        raise Failure(f"{cell}: differential Q {q:.3f} at {frequency / 1e9:.2f} GHz, "
                      f"against {Q_TARGET} +- {Q_TOLERANCE}")
    return q


if __name__ == "__main__":
    try:
        for path, cell in zip(sys.argv[1::2], sys.argv[2::2]):
            q, real, imaginary = differential_q(path, cell)
            print(f"{cell}_q = {q:.4f}   $ Z = {real:.4f} + j{imaginary:.4f} ohm at {F_COIL / 1e9:.1f} GHz")
    except Failure as error:
        print(f"coil failed: {error}", file=sys.stderr)
        sys.exit(1)
