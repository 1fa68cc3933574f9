"""Plot the coil pair's loss and pulse response at the far and near die."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure import channel


def main(output):
    figure, (loss, pulse) = plt.subplots(1, 2, figsize=(9, 3.4))
    for k, label in ((0.3, "far die, k = 0.3"), (0.85, "near die, k = 0.85")):
        frequency, transfer, times, response = channel.simulate(k)
        band = frequency <= 40e9
        loss.plot(frequency[band] / 1e9, channel.loss_db(frequency[band], transfer[band]), label=label)
        shown = times <= 1.2e-9
        pulse.plot(times[shown] * 1e9, response[shown] * 1e3, label=label)
    loss.set_xlabel("frequency (GHz)")
    loss.set_ylabel("|V(rx) / V(source)| (dB)")
    loss.set_title(f"{channel.SOURCE_OHM:.0f} ohm source, {channel.SHUNT_OHM:.0f} ohm tx shunt, {channel.LOAD_OHM:.0f} ohm rx load", fontsize=9)
    pulse.set_xlabel("time (ns)")
    pulse.set_ylabel("receive differential (mV)")
    pulse.set_title("1 V pulse of 312.5 ps, 20 ps edges", fontsize=9)
    for axes in (loss, pulse):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1])
