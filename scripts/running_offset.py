#!/usr/bin/env python3
"""Running-offset bench: offset before trim with the LO running, from two block runs of one sample."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from block_runs import finish_deck, start_deck  # noqa: E402
from model_fit import BlockError, mixer_conductance, need, read_blocks  # noqa: E402

BLOCKS = Path.cwd() / "benches" / "running"
LO_NAMES = ["static_v", "input_v", "zt0_ohm", "circulating_0_a", "input_0_v", "circulating_1_a", "input_1_v"]


def lo_figures(lo):
    """Conductance of the running mixer between the TIA inputs and its self-mixing current, the
    circulating current that it delivers at zero input voltage."""
    g_mix = mixer_conductance((lo["circulating_0_a"], lo["input_0_v"]), (lo["circulating_1_a"], lo["input_1_v"]))
    return g_mix, lo["circulating_0_a"] + g_mix * lo["input_0_v"]


def running_offset(lo, flip_v):
    """Figures of one sample from the LO-running block's values and the comparator's flip point.

    The running mixer adds a current i_selfmix - G * v_in at the TIA inputs, where v_in is the
    input voltage that the OTA's own offset holds there, so the output moves by Z_T times it."""
    static, v_in, zt = lo["static_v"], lo["input_v"], lo["zt0_ohm"]
    if zt <= 0:
        raise BlockError(f"the TIA transimpedance is {zt} ohm")
    g_mix, i_selfmix = lo_figures(lo)
    v_running = static + zt * (i_selfmix - g_mix * v_in)
    return {
        "g_mix_ms": 1e3 * g_mix,
        "running_gain": 1 + zt * g_mix,
        "i_selfmix_na": 1e9 * i_selfmix,
        "selfmix_mv": 1e3 * zt * i_selfmix,
        "zt0_ohm": zt,
        "static_mv": 1e3 * static,
        "input_mv": 1e3 * v_in,
        "comp_flip_mv": 1e3 * flip_v,
        "running_mv": 1e3 * v_running,
        "offset_running_mv": 1e3 * (v_running - flip_v),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not corner or not folder.is_dir():
        print("running bench failed: SIGNOFF_DIR and SIGNOFF_CORNER must name the run folder and corner",
              file=sys.stderr)
        sys.exit(1)
    try:
        started = [start_deck(folder, name, (BLOCKS / f"{name}.sp").read_text()) for name in ("lo", "comparator")]
        lo_text, comparator_text = (finish_deck(run) for run in started)
        lo = dict(zip(LO_NAMES, need(read_blocks(lo_text), LO_NAMES, f"lo.sp at {corner}")))
        flip = need(read_blocks(comparator_text), ["flip_v"], f"comparator.sp at {corner}")[0]
        figures = running_offset(lo, flip)
    except (BlockError, OSError) as error:
        print(f"running bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
