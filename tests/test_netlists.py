"""Leaf netlist checks"""

import glob
import os
import re

import pytest

NETLISTS = sorted(glob.glob(os.path.join(os.path.dirname(__file__), "..", "build", "netlist", "*.spice")))


def clashes(text):
    """Groups of port and node names of one .subckt that differ only in case."""
    names = set(re.search(r"^\.subckt \S+ (.*)$", text, re.M)[1].split())
    for line in text.splitlines():
        if line[:1].upper() == "X":
            words = [word for word in line.split()[1:] if "=" not in word]
            names.update(words[:-1])
    seen = {}
    for name in names:
        seen.setdefault(name.lower(), set()).add(name)
    return [sorted(group) for group in seen.values() if len(group) > 1]


def test_netlists_are_built():
    assert len(NETLISTS) == 8, "run make netlists first"


# SPICE ignores case, so two names that differ only in case are one node
@pytest.mark.parametrize("path", NETLISTS, ids=os.path.basename)
def test_no_names_differ_only_in_case(path):
    assert not clashes(open(path).read()), os.path.basename(path)


def test_clash_is_found():
    text = ".subckt bad EN out VDD VSS\nXM1 en EN VSS VSS sg13_hv_nmos w=1u l=1u\n.ends\n"
    assert clashes(text) == [["EN", "en"]]
    assert clashes(text.replace("XM1 en", "XM1 enable")) == []


def long_devices(text):
    """MOS devices longer than the 10 um that the sg13_hv models cover."""
    found = []
    for line in text.splitlines():
        match = re.search(r"\bsg13_hv_[np]mos\b.*\bl=([0-9.]+)u\b", line)
        if line[:1].upper() == "X" and match and float(match[1]) > 10:
            found.append(line.split()[0])
    return found


# a longer device is a series stack of devices of at most 10 um
@pytest.mark.parametrize("path", NETLISTS, ids=os.path.basename)
def test_no_device_longer_than_10um(path):
    assert not long_devices(open(path).read()), os.path.basename(path)


def test_long_device_is_found():
    text = "XM1 a b VSS VSS sg13_hv_nmos w=1u l=20u ng=1 m=1\nXM2 a b VSS VSS sg13_hv_pmos w=1u l=10u ng=1 m=1\n"
    assert long_devices(text) == ["XM1"]
