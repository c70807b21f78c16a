import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_wave(path):
    columns = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            try:
                columns.append([float(f) for f in fields])
            except ValueError:
                raise SystemExit(f"unreadable line in {path}: {line.strip()}")
    if not columns or len(columns[0]) != 6:
        raise SystemExit(f"{path} does not hold three time and value pairs")
    return columns


def main(wave, png, corner):
    rows = read_wave(wave)
    time = [r[0] * 1e6 for r in rows]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(time, [r[1] for r in rows], lw=0.8, label="dac_out")
    upper.plot(time, [r[3] for r in rows], lw=1.2, label="out")
    upper.set_ylabel("V")
    upper.legend(loc="upper right", fontsize=8)
    upper.set_title(f"gcdac_top, codes 0xFF and 0x01, {corner}, extracted core", fontsize=9)
    lower.plot(time, [r[5] for r in rows], lw=0.8, color="k")
    lower.set_ylabel("busy")
    lower.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(png, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:4])
