import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from rousehold import measure


def track_hold(data_path, png_path):
    data = measure.read_table(data_path)
    times = [t * 1e9 for t in data["time"]]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(times, data["vin"], color="0.6", label="input, inp - inn")
    upper.plot(times, data["vout"], color="tab:blue", label="output, outp - outn")
    upper.set_ylabel("differential (V)")
    upper.legend(loc="lower left", fontsize=8)
    upper.grid(alpha=0.3)
    upper.set_title("Track and hold, tt, extracted ota (track_hold, make figures)", fontsize=9)
    lower.plot(times, data["clk"], color="tab:gray")
    lower.set_ylabel("clk (V)")
    lower.set_xlabel("time (ns)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png_path, dpi=90)


def wake(data_path, png_path):
    data = measure.read_table(data_path)
    times = [t * 1e9 for t in data["time"]]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(times, data["vout_prompt"], color="tab:blue", label="output, outp - outn")
    upper.axhline(1.0, color="0.6", linewidth=0.8, label="sample, inp - inn")
    upper.set_ylabel("differential (V)")
    upper.legend(loc="lower right", fontsize=8)
    upper.grid(alpha=0.3)
    lower.plot(times, data["en"], color="tab:green", label="en")
    lower.plot(times, data["ready_prompt"], color="tab:orange", label="ready")
    lower.plot(times, data["clk_prompt"], color="tab:gray", label="clk")
    lower.set_ylabel("(V)")
    lower.set_xlabel("time (ns)")
    lower.legend(loc="center right", fontsize=8)
    lower.grid(alpha=0.3)
    upper.set_title("Wake with the hold edge 20 ns after ready, tt, extracted ota (wake, make figures)", fontsize=9)
    figure.tight_layout()
    figure.savefig(png_path, dpi=90)


PLOTS = {"track_hold": track_hold, "wake": wake}


def main(argv):
    if len(argv) != 4 or argv[1] not in PLOTS:
        print(f"usage: python3 -m rousehold.plots {{{','.join(PLOTS)}}} DATA PNG", file=sys.stderr)
        return 2
    PLOTS[argv[1]](argv[2], argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
