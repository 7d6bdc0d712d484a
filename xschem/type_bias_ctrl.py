"""Bias schematic writer"""
import os
import sys

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
FORMAT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'


def um(value):
    return f"{value:g}u"


def mos(kind, name, drain, gate, source, bulk, width, length, reason, m=1):
    return dict(kind=kind, name=name, pins=dict(D=drain, G=gate, S=source, B=bulk),
                w=width, l=length, reason=reason, m=m)


def res(name, plus, minus, body, width, length, reason):
    return dict(kind="rppd", name=name, pins=dict(P=plus, M=minus), body=body,
                w=width, l=length, reason=reason)


def schematic(title, notes, ports, groups):
    lines = [HEADER.rstrip("\n")]
    lines.append(f"T {{{title}}} -400 -700 0 0 0.4 0.4 {{}}")
    y_note = -660
    for note in notes:
        lines.append(f"T {{{note}}} -400 {y_note} 0 0 0.25 0.25 {{}}")
        y_note += 20 * (note.count("\n") + 1) + 10
    label = 0
    for index, port in enumerate(ports):
        lines.append(f"C {{devices/iopin.sym}} -600 {-400 + 30 * index} 0 0 {{name=p{index + 1} lab={port}}}")
    label = len(ports)
    x0, y0, dx, dy = 0, -300, 520, 200
    for column, (heading, devices) in enumerate(groups):
        x = x0 + column * dx
        lines.append(f"T {{{heading}}} {x - 60} {y0 - 120} 0 0 0.3 0.3 {{}}")
        for row, device in enumerate(devices):
            y = y0 + row * dy
            pins = device["pins"]
            if device["kind"] == "rppd":
                lines.append(
                    f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={device['name']} w={um(device['w'])} "
                    f"l={um(device['l'])} model=rppd body={device['body']} spiceprefix=X b=0 m=1}}")
                offsets = dict(P=(0, -30, 0), M=(0, 30, 0))
            else:
                width = device["w"]
                area = width * 0.34
                perimeter = 2 * (width + 0.34)
                symbol = "sg13_hv_nmos" if device["kind"] == "n" else "sg13_hv_pmos"
                lines.append(
                    f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{name={device['name']} l={um(device['l'])} "
                    f"w={um(width)} ng=1 m={device['m']} model={symbol} spiceprefix=X as={area:.4g}p ad={area:.4g}p "
                    f"ps={perimeter:.4g}u pd={perimeter:.4g}u {FORMAT}}}")
                if device["kind"] == "n":
                    offsets = dict(D=(20, -30, 1), G=(-20, 0, 0), S=(20, 30, 1), B=(20, 0, 1))
                else:
                    offsets = dict(S=(20, -30, 1), G=(-20, 0, 0), D=(20, 30, 1), B=(20, 0, 1))
            for pin, (ox, oy, flip) in offsets.items():
                label += 1
                lines.append(f"C {{devices/lab_pin.sym}} {x + ox} {y + oy} 0 {flip} "
                             f"{{name=p{label} sig_type=std_logic lab={pins[pin]}}}")
            lines.append(f"T {{{device['reason']}}} {x - 40} {y + 42} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def symbol(name, left, right):
    height = 20 * max(len(left), len(right)) + 20
    top = -height // 2
    lines = [HEADER.replace("K {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}').rstrip("\n")]
    lines += [f"L 4 -60 {top} 60 {top} {{}}", f"L 4 -60 {-top} 60 {-top} {{}}",
              f"L 4 -60 {top} -60 {-top} {{}}", f"L 4 60 {top} 60 {-top} {{}}"]
    for side, pins, sign in (("left", left, -1), ("right", right, 1)):
        for index, pin in enumerate(pins):
            y = top + 20 + 20 * index
            x = 80 * sign
            lines.append(f"L 4 {60 * sign} {y} {x} {y} {{}}")
            lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir=inout}}")
            if sign < 0:
                lines.append(f"T {{{pin}}} -55 {y - 5} 0 0 0.15 0.15 {{}}")
            else:
                lines.append(f"T {{{pin}}} 55 {y - 5} 0 1 0.15 0.15 {{}}")
    lines.append(f"T {{@symname}} 0 {top - 15} 0 0 0.25 0.25 {{hcenter=true}}")
    lines.append(f"T {{@name}} 0 {-top + 5} 0 0 0.2 0.2 {{hcenter=true}}")
    return "\n".join(lines) + "\n"


def stack(kind, name, drain, gate, source, bulk, width, length, reason):
    if length <= 10:
        return [mos(kind, name, drain, gate, source, bulk, width, length, reason)]
    middle = f"{name.lower()}_mid"
    suffixes = ("1", "2") if name[-1].isalpha() and name[-2].isdigit() else ("A", "B")
    return [mos(kind, name + suffixes[0], middle, gate, source, bulk, width, length / 2, reason),
            mos(kind, name + suffixes[1], drain, gate, middle, bulk, width, length / 2, "second 10 um half")]


def pmos_composite(prefix, gate, top, bottom, reason):
    middle = f"{prefix.lower()}_mid"
    devices = []
    for index in range(1, 5):
        devices += stack("p", f"{prefix}{'ABCD'[index - 1]}", middle if index < 3 else bottom, gate,
                         top if index < 3 else middle, "VDD", 2, 20, reason if index == 1 else "2s x 2p unit array")
    return devices


def nmos_composite(prefix, gate, top, bottom, reason):
    middle = f"{prefix.lower()}_mid"
    devices = []
    for index in range(1, 5):
        devices += stack("n", f"{prefix}{'ABCD'[index - 1]}", top if index < 3 else middle, gate,
                         middle if index < 3 else bottom, "VSS", 2, 20, reason if index == 1 else "2s x 2p unit array")
    return devices


def bias(rb_segments, rb_length, core_w, core_l, core_casc_w, ncasc_w, ncasc_l, pcasc_w, pcasc_l,
         start_w, start_l, cap_w, cap_l, end_w, end_l):
    core_left = pmos_composite("MP1", "pcore", "VDD", "p1", "2s x 2p units: mirror match 0.7%") + [
        mos("p", "MP2", "a", "pcasc", "p1", "VDD", 2, 2, "unit cascode"),
        mos("n", "MN1", "a", "ncasc", "a_src", "VSS", core_casc_w, 2, "W/L=4: more VDS for the pair"),
        mos("n", "MN2", "a_src", "a", "VSS", "VSS", core_w, core_l, "pair, 1 side: 100 um2 for dVT"),
    ]
    core_right = pmos_composite("MP3", "pcore", "VDD", "p2", "2s x 2p units: mirror match 0.7%") + [
        mos("p", "MP4", "pcore", "pcasc", "p2", "VDD", 2, 2, "unit cascode"),
        mos("n", "MN3", "pcore", "ncasc", "b", "VSS", core_casc_w, 2, "W/L=4: matches MN1"),
    ]
    k_array = [mos("n", f"MN4{'ABCDEFGH'[index]}", "b", "a", "r", "VSS", core_w, core_l,
                   "pair, K side: 8 units, weak inversion" if index == 0 else "K array unit")
               for index in range(8)]
    resistor = [res(f"R{index + 1}", "r" if index == 0 else f"r{index}",
                    "VSS" if index == rb_segments - 1 else f"r{index + 1}", "VSS", 1, rb_length,
                    "R_B: UT ln(8) at 100 nA" if index == 0 else "R_B segment")
                for index in range(rb_segments)]
    master = pmos_composite("MP5", "pcore", "VDD", "p3", "2s x 2p units: mirror match 0.7%") + [
        mos("p", "MP6", "nbias", "pcasc", "p3", "VDD", 2, 2, "unit cascode"),
        mos("n", "MN5", "nbias", "ncasc", "n1", "VSS", 2, 2, "unit cascode"),
    ] + nmos_composite("MN6", "nbias", "n1", "VSS", "2s x 2p units: NMOS master")
    output = nmos_composite("MN7", "nbias", "n2", "VSS", "2s x 2p units: mirror match") + [
        mos("n", "MN8", "pbias", "ncasc", "n2", "VSS", 2, 2, "unit cascode"),
    ] + pmos_composite("MP7", "pbias", "VDD", "pbias", "plain diode: fast from either side")
    cascodes = [
        *stack("p", "MP9", "p5", "pcore", "VDD", "VDD", 1, 20, "half unit: ncasc branch"),
        mos("p", "MP10", "ncasc", "pcasc", "p5", "VDD", 1, 2, "half cascode"),
        *stack("n", "MN9", "ncasc", "ncasc", "VSS", "VSS", ncasc_w, ncasc_l, "narrow diode: unit VDS ~0.18 V"),
        *stack("p", "MP11", "pcasc", "pcasc", "VDD", "VDD", pcasc_w, pcasc_l, "narrow diode: unit VSD ~0.2 V"),
        mos("n", "MN10", "pcasc", "ncasc", "n3", "VSS", 1, 2, "half cascode"),
        *stack("n", "MN11", "n3", "nbias", "VSS", "VSS", 1, 20, "half unit: pcasc branch"),
    ]
    startup = [
        mos("n", "MN12", "pcore", "kick", "kick_src", "VSS", start_w, start_l, "limits kick current"),
        mos("n", "MN13", "pcasc", "kick", "kick_src", "VSS", start_w, start_l, "limits kick current"),
        mos("n", "MN14", "pbias", "kick", "kick_src", "VSS", start_w, start_l, "limits kick current"),
        mos("n", "MN15", "kick_src", "stopb", "VSS", "VSS", 2, 0.45, "switch, minimum L"),
        mos("n", "MN16", "kick", "a", "VSS", "VSS", end_w, end_l, "wide: ends kick early"),
        mos("p", "MP12", "kick", "stopb", "VDD", "VDD", 0.5, 0.45, "switch: presets kick in stop"),
        mos("p", "MP13", "VDD", "kick", "VDD", "VDD", cap_w, cap_l, "MOS cap: kick follows VDD ramp"),
    ]
    power_down = [
        mos("p", "MP14", "pcore", "stopb", "VDD", "VDD", 0.5, 0.45, "switch, minimum L"),
        mos("p", "MP17", "p1", "stopb", "VDD", "VDD", 0.5, 0.45, "ties the cascode source, which floats off"),
        mos("p", "MP18", "p2", "stopb", "VDD", "VDD", 0.5, 0.45, "ties p2: both its neighbours sit at VDD"),
        mos("p", "MP19", "p3", "stopb", "VDD", "VDD", 0.5, 0.45, "ties the cascode source"),
        mos("p", "MP20", "p5", "stopb", "VDD", "VDD", 0.5, 0.45, "ties the cascode source"),
        mos("n", "MN20", "a_src", "stop", "VSS", "VSS", 0.5, 0.45, "ties a_src: both its neighbours sit at VSS"),
        mos("n", "MN21", "n1", "stop", "VSS", "VSS", 0.5, 0.45, "ties n1: both its neighbours sit at VSS"),
        mos("p", "MP15", "pbias", "stopb", "VDD", "VDD", 0.5, 0.45, "switch, minimum L"),
        mos("p", "MP16", "pcasc", "stopb", "VDD", "VDD", 0.5, 0.45, "switch, minimum L"),
        mos("n", "MN17", "nbias", "stop", "VSS", "VSS", 0.5, 0.45, "switch, minimum L"),
        mos("n", "MN18", "ncasc", "stop", "VSS", "VSS", 0.5, 0.45, "switch, minimum L"),
        mos("n", "MN19", "a", "stop", "VSS", "VSS", 0.5, 0.45, "switch, minimum L"),
    ]
    groups = [("Core, diode side", core_left), ("Core, pcore side", core_right), ("Core K array", k_array),
              ("R_B", resistor), ("NMOS master", master), ("pbias output", output), ("Cascode bias", cascodes),
              ("Start-up", startup), ("Power-down", power_down)]
    notes = ["Beta multiplier in weak inversion, I = UT ln(K)/R_B with the pair's bulk at VSS",
             "Every branch carries one unit (100 nA at tt, 27 C), the cascode bias branches half a unit",
             "pbias is a separate plain diode, so that its 4 pF load stays out of the core loop and it never slews at one unit",
             "Generated by type_bias_ctrl.py: edit the script, not this file"]
    ports = ["stop", "stopb", "pbias", "pcasc", "nbias", "ncasc", "VDD", "VSS"]
    return schematic("Bias reference", notes, ports, groups), ports


if __name__ == "__main__":
    import json
    settings = json.loads(sys.argv[1]) if len(sys.argv) > 1 else {}
    out = os.path.dirname(os.path.abspath(__file__)) + "/"
    parameters = dict(rb_segments=6, rb_length=404, core_w=10, core_l=10, core_casc_w=8, ncasc_w=0.5,
                      ncasc_l=20, pcasc_w=0.5, pcasc_l=20, start_w=0.15, start_l=10, cap_w=5, cap_l=5, end_w=20, end_l=1)
    parameters.update(settings)
    text, ports = bias(**parameters)
    open(out + "himosc_bias.sch", "w").write(text)
    open(out + "himosc_bias.sym", "w").write(symbol("himosc_bias", ports[:6], ports[6:]))
