#!/usr/bin/env python3
"""Merged fingers of the extracted DCO core"""

import collections
import pathlib
import re
import sys

import dco_core

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCE = ROOT / "build/extracted/dco_core.spice"
TARGET = ROOT / "build/extracted/dco_core_merged.spice"


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number, with its scale suffix (Magic writes 2.5k for the junction of a large net)"""
    match = re.fullmatch(r"([-+0-9.e]+?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise SystemExit(f"merge_fingers: {text} is no number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def key_of(model, nets, w, l):
    """What a merged instance and its schematic device share: model, terminals and size"""
    if "cap_mim" in model:
        return model, tuple(nets), float(w), float(l)
    if "__res_" in model:
        return model, tuple(sorted(nets[:2])), nets[2], float(w), float(l)
    drain, gate, source, body = nets
    return model, tuple(sorted((drain, source))), gate, body, float(w), float(l)


def schematic_names():
    """{key: (instance name, m, nets)} of every schematic device, nets named as Magic's extraction names them"""
    models = {kind: model for model, kind in dco_core.MODELS.items()} | {"mim": dco_core.MIM}
    names = {}
    for device in dco_core.flatten(dco_core.read_schematic(dco_core.SCHEMATIC), "dco_core").values():
        nets = [net.lower().replace("/", "_") for net in device.nets]
        key = key_of(models[device.kind], nets, device.w, device.l)
        if key in names:
            raise SystemExit(f"merge_fingers: {device.name} and {names[key][0]} share terminals and size")
        names[key] = (device.name.replace("/", "_"), device.m, nets)
    return names


def merge(lines):
    """Device lines with the fingers that share every terminal and size as one instance with m, named
    after its schematic device, so that a bench can probe it as it would the schematic's. Each also sets
    mult, as the schematic does, so that a mismatch run draws for the whole set at its own area."""
    groups = collections.OrderedDict()
    for line in lines:
        words = line.split()
        values = dict(word.split("=") for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        model, nets = plain[-1], plain[1:-1]
        if not model.startswith(tuple(f"sky130_fd_pr__{kind}" for kind in ("cap_mim", "nfet", "pfet", "res_"))):
            raise SystemExit(f"merge_fingers: no rule for {line[:60]}")
        # Magic gives a kit resistor no w, which its name holds (0p35 is 0.35 um).
        width = values.get("w") or model.rsplit("_", 1)[1].replace("p", ".")
        key = key_of(model, nets, width, values["l"])
        if "m" in values:
            raise SystemExit(f"merge_fingers: {plain[0]} already has m")
        groups.setdefault(key, []).append((nets, values))

    names, merged = schematic_names(), []
    if set(names) != set(groups):
        odd = sorted(map(str, set(names) ^ set(groups)))
        raise SystemExit(f"merge_fingers: the extraction and the schematic differ in {len(odd)} devices, as {odd[0]}")
    for key, fingers in groups.items():
        model, values, count = key[0], fingers[0][1], len(fingers)
        name, copies, nets = names[key]
        if copies != count:
            raise SystemExit(f"merge_fingers: {name} has m={copies} and {count} fingers")
        if model.startswith("sky130_fd_pr__cap_mim"):
            merged.append(f"{name} {' '.join(nets)} {model} w={values['w']} l={values['l']} mult={count} m={count}")
            continue
        if "__res_" in model:
            merged.append(f"{name} {' '.join(nets)} {model} w={key[3]:g} l={key[4]:g}")
            continue

        # Junction areas go with the net they lie on, since fingers may face either way; the instance
        # faces as the schematic's device does.
        drain, gate, source, body = nets
        area, perimeter = collections.Counter(), collections.Counter()
        for (finger_drain, _, finger_source, _), finger in fingers:
            area[finger_drain] += number(finger["ad"])
            perimeter[finger_drain] += number(finger["pd"])
            area[finger_source] += number(finger["as"])
            perimeter[finger_source] += number(finger["ps"])
        share = 2 * count if drain == source else count
        merged.append(f"{name} {drain} {gate} {source} {body} {model} ad={area[drain] / share:.6g} "
                      f"pd={perimeter[drain] / share:.6g} as={area[source] / share:.6g} "
                      f"ps={perimeter[source] / share:.6g} w={values['w']} l={values['l']} mult={count} m={count}")
    return merged


def main():
    if not SOURCE.is_file():
        sys.exit(f"merge_fingers: {SOURCE.relative_to(ROOT)} is missing; run signoff extract first")
    lines = SOURCE.read_text().splitlines()
    if not lines or not lines[0].startswith("* dco_core, extracted by Magic"):
        sys.exit(f"merge_fingers: {SOURCE.relative_to(ROOT)} is not Magic's extraction of dco_core")
    devices = [line for line in lines if line.startswith("X")]
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt dco_core"))
    rest = [line for line in lines[start + 1:] if not line.startswith("X")]
    merged = merge(devices)
    header = ["* dco_core, extracted by Magic (signoff extract) and written by layout/merge_fingers.py with each set of",
              "* parallel fingers as one instance with m, which ngspice runs several times faster"]
    TARGET.write_text("\n".join(header + lines[1:start + 1] + merged + rest) + "\n")
    print(f"merge_fingers: {len(devices)} devices as {len(merged)}, {TARGET.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
