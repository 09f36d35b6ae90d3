#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from golane.channel import NYQUIST_HZ, ChannelError, loss_db, read_columns, s21  # noqa: E402

RUNS = ["build/signoff/slice/spec/channel/tt", "build/signoff/slice.sim.channel/spec/channel/tt"]
OUTPUT = ROOT / "doc" / "img" / "channel_loss.png"


def find_run(argv):
    if argv:
        return Path(argv[0])
    for run in RUNS:
        if (ROOT / run / "channel_ac.txt").is_file():
            return ROOT / run
    raise ChannelError("no channel run found, run the channel bench at tt first")


def main(argv):
    try:
        run = find_run(argv)
        frequency, far, source = read_columns(run / "channel_ac.txt",
                                              ["frequency", "v(vfar)", "v(vsource)"])
        transfer = s21(far, source)
        nyquist_loss = loss_db(frequency, transfer)
    except ChannelError as error:
        print(f"plot_channel: {error}", file=sys.stderr)
        return 1

    # loss to 20 GHz
    shown = frequency <= 20e9
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(frequency[shown] / 1e9, 20 * np.log10(np.abs(transfer[shown])), color="tab:blue")
    axes.plot([NYQUIST_HZ / 1e9], [-nyquist_loss], "o", color="tab:red")
    axes.annotate(f"{nyquist_loss:.2f} dB at 6 GHz", (NYQUIST_HZ / 1e9, -nyquist_loss),
                  xytext=(10, 8), textcoords="offset points")
    axes.set_xlim(0, 20)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S21 (dB)")
    axes.set_title("Victim insertion loss, 8 mm channel, 50 ohm ports", fontsize=10)
    axes.grid(True, alpha=0.3)

    # run that made it
    try:
        where = run.resolve().relative_to(ROOT)
    except ValueError:
        where = run
    figure.text(0.01, 0.01, f"schematic ac run of benches/channel.sp, {where}", fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT.relative_to(ROOT)} from {where}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
