"""The loop logic on Icarus, as a subcircuit for the decks that benches write."""

from pathlib import Path

import logic_reset

ROOT = Path(__file__).resolve().parent.parent
IMAGE = ROOT / "build" / "cosim" / "sscg_loop_cosim.vvp"


class CosimError(RuntimeError):
    pass


def sources():
    """Everything the image is built from: the wrapper, the RTL file list and its files."""
    return [ROOT / "cosim" / "sscg_loop_cosim.sv", ROOT / "rtl" / "sscg_logic.f", *logic_reset.sources()]


def check_image(image=IMAGE):
    """Refuse a missing image or one older than a source.

    An image left from before a change of the wrapper's ports still loads, and d_cosim
    then only warns about the input count while the logic reads shifted bits.
    """
    if not image.exists():
        raise CosimError(f"{image} is missing: run make cosim")
    built = image.stat().st_mtime
    newer = [str(path.relative_to(ROOT)) for path in sources() if path.stat().st_mtime > built]
    if newer:
        raise CosimError(f"{image} is older than {', '.join(newer)}: run make cosim")


def subcircuit():
    check_image()
    return (ROOT / "cosim" / "loop_logic.sp").read_text().replace("$ROOT", str(ROOT))
