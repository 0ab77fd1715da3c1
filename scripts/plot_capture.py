#!/usr/bin/env python3
"""Plot the replica error and vctrl of a sine capture from the wrdata table that benches/sine.sp writes."""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

THRESHOLD = 0.9
BAND_NS = 0.2


def rising_edges(time, values):
    index = np.where((values[:-1] < THRESHOLD) & (values[1:] >= THRESHOLD))[0]
    share = (THRESHOLD - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def main(table_path, image_path):
    with open(table_path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(table_path, skiprows=1)
    column = {name: data[:, number] for number, name in enumerate(names)}
    time = column["time"]
    edges_a = rising_edges(time, column["v(xcore.fa)"])
    edges_b = rising_edges(time, column["v(xcore.fb)"])
    if len(edges_a) == 0 or len(edges_b) == 0:
        raise SystemExit(f"{table_path}: no replica edges")

    # pair each replica B edge with the nearest replica A edge
    nearest = np.abs(edges_a[None, :] - edges_b[:, None]).argmin(axis=1)
    error_ns = (edges_a[nearest] - edges_b) * 1e9

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    top.plot(edges_b * 1e6, error_ns, ".-", markersize=3)
    top.axhspan(-BAND_NS, BAND_NS, color="0.85")
    top.set_ylabel("replica A - B (ns)")
    bottom.plot(time * 1e6, column["v(xcore.vctrl)"])
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    top.set_title("Typical capture: loop lock from enable (tt, delay generator extracted)")
    figure.tight_layout()
    figure.savefig(image_path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_capture.py SINE_TABLE IMAGE")
    main(sys.argv[1], sys.argv[2])
