import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from rousehold import measure


def waveforms(data_path, png_path, title, output, references, controls, ratios):
    """Differential output above and the digital controls below, against time in ns."""
    data = measure.read_table(data_path)
    times = [t * 1e9 for t in data["time"]]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True, gridspec_kw={"height_ratios": ratios})
    for label, values in references.items():
        if isinstance(values, str):
            upper.plot(times, data[values], color="0.6", label=label)
        else:
            upper.axhline(values, color="0.6", linewidth=0.8, label=label)
    upper.plot(times, data[output], color="tab:blue", label="output, outp - outn")
    upper.set_ylabel("differential (V)")
    upper.legend(loc="lower right", fontsize=8)
    upper.set_title(title, fontsize=9)
    for label, (name, colour) in controls.items():
        lower.plot(times, data[name], color=colour, label=label)
    lower.set_ylabel("(V)")
    lower.set_xlabel("time (ns)")
    lower.legend(loc="center right", fontsize=8)
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png_path, dpi=90)


def track_hold(data_path, png_path):
    waveforms(data_path, png_path, "Track and hold, tt, extracted ota (track_hold, make figures)", "vout",
              {"input, inp - inn": "vin"}, {"clk": ("clk", "tab:gray")}, [3, 1])


def wake(data_path, png_path):
    waveforms(data_path, png_path, "Wake with the hold edge 20 ns after ready, tt, extracted ota (wake, make figures)",
              "vout_prompt", {"sample, inp - inn": 1.0},
              {"en": ("en", "tab:green"), "ready": ("ready_prompt", "tab:orange"), "clk": ("clk_prompt", "tab:gray")}, [2, 1])


PLOTS = {"track_hold": track_hold, "wake": wake}


def main(argv):
    if len(argv) != 4 or argv[1] not in PLOTS:
        print(f"usage: python3 -m rousehold.plots {{{','.join(PLOTS)}}} DATA PNG", file=sys.stderr)
        return 2
    PLOTS[argv[1]](argv[2], argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
