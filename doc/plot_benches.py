"""Transient bench plots"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# Runs of `make datasheet-runs`, named in each plot
RUNS = {
    "load_step": "signoff sim signoff/ldo.toml load_step --schematic --corner tt "
    "--at temp=27 --at esr=10m --at t_stop=1.025m --at t_max=50n",
    "line_step": "signoff sim signoff/ldo.toml line_step --schematic --corner tt "
    "--at temp=27 --at iload=10m --at esr=10m",
    "startup_50u": "signoff sim signoff/ldo.toml startup --schematic --corner tt "
    "--at temp=27 --at bias_late=50u --at t_stop=150u",
    "startup_1m": "signoff sim signoff/ldo.toml startup --schematic --corner tt "
    "--at temp=27 --at bias_late=1m --at t_stop=1.2m --at t_max=50n",
    "startup_ss_125": "signoff sim signoff/ldo.toml startup --schematic --corner ss --at temp=125",
}


def read(path):
    """Read a wrdata file of real vectors into a header and columns."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    header = lines[0]
    columns = [[float(row[i]) for row in lines[1:]] for i in range(len(header))]
    if any(len(row) != len(header) for row in lines[1:]):
        sys.exit(f"{path}: a row does not have {len(header)} fields")
    return header, columns


def micro(values):
    return [value * 1e6 for value in values]


def figure(title, run):
    fig, axes = plt.subplots(2, 1, sharex=True, figsize=(8, 5.5))
    fig.suptitle(title, fontsize=11)
    fig.text(0.01, 0.01, run, fontsize=6.5, color="0.35")
    return fig, axes


def save(fig, path):
    fig.tight_layout(rect=(0, 0.03, 1, 0.95))
    fig.savefig(path, dpi=110)
    plt.close(fig)
    print(f"plot: wrote {path}")


def load_step(source, target):
    _, (time, vout, load) = read(os.path.join(source, "load_step", "step.dat"))
    fig, (top, bottom) = figure("Load step 0 to 10 mA and back, tt, 27 C, 10 mOhm", RUNS["load_step"])
    top.plot(micro(time), [value * 1e3 for value in vout], lw=0.8)
    top.set_ylabel("VOUT (mV)")
    bottom.plot(micro(time), load, lw=0.8, color="C1")
    bottom.set_ylabel("load (mA)")
    bottom.set_xlabel("time (us)")
    bottom.set_xscale("symlog", linthresh=50)
    save(fig, os.path.join(target, "load_step.png"))


def line_step(source, target):
    _, (time, vout, vdd) = read(os.path.join(source, "line_step", "line.dat"))
    fig, (top, bottom) = figure("Line step 1.2 to 1.3 V in 1 us and back, tt, 27 C, 10 mA", RUNS["line_step"])
    top.plot(micro(time), [value * 1e3 for value in vout], lw=0.8)
    top.set_ylabel("VOUT (mV)")
    bottom.plot(micro(time), vdd, lw=0.8, color="C1")
    bottom.set_ylabel("VDD (V)")
    bottom.set_xlabel("time (us)")
    save(fig, os.path.join(target, "line_step.png"))


def startup(source, target):
    fig, (top, bottom) = figure("Start-up, VDD 0 to 1.2 V in 10 us, tt, 27 C, no load",
                                RUNS["startup_50u"] + "\n" + RUNS["startup_1m"])
    for name, label in (("startup_50u", "bias 50 us late"), ("startup_1m", "bias 1 ms late")):
        _, (time, vout, vdd) = read(os.path.join(source, name, "startup_late.dat"))
        top.plot(micro(time), vout, lw=0.8, label=label)
    _, (time, vout, vdd) = read(os.path.join(source, "startup_50u", "startup_present.dat"))
    top.plot(micro(time), vout, lw=0.8, label="bias on time")
    top.set_ylabel("VOUT (V)")
    top.legend(fontsize=8)
    bottom.plot(micro(time), vdd, lw=0.8, color="C3")
    bottom.set_ylabel("VDD (V)")
    bottom.set_xlabel("time (us)")
    bottom.set_xscale("symlog", linthresh=100)
    save(fig, os.path.join(target, "startup.png"))


def startup_nodes(source, target):
    header, columns = read(os.path.join(source, "startup_ss_125", "startup_late_nodes.dat"))
    _, (time, vout, vdd) = read(os.path.join(source, "startup_ss_125", "startup_late.dat"))
    fig, (top, bottom) = figure("Late-bias start-up, ss, 125 C, the bias 20 us after the supply starts",
                                RUNS["startup_ss_125"])
    top.plot(micro(time), vdd, lw=0.8, label="VDD", color="0.5")
    top.plot(micro(time), vout, lw=0.8, label="VOUT")
    top.set_ylabel("V")
    top.legend(fontsize=8)
    names = {"v(xdut.xcore.vg)": "vg", "v(xdut.xcore.v1)": "v1",
             "v(xdut.xcore.n2)": "n2", "v(xdut.xcore.cg)": "cg, the clamp's gate"}
    for name, values in zip(header[1:], columns[1:]):
        bottom.plot(micro(columns[0]), values, lw=0.8, label=names.get(name, name))
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=8)
    save(fig, os.path.join(target, "startup_nodes.png"))


# Read build/datasheet and write one PNG per bench into doc/
def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_benches.py DATASHEET_FOLDER DOC_FOLDER")
    source, target = sys.argv[1:]
    for plot in (load_step, line_step, startup, startup_nodes):
        plot(source, target)


main()
