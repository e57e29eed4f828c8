import sys

# DEVICE TEXT
# Junction areas and perimeters as the kit symbols write them.
JUNCTIONS = """ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'\""""

# PMOS UNIT
# Every PMOS mirror device is a stack of three W=1 L=20 devices. The kit scales each device's
# corner shift of threshold by its total width, so copies that must track the input across
# corners stay separate W=1 devices (an instance bus). IBIAS needs no such accuracy and takes
# k fingers in one device.
UNIT_WIDTH = 1
UNIT_LENGTH = 20


def mirror_stack(devices, base, units, top, bottom, gate, column, note, inner, tracking=True):
    chain = [top, f"{inner}1", f"{inner}2", bottom]
    bus = f"[{units - 1}:0]" if tracking and units > 1 else ""
    width, fingers = (UNIT_WIDTH, 1) if tracking else (UNIT_WIDTH * units, units)
    for index in range(3):
        devices.append((f"{base}{index + 1}{bus}", "pfet_01v8", width, UNIT_LENGTH, fingers,
                        chain[index + 1], gate, chain[index], "VDD", note if index == 0 else "", column, index))


def range_gate(devices, base, leg, output, column, note="", pmos_note=""):
    devices.append((f"{base}N", "nfet_01v8", 1, 0.5, 1, leg, "RANGE", output, "VSS", note, column, 4))
    devices.append((f"{base}P", "pfet_01v8", 1, 0.5, 1, leg, "RANGE_B", output, "VDD", pmos_note, column, 5))


def devices():
    found = []
    mirror_stack(found, "MI", 1, "VDD", "A", "IREF", 0,
                 "3 x W=1 L=20 in series: 60 um2 in strong inversion, 0.6% sigma; the diode is taken over MIC so its VSD equals the legs'", "A")
    found.append(("MIC", "pfet_01v8_lvt", 1, 1, 1, "IREF", "VCP", "A", "VDD", "lvt W=1 L=1: input cascode, same density as the leg cascodes", 0, 3))
    mirror_stack(found, "MLA", 8, "VDD", "LA", "IREF", 1, "8 units: VG legs, both ranges", "LA")
    found.append(("MCA", "pfet_01v8_lvt", 8, 1, 8, "VG", "VCP", "LA", "VDD", "lvt: a second long pfet_01v8 VSG does not fit under 1.62 V", 1, 3))
    mirror_stack(found, "MLB", 24, "VDD", "LB", "IREF", 2, "24 units: VG legs added at RANGE = 1", "LB")
    found.append(("MCB", "pfet_01v8_lvt", 24, 1, 24, "GB", "VCP", "LB", "VDD", "", 2, 3))
    range_gate(found, "MG", "GB", "VG", 2, "switch in the drain: lvt cascodes with their gates at VDD leak 4% of VG's current at ff, 70 C",
               "W=1 L=0.5: under 20 mV at 0.96 uA")
    mirror_stack(found, "MBA", 8, "VDD", "BA", "IREF", 3, "8 units in fingers: IBIAS, both ranges", "BA", tracking=False)
    found.append(("MCBA", "pfet_01v8_lvt", 8, 1, 8, "IBIAS", "VCP", "BA", "VDD", "", 3, 3))
    mirror_stack(found, "MBB", 24, "VDD", "BB", "IREF", 4, "24 units in fingers: IBIAS added at RANGE = 1", "BB", tracking=False)
    found.append(("MCBB", "pfet_01v8_lvt", 24, 1, 24, "GI", "VCP", "BB", "VDD", "", 4, 3))
    range_gate(found, "MI", "GI", "IBIAS", 4)
    mirror_stack(found, "MVA", 2, "VDD", "VC", "IREF", 5, "2 units into MD, 4 at RANGE = 1, so MID holds as the unit current rises", "VA")
    found.append(("MD", "nfet_01v8", 0.9, 20, 1, "VC", "VC", "VSS", "VSS",
                  "W=0.9 L=20: VGS exceeds that of the unit cascode by 0.16 to 0.2 V, which sets MID", 5, 4))
    mirror_stack(found, "MVB", 2, "VDD", "VB", "IREF", 6, "", "VB")
    range_gate(found, "MV", "VB", "VC", 6)
    mirror_stack(found, "MVCP", 2, "VDD", "VCP", "VCP", 7, "2 units: VCP one unit VSG below VDD leaves each leg 0.6 to 0.85 V", "CP")
    found.append(("MNS", "nfet_01v8", 0.9, 20, 1, "VCP", "VC", "VSS", "VSS", "copy of MD: sinks the VCP diode current", 7, 4))
    found.append(("MCV", "nfet_01v8_lvt", 600, 5, 60, "VSS", "VC", "VSS", "VSS",
                  "W=600 L=5 lvt, 25 pF: holds VC against the cascodes' kick when every cell switches; an lvt gate at VC is inverted", 9, 0))
    found.append(("MRP", "pfet_01v8", 1, 0.15, 1, "RANGE_B", "RANGE", "VDD", "VDD", "RANGE inverter", 8, 0))
    found.append(("MRN", "nfet_01v8", 0.5, 0.15, 1, "RANGE_B", "RANGE", "VSS", "VSS", "", 8, 1))
    return found


def schematic():
    texts, parts, labels = [], [], 0

    def label(x, y, net, right):
        nonlocal labels
        labels += 1
        parts.append(f"C {{lab_pin.sym}} {x} {y} 0 {int(right)} {{name=l{labels} sig_type=std_logic lab={net}}}")

    for name, model, width, length, fingers, drain, gate, source, body, note, column, row in devices():
        x, y = column * 700 + 100, row * 200
        parts.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nW={width:g}\nL={length:g}\nnf={fingers}\nmult=1\n"
                     f"{JUNCTIONS}\nsa=0 sb=0 sd=0\nmodel={model}\nspiceprefix=X\n}}")
        upper, lower = (source, drain) if model.startswith("pfet") else (drain, source)
        label(x + 20, y - 30, upper, True)
        label(x + 20, y + 30, lower, True)
        label(x + 20, y, body, True)
        label(x - 20, y, gate, False)
        if note:
            texts.append(f"T {{{name.split('[')[0]} {note}}} {x + 90} {y - 10} 0 0 0.2 0.2 {{}}")
    pins = [("IREF", "iopin"), ("RANGE", "ipin"), ("VG", "iopin"), ("VC", "iopin"), ("IBIAS", "iopin"), ("VDD", "iopin"), ("VSS", "iopin")]
    parts += [f"C {{{kind}.sym}} -300 {-300 + 30 * index} 0 0 {{name=p{index + 1} lab={pin}}}" for index, (pin, kind) in enumerate(pins)]
    head = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    comment = "T {Generated by xschem/bias_gen.py; edit the script, not this file.} -300 -400 0 0 0.3 0.3 {}\n"
    return head + comment + "\n".join(texts + parts) + "\n"


if __name__ == "__main__":
    sys.stdout.write(schematic())
