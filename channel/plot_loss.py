"""Channel loss plot: Touchstone against the fitted ladder"""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "channel"))
from fit import F_MARK, netlist_s, read_lib, read_touchstone  # noqa: E402

OUT = ROOT / "doc" / "plots" / "channel_loss.png"


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ntwk = read_touchstone(who="plot_loss.py")
    keep = ntwk.f <= 5e9
    f = ntwk.f[keep]
    ts = 20 * np.log10(np.abs(ntwk.s[keep, 1, 0]))
    # the ladder's curve from the written netlist, with the bench's source and load
    _, s21 = netlist_s(read_lib(who="plot_loss.py"), f)
    lad = 20 * np.log10(np.abs(s21))
    mark_ts = 20 * math.log10(abs(ntwk.interpolate(np.array([F_MARK]), kind="cubic").s[0, 1, 0]))
    mark_lad = 20 * math.log10(abs(netlist_s(read_lib(who="plot_loss.py"), [F_MARK])[1][0]))
    err = lad - ts
    if not (np.all(np.isfinite(ts)) and np.all(np.isfinite(lad))):
        sys.exit("plot_loss.py: non-finite |S21|")

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True,
                                      gridspec_kw={"height_ratios": [3, 1]})
    top.semilogx(f / 1e6, ts, lw=2, color="0.6", label="Touchstone (channel/trace.s2p)")
    top.semilogx(f / 1e6, lad, "--", color="C0", lw=1.2, label="fitted ladder + delay (channel/channel.lib)")
    top.plot([F_MARK / 1e6], [mark_ts], "o", color="C3",
             label=f"531.25 MHz: {mark_ts:.2f} dB (Touchstone), {mark_lad:.2f} dB (ladder)")
    top.set_ylabel("differential |S21| (dB)")
    top.grid(True, which="both", alpha=0.3)
    top.legend(fontsize=8, loc="lower left")
    top.set_title("Thurlo channel |S21|, 100 ohm differential (made by channel/plot_loss.py)", fontsize=9)
    bottom.semilogx(f / 1e6, err, color="C0", lw=1)
    bottom.axvline(2000, color="0.5", lw=0.8, ls=":")
    bottom.axhline(0.2, color="C3", lw=0.8, ls=":")
    bottom.axhline(-0.2, color="C3", lw=0.8, ls=":")
    bottom.set_ylim(-0.3, 0.3)
    bottom.set_ylabel("ladder - TS (dB)", fontsize=8)
    bottom.set_xlabel("frequency (MHz)")
    bottom.grid(True, which="both", alpha=0.3)
    fig.tight_layout()
    OUT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(OUT, dpi=90, metadata={"Software": None})
    size = OUT.stat().st_size
    print(f"wrote {OUT.relative_to(ROOT)} ({size // 1024} kB); max |error| {np.max(np.abs(err[f <= 2e9])):.3f} dB "
          f"up to 2 GHz, {np.max(np.abs(err)):.3f} dB up to 5 GHz")
    if size > 100 * 1024:
        sys.exit(f"plot_loss.py: {OUT} is {size // 1024} kB, over 100 kB")


if __name__ == "__main__":
    main()
