"""Plot the first pulse of the main bench."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import pulses  # noqa: E402


def main(argv):
    source, target = argv
    time, signals = pulses.read_wrdata(source, 5)
    window = (time > 1.9e-6) & (time < 3.3e-6)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(time[window] * 1e6, signals[4][window], label="TRIG", color="0.6")
    for site in range(4):
        axis.plot(time[window] * 1e6, signals[site][window], label=f"SITE{site}")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("Middle range, IDAC 127, tt, schematic blocks, extracted cdac (make main)")
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
