"""The loop logic on Icarus, as a subcircuit for the decks that benches write."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
IMAGE = ROOT / "build" / "cosim" / "sscg_loop_cosim.vvp"


def subcircuit():
    if not IMAGE.exists():
        raise FileNotFoundError(f"{IMAGE.relative_to(ROOT)} is missing: run make cosim")
    return (ROOT / "cosim" / "loop_logic.sp").read_text().replace("$ROOT", str(ROOT))
