#!/usr/bin/env python3
import argparse
import re
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
AREAS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(Exception):
    pass


def parse_value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def format_value(value):
    return f"{value:.10g}"


def join_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines or lines[-1].startswith("*") or not lines[-1].strip():
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


class Device:
    def __init__(self, line):
        words = line.split()
        self.name = words[0]
        positional = [word for word in words[1:] if "=" not in word]
        self.params = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                self.params[key.lower()] = value
        if len(positional) < 2:
            raise NetlistError(f"device without nets and model: {line}")
        self.nets = positional[:-1]
        self.model = positional[-1]

    @property
    def is_mos(self):
        return self.model.lower() in MOS_MODELS

    def shorted(self):
        return len(set(self.nets)) == 1

    def key(self):
        # Drain and source are taken in sorted order, so a swapped finger
        # lands on the same key as its neighbours.
        drain, gate, source, bulk = self.nets
        others = tuple(sorted((k, v) for k, v in self.params.items()
                              if k not in AREAS and k != "m"))
        return (self.model, gate, bulk, tuple(sorted((drain, source))), others)

    def start(self):
        for name in ("w", "l"):
            if name not in self.params:
                raise NetlistError(f"MOS without {name}: {self.name}")
            parse_value(self.params[name])
        self.copies = parse_value(self.params.get("m", "1"))
        self.areas = {name: parse_value(self.params[name]) * self.copies
                      for name in AREAS if name in self.params}

    def add(self, other):
        other.start()
        swapped = other.nets[0] != self.nets[0]
        for name, value in other.areas.items():
            into = SWAPPED[name] if swapped else name
            self.areas[into] = self.areas.get(into, 0.0) + value
        self.copies += other.copies

    # Fingers become m copies of their mean finger, not one device with ng
    # fingers. PSP gives a device with ng > 1 about 2% less gate-drain
    # capacitance than the same fingers apart, which is what Magic extracts.
    def line(self):
        params = dict(self.params)
        if self.copies != parse_value(self.params.get("m", "1")):
            for name, value in self.areas.items():
                params[name] = format_value(value / self.copies)
            params["m"] = format_value(self.copies)
        words = [self.name, *self.nets, self.model]
        words += [f"{k}={v}" for k, v in params.items()]
        return " ".join(words)


def merge(text):
    lines = join_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")

    out = []
    groups = {}
    dropped = merged = 0
    inside = False
    for line in lines:
        lower = line.lower()
        if lower.startswith(".subckt"):
            inside = True
            groups = {}
        elif lower.startswith(".ends"):
            inside = False
        if not inside or not line.startswith(("X", "x")):
            out.append(line)
            continue

        device = Device(line)
        if device.shorted():
            dropped += 1
            continue
        if not device.is_mos:
            out.append(line)
            continue
        if len(device.nets) != 4:
            raise NetlistError(f"MOS without four nets: {line}")

        key = device.key()
        if key in groups:
            groups[key].add(device)
            merged += 1
        else:
            device.start()
            groups[key] = device
            out.append(device)

    if inside:
        raise NetlistError("no .ends after the last .subckt")
    text = "\n".join(item.line() if isinstance(item, Device) else item for item in out)
    return text + "\n", merged, dropped


def main():
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted netlist.")
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args()
    try:
        with open(args.source) as handle:
            text, merged, dropped = merge(handle.read())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_extracted: {error}")
    with open(args.target, "w") as handle:
        handle.write(text)
    print(f"merged {merged} fingers, dropped {dropped} shorted devices into {args.target}")


if __name__ == "__main__":
    main()
