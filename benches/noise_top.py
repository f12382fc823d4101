#!/usr/bin/env python3
"""Post script of the noise bench: the output noise split into white and flicker parts and into block instances.

Reads noise_50.txt and noise_60.txt (ngspice's integrated noise plot and gain_dc, written by
benches/noise.sp in $SIGNOFF_DIR). Every figure is output noise over 0.5 to 100 Hz divided by the DC
gain, built from the devices' partial sources only. The spectral plots (noise_spectrum_<range>.raw)
are split the same way into noise_spectrum_<range>.csv (the density of the total, its white and
flicker parts and the five largest contributors) for the datasheet's plot. An OSDI device's own total
in the output plot is not its noise: ngspice fills that slot with the input-referred value of the
device's idid source, so those totals are never read here.
"""
import collections
import math
import os
import sys

import numpy as np

PREFIX = "onoise_total_"
FLICKER = ("flicker", "1overf", "1/f")


def integrated(path):
    """Vectors of the integrated plot as [(name, value)], duplicates kept: PSP names both its
    channel and its edge flicker sources 'flicker'."""
    rows = []
    for line in open(path):
        if " = " not in line:
            continue
        name, value = line.rsplit(" = ", 1)
        rows.append((name.strip(), float(value)))
    return rows


def partials(rows):
    """(total, gain, [(instance, white, power)]) from the output-referred vectors; a device with
    partial sources counts by them, one without by its own total."""
    values = dict(rows)
    if PREFIX[:-1] not in values or "gain_dc" not in values:
        raise ValueError("onoise_total or gain_dc missing")
    names = [name[len(PREFIX):] for name, _ in rows if name.startswith(PREFIX)]
    known = set(names)
    parents = set()
    sources = []
    for name, value in rows:
        if not name.startswith(PREFIX):
            continue
        name = name[len(PREFIX):]
        cuts = [i for i, c in enumerate(name) if c == "_" and name[:i] in known]
        if cuts:
            device, suffix = name[:cuts[-1]], name[cuts[-1] + 1:]
            parents.add(device)
            sources.append((device, suffix, value))
        else:
            sources.append((name, None, value))
    found = []
    for device, suffix, value in sources:
        if suffix is None and device in parents:
            continue
        parts = device.split(".")
        instance = ".".join(parts[1:3]) if len(parts) > 2 else device
        white = suffix is None or not any(key in suffix for key in FLICKER)
        found.append((instance, white, value * value))
    return values[PREFIX[:-1]], values["gain_dc"], found


def by_instance(found, scale):
    """White and flicker power of each block instance, scaled; numbers or arrays alike."""
    white = collections.defaultdict(float)
    flicker = collections.defaultdict(float)
    for instance, is_white, power in found:
        (white if is_white else flicker)[instance] += scale * power
    return white, flicker


def read_raw(path):
    """Names and values (points x vectors) of a real binary rawfile written by ngspice."""
    with open(path, "rb") as fh:
        data = fh.read()
    head, sep, body = data.partition(b"Binary:\n")
    if not sep:
        raise ValueError("not a binary rawfile")
    lines = head.decode().splitlines()
    fields = {ln.split(":", 1)[0]: ln.split(":", 1)[1].strip() for ln in lines if ":" in ln}
    if fields.get("Flags") != "real":
        raise ValueError(f"flags {fields.get('Flags')!r}, not real")
    count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    start = lines.index("Variables:") + 1
    names = [ln.split()[1] for ln in lines[start:start + count]]
    values = np.frombuffer(body, dtype="<f8")
    if values.size != count * points:
        raise ValueError(f"{values.size} values for {count} vectors of {points} points")
    return names, values.reshape(points, count)


