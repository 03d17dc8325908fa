"""Drawn sizes of the column's devices, read from its netlists."""

import re
from dataclasses import dataclass
from pathlib import Path

from model import terms

CIRCUITS = Path(__file__).resolve().parents[1] / "circuits"

# Threshold mismatch of the kit, A_VT in V.um (sigma = A_VT / sqrt(W L))
A_VT = {
    "nfet_01v8": 3.4e-3,
    "nfet_01v8_lvt": 5.5e-3,
    "pfet_01v8": 5.9e-3,
    "pfet_01v8_lvt": 10.9e-3,
}

# MIM capacitance mismatch of the kit, relative sigma times sqrt(W L) in um: the
# combined models that the benches simulate, and the cap_mim_m3_1 subcircuit of libs.ref
MIM_COEFFICIENT = 0.0047
MIM_COEFFICIENT_LIBS_REF = 0.028


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    model: str
    w: float
    l: float

    @property
    def area(self):
        return self.w * self.l

    @property
    def vt_sigma(self):
        if self.model not in A_VT:
            raise NetlistError(f"{self.name}: no threshold mismatch for {self.model}")
        return terms.threshold_sigma(A_VT[self.model], self.w, self.l)


def read(text, subckt):
    """Every sky130 device of one subcircuit, by instance name."""
    body = re.search(rf"^\s*\.subckt\s+{re.escape(subckt)}\b.*?^\s*\.ends\b", text,
                     re.I | re.M | re.S)
    if not body:
        raise NetlistError(f"no subcircuit {subckt}")
    devices = {}
    for line in body.group(0).splitlines():
        line = line.split("$")[0]
        found = re.match(r"^\s*(x\S+)\s.*?\bsky130_fd_pr__(\S+)\s+(.*)$", line, re.I)
        if not found:
            continue
        name, model, rest = found.group(1).lower(), found.group(2).lower(), found.group(3)
        values = dict(re.findall(r"\b(w|l)\s*=\s*([0-9.eE+-]+)", rest, re.I))
        try:
            w, l = float(values["w"]), float(values["l"])
        except (KeyError, ValueError):
            raise NetlistError(f"{subckt}: {name} has no readable w and l") from None
        if w <= 0 or l <= 0:
            raise NetlistError(f"{subckt}: {name} is {w} x {l} um")
        devices[name] = Device(name, model, w, l)
    return devices


def group(devices, prefix):
    """Devices whose names are prefix plus a number, such as the fingers xinn1 to xinn3."""
    found = [d for n, d in devices.items() if re.fullmatch(rf"{re.escape(prefix)}\d*", n)]
    if not found:
        raise NetlistError(f"no device {prefix}")
    return found


@dataclass
class Sizes:
    cin: list
    cf: Device
    range_units: list
    az: Device
    az_pmos: Device
    az_dummy: Device
    ota_pairs: list      # (side a, side b) device lists whose thresholds set the OTA offset


def column_sizes(network_text, ota_text):
    network = read(network_text, "cds_network")
    ota = read(ota_text, "ota")
    sizes = Sizes(
        cin=group(network, "xcin"),
        cf=group(network, "xcf")[0],
        range_units=sorted(group(network, "xcr"), key=lambda device: device.name),
        az=network.get("xaz_n"),
        az_pmos=network.get("xaz_p"),
        az_dummy=network.get("xaz_dummy"),
        ota_pairs=[(group(ota, a), group(ota, b))
                   for a, b in (("xinn", "xinp"), ("xtopl", "xtopr"), ("xbotl", "xbotr"))],
    )
    if sizes.az is None or sizes.az_pmos is None or sizes.az_dummy is None:
        raise NetlistError("cds_network has no xaz_n, xaz_p or xaz_dummy")
    if len(sizes.cin) != 4 or len(sizes.range_units) != 3:
        raise NetlistError(f"{len(sizes.cin)} Cin units and {len(sizes.range_units)} range units, "
                           "the network has 4 and 3")
    return sizes


def project_sizes(folder=CIRCUITS):
    return column_sizes((Path(folder) / "cds_network.spice").read_text(),
                        (Path(folder) / "ota.spice").read_text())
