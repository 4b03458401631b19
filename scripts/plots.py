import cmath
import math
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

SIZE = (6.0, 4.0)
DPI = 100
CAPTION_SIZE = 7


def read_lines(path):
    with open(path) as file:
        return file.read().splitlines()


# Refuse a log in which an op fell back to ngspice's transient op, as benches/linearity.tcl does.
def points(path, name, columns):
    found = {}
    for number, line in enumerate(read_lines(path), 1):
        if "Transient op started" in line:
            sys.exit(f"{path}:{number}: an operating point came from ngspice's transient op")
        words = line.split()
        if not words or words[0] != name:
            continue
        if len(words) != columns + 1:
            sys.exit(f"{path}:{number}: not {columns} values after {name}")
        code = int(words[1])
        if code in found:
            sys.exit(f"{path}:{number}: code {code} appears twice")
        found[code] = [float(word) for word in words[2:]]
    if sorted(found) != list(range(256)):
        sys.exit(f"{path}: {len(found)} of the 256 codes")
    return [found[code] for code in range(256)]


def parameters(path):
    values = {}
    for line in read_lines(path):
        match = re.match(r"\s*localparam real (\w+) = (\S+);", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def figure():
    return plt.figure(figsize=SIZE, dpi=DPI)


def finish(picture, caption):
    plt.figtext(0.01, 0.01, caption, fontsize=CAPTION_SIZE, color="0.35")
    plt.savefig(picture, dpi=DPI)
    plt.close()


def dnl_inl(log, picture):
    currents = [row[0] for row in points(log, "stim_point", 2)]

    # endpoint line
    lsb = (currents[255] - currents[0]) / 255.0
    codes = list(range(1, 256))
    dnl = [(currents[code] - currents[code - 1]) / lsb - 1.0 for code in codes]
    inl = [(currents[code] - currents[0]) / lsb - code for code in codes]
    worst_dnl = max(range(255), key=lambda index: abs(dnl[index]))
    worst_inl = max(range(255), key=lambda index: abs(inl[index]))
    print(f"dnl_lsb = {abs(dnl[worst_dnl]):.6g} at code {codes[worst_dnl]}")
    print(f"inl_lsb = {abs(inl[worst_inl]):.6g} at code {codes[worst_inl]}")
    print(f"lsb_ua = {lsb * 1e6:.6g}")

    figure()
    top = plt.subplot(2, 1, 1)
    top.step(codes, dnl, where="mid", linewidth=0.8)
    top.set_ylabel("DNL (LSB)")
    top.set_title(f"STIM DAC at tt without mismatch, worst DNL {abs(dnl[worst_dnl]):.3f} LSB, "
                  f"INL {abs(inl[worst_inl]):.3f} LSB", fontsize=9)
    top.grid(alpha=0.3)
    bottom = plt.subplot(2, 1, 2, sharex=top)
    bottom.plot(codes, inl, linewidth=0.8, color="C1")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("STIM code")
    bottom.set_xlim(0, 255)
    bottom.grid(alpha=0.3)
    plt.tight_layout(rect=(0, 0.04, 1, 1))
    finish(picture, f"Transistor level with dac_core from its layout, endpoint line, from {log}")


def vref(log, picture):
    outputs = [row[0] for row in points(log, "trim_point", 5)]
    steps = [outputs[code] - outputs[code - 1] for code in range(1, 256)]
    print(f"trim_low_mv = {outputs[0] * 1e3:.6g}")
    print(f"trim_high_mv = {outputs[255] * 1e3:.6g}")
    print(f"step_uv = {min(steps) * 1e6:.6g} to {max(steps) * 1e6:.6g}")

    figure()
    plt.plot(range(256), [output * 1e3 for output in outputs], linewidth=1.0)
    plt.axvline(128, color="0.6", linewidth=0.6, linestyle="--")
    plt.xlabel("TRIM code")
    plt.ylabel("VTRIM - VREFD (mV)")
    plt.xlim(0, 255)
    plt.title(f"Trim reference at tt, steps {min(steps) * 1e6:.0f} to {max(steps) * 1e6:.0f} uV", fontsize=9)
    plt.grid(alpha=0.3)
    plt.tight_layout(rect=(0, 0.04, 1, 1))
    finish(picture, f"Transistor level with dac_core from its layout, from {log}")


# The model's biquad, one clock period per sample. The first integrator adds the input held
# from the last phase 2 and takes away the last output, and the second integrator then adds it.
def biquad(values, frequency, clock):
    z = cmath.exp(2j * math.pi * frequency / clock)
    feed = values["FILTER_INPUT"]
    back = values["FILTER_FEEDBACK"]
    coupling = values["FILTER_COUPLING"]
    hold = values["FILTER_HOLD"]
    return feed * coupling / z / ((1 - hold / z) * (1 - 1 / z) + back * coupling / z)


def response(parameter_file, clock, picture):
    values = parameters(parameter_file)
    clock = float(clock)
    if values["FILTER_FEEDBACK"] <= 0:
        sys.exit(f"{parameter_file}: the biquad has no feedback and so no DC gain")
    direct = values["FILTER_INPUT"] / values["FILTER_FEEDBACK"]

    # log grid of 10 Hz to 20 kHz
    frequencies = [10.0 * 2000.0 ** (index / 1000.0) for index in range(1001)]
    gains = [20.0 * math.log10(abs(biquad(values, frequency, clock)) / direct) for frequency in frequencies]

    # the first fall through -3 dB, by bisection
    corner = None
    for low, high, gain_low, gain_high in zip(frequencies, frequencies[1:], gains, gains[1:]):
        if gain_low >= -3.0 > gain_high:
            for _ in range(60):
                middle = math.sqrt(low * high)
                if 20.0 * math.log10(abs(biquad(values, middle, clock)) / direct) >= -3.0:
                    low = middle
                else:
                    high = middle
            corner = low
            break
    if corner is None:
        sys.exit("the response does not fall through -3 dB below 20 kHz")
    at_two = 20.0 * math.log10(abs(biquad(values, 2000.0, clock)) / direct)
    peak = max(gains)
    print(f"f3db_hz = {corner:.6g}")
    print(f"gain_2khz_db = {at_two:.6g}")
    print(f"peak_db = {peak:.6g} at {frequencies[gains.index(peak)]:.6g} Hz")

    figure()
    plt.semilogx(frequencies, gains, linewidth=1.0)
    plt.axhline(-3.0, color="0.6", linewidth=0.6, linestyle="--")
    plt.plot([corner], [-3.0], "o", color="C3", markersize=4)
    plt.axvline(2000.0, color="C2", linewidth=0.8, linestyle=":")
    plt.annotate(f"-3 dB at {corner:.0f} Hz", (corner, -3.0), xytext=(-110, -30),
                 textcoords="offset points", fontsize=8, color="C3")
    plt.annotate(f"2 kHz, {at_two:.2f} dB", (2000.0, at_two), xytext=(8, 12),
                 textcoords="offset points", fontsize=8, color="C2")
    plt.xlim(10.0, 20000.0)
    plt.xlabel("Frequency (Hz)")
    plt.ylabel("Gain to DC (dB)")
    plt.title(f"Biquad response of the model at tt, {clock / 1e3:.0f} kHz clock", fontsize=9)
    plt.grid(alpha=0.3, which="both")
    plt.tight_layout(rect=(0, 0.04, 1, 1))
    finish(picture, f"Model difference equations with the parameters of {parameter_file}")


def wake(table, picture):
    times = []
    outputs = []
    ready_at = None
    for line in read_lines(table):
        words = line.split()
        if words[:2] == ["#", "ready_us"]:
            ready_at = float(words[2]) / 1e3
        if line.startswith("#") or not words:
            continue
        times.append(float(words[0]) / 1e3)
        outputs.append(float(words[1]))
    if ready_at is None:
        sys.exit(f"{table}: READY never rose")
    print(f"ready_ms = {ready_at:.6g}")

    figure()
    plt.plot(times, outputs, linewidth=1.0)
    plt.axvline(ready_at, color="C3", linewidth=0.8)
    plt.annotate(f"READY at {ready_at:.4f} ms", (ready_at, max(outputs) / 2), xytext=(6, 0),
                 textcoords="offset points", fontsize=8, color="C3")
    plt.xlim(0.0, times[-1])
    plt.xlabel("Time (ms)")
    plt.ylabel("OUT - VREFD (mV)")
    plt.title("Wake-up of the model at tt, STIM 255, sensor 96 C and then 0 C from 1.2 ms", fontsize=9)
    plt.grid(alpha=0.3)
    plt.tight_layout(rect=(0, 0.04, 1, 1))
    finish(picture, f"Model, OUT at the end of each phase 2, from {table}")


def main():
    usage = ("usage: plots.py dnl-inl DAC.log PICTURE.png | vref VREF.log PICTURE.png"
             " | response PARAMETERS.svh CLOCK_HZ PICTURE.png | wake WAKE.txt PICTURE.png")
    kinds = {"dnl-inl": (dnl_inl, 2), "vref": (vref, 2), "response": (response, 3), "wake": (wake, 2)}
    if len(sys.argv) < 2 or sys.argv[1] not in kinds or len(sys.argv) != kinds[sys.argv[1]][1] + 2:
        sys.exit(usage)
    kinds[sys.argv[1]][0](*sys.argv[2:])


if __name__ == "__main__":
    main()