def spectrum(path, gain, ranked, out):
    """The spectral plot split like the integrated one, written as densities in nV/sqrt(Hz) over the
    DC gain: total, white, flicker, the ranked contributors and the rest."""
    names, values = read_raw(path)
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise ValueError("no frequency or onoise_spectrum vector")
    rows = [("gain_dc", gain)]
    for k, name in enumerate(names):
        if name == "onoise_spectrum":
            rows.append(("onoise_total", values[:, k]))
        elif name.startswith("onoise_"):
            rows.append((PREFIX + name[len("onoise_"):], values[:, k]))
    total, _, found = partials(rows)
    scale = (1e9 / gain) ** 2
    white_of, flicker_of = by_instance(found, scale)
    zero = np.zeros(len(values))
    white, flicker = sum(white_of.values(), zero), sum(flicker_of.values(), zero)
    columns = {"freq_hz": values[:, 0], "total": np.sqrt(scale) * total, "white": np.sqrt(white),
               "flicker": np.sqrt(flicker)}
    rest = white + flicker
    for instance in ranked:
        share = white_of[instance] + flicker_of[instance]
        columns[instance] = np.sqrt(share)
        rest = rest - share
    columns["rest"] = np.sqrt(np.maximum(rest, 0.0))
    with open(out, "w") as fh:
        fh.write(f"# wallhum-notch noise bench (benches/noise_top.py): output noise density over the DC"
                 f" gain, nV/sqrt(Hz), from {os.path.basename(path)}\n")
        fh.write(",".join(columns) + "\n")
        for k in range(len(values)):
            fh.write(",".join(f"{col[k]:.6g}" for col in columns.values()) + "\n")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    worst = 0.0
    for rn in (50, 60):
        path = os.path.join(folder, f"noise_{rn}.txt")
        if not os.path.exists(path):
            sys.exit(f"noise post: {path} missing (no valid operating point, or the deck failed)")
        try:
            total, gain, found = partials(integrated(path))
        except ValueError as err:
            sys.exit(f"noise post: {path}: {err}")

        # powers referred to the input through the DC gain, in uV^2
        scale = (1e6 / gain) ** 2
        total_power = scale * total * total
        white, flicker = by_instance(found, scale)
        white_sum = sum(white.values())
        flicker_sum = sum(flicker.values())
        error = 100 * abs(white_sum + flicker_sum - total_power) / total_power
        worst = max(worst, error)

        print(f"noise_white_{rn}_uvrms = {math.sqrt(white_sum):.3f}")
        print(f"noise_flicker_{rn}_uvrms = {math.sqrt(flicker_sum):.3f}")
        print(f"noise_flicker_{rn}_pct = {100 * flicker_sum / (white_sum + flicker_sum):.2f}")
        print(f"noise_sum_{rn}_uvrms = {math.sqrt(white_sum + flicker_sum):.3f}")
        print(f"noise_sum_err_{rn}_pct = {error:.4f}")

        # contributors by power, with their parts and share of the total, down to 0.1% of it
        instances = sorted(set(white) | set(flicker), key=lambda k: -(white[k] + flicker[k]))
        for k, instance in enumerate(instances, start=1):
            power = white[instance] + flicker[instance]
            if k > 5 and power < 1e-3 * total_power:
                rest = sum(white[i] + flicker[i] for i in instances[k - 1:])
                print(f"# noise {rn} Hz range, the other {len(instances) - k + 1}: {math.sqrt(rest):.2f} uV")
                break
            line = (f"{instance}: {math.sqrt(power):.2f} uV, white {math.sqrt(white[instance]):.2f}, "
                    f"flicker {math.sqrt(flicker[instance]):.2f}, {100 * power / total_power:.1f}% of the power")
            print(f"# noise {rn} Hz range, contributor {k}: {line}")
            if k <= 5:
                print(f"noise_top{k}_{rn}_uvrms = {math.sqrt(power):.3f}")

        raw = os.path.join(folder, f"noise_spectrum_{rn}.raw")
        try:
            spectrum(raw, gain, instances[:5], os.path.join(folder, f"noise_spectrum_{rn}.csv"))
        except (OSError, ValueError, KeyError) as err:
            sys.exit(f"noise post: {raw}: {err}")
    print(f"noise_sum_err_pct = {worst:.4f}")


if __name__ == "__main__":
    main()
