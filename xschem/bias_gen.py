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
# corners stay separate W=1 devices (an instance bus).
UNIT_WIDTH = 1
UNIT_LENGTH = 20


def mirror_stack(devices, base, units, top, bottom, gate, column, note, inner):
    chain = [top, f"{inner}1", f"{inner}2", bottom]
    bus = f"[{units - 1}:0]" if units > 1 else ""
    for index in range(3):
        devices.append((f"{base}{index + 1}{bus}", "pfet_01v8", UNIT_WIDTH, UNIT_LENGTH, 1,
                        chain[index + 1], gate, chain[index], "VDD", note if index == 0 else "", column, index))


def steer(devices, base, leg, output, column, note=""):
    devices.append((f"{base}N", "nfet_01v8", 1, 0.5, 1, leg, "RANGE", output, "VSS", note, column, 4))
    devices.append((f"{base}D", "nfet_01v8", 1, 0.5, 1, leg, "RANGE_B", "VSS", "VSS", "", column, 5))


def devices():
    found = []

    # INPUT
    mirror_stack(found, "MI", 1, "VDD", "A", "BUS", 0,
                 "3 x W=1 L=20 in series: 60 um2 in strong inversion, 0.6% sigma; bus held by bias_helper", "A")
    found.append(("MIC", "pfet_01v8_lvt", 1, 1, 1, "IREF", "VCP", "A", "VDD", "lvt W=1 L=1: input cascode, same density as the leg cascodes", 0, 3))

    # VG LEGS
    mirror_stack(found, "MLA", 8, "VDD", "LA", "BUS", 1, "8 units: VG legs, both ranges", "LA")
    found.append(("MCA", "pfet_01v8_lvt", 8, 1, 8, "VG", "VCP", "LA", "VDD", "lvt: a second long pfet_01v8 VSG does not fit under 1.62 V", 1, 3))
    mirror_stack(found, "MLB", 24, "VDD", "LB", "BUS", 2, "24 units: VG legs added at RANGE = 1", "LB")
    found.append(("MCB", "pfet_01v8_lvt", 24, 1, 24, "GB", "VCP", "LB", "VDD", "", 2, 3))
    steer(found, "MG", "GB", "VG", 2, "steered to VSS at RANGE = 0, never opened, so the legs keep their channel charge")

    # CASCODE GATE
    mirror_stack(found, "MVA", 4, "VDD", "VCR", "BUS", 3, "4 units into MD, 8 at RANGE = 1, so MID holds as the unit current rises", "VA")
    found.append(("MD", "nfet_01v8", 1.8, 20, 1, "VCR", "VCR", "VSS", "VSS",
                  "W=1.8 L=20: VGS exceeds that of the unit cascode by 0.16 to 0.2 V, which sets MID", 3, 4))
    mirror_stack(found, "MVB", 4, "VDD", "VB", "BUS", 4, "", "VB")
    steer(found, "MV", "VB", "VCR", 4)
    mirror_stack(found, "MVCP", 2, "VDD", "VCP", "VCP", 5, "2 units: VCP one unit VSG below VDD leaves each leg 0.6 to 0.85 V", "CP")
    found.append(("MNS", "nfet_01v8", 0.9, 20, 1, "VCP", "VCR", "VSS", "VSS", "half of MD: sinks the VCP diode current", 5, 4))

    # VC FOLLOWER
    # The cell nodes step with IOUT through the switches' DIBL and kick VC through 263 cascode overlaps; a
    # diode at 160 nA gives back the charge with a time constant of 0.6 us, the follower of 13 ns at slow.
    # MF keeps 10.24 uA at both ranges. The kick is the same in volts at both ranges and moves a
    # subthreshold unit by the same fraction, so VC must recover as fast at low range as at high.
    found.append(("MR", "pfet_01v8_lvt", 3.2, 0.5, 1, "VFP", "VFP", "VCR", "VDD",
                  "W=3.2: MF runs at about 8 x its current density, so VC sits 80 to 100 mV above VCR at slow, which raises MID", 10, 3))
    found.append(("MRS", "nfet_01v8", 0.45, 20, 1, "VFP", "VCR", "VSS", "VSS",
                  "a quarter of MD: on VG it let VG latch at VDD with VCR pulled down", 10, 4))
    found.append(("MF", "pfet_01v8_lvt", 128, 0.5, 16, "VSS", "VFP", "VC", "VDD",
                  "40 x MR: 1/gm of 5 kOhm at slow, both ranges", 11, 3))
    found.append(("MPF", "pfet_01v8", 64, 4, 32, "VC", "PD", "VDD", "VDD",
                  "32 x MPD: 64 unit currents into MF, 2.56 uA at low range", 11, 1))
    found.append(("MFS", "pfet_01v8", 10, 0.15, 2, "FL", "RANGE", "VDD", "VDD",
                  "W=10: drops 3 mV at 7.7 uA, cuts MPL off at RANGE = 1", 12, 0))
    found.append(("MPL", "pfet_01v8", 192, 4, 96, "VC", "PD", "FL", "VDD",
                  "96 x MPD at low range only: 192 more unit currents, 10.24 uA into MF", 12, 1))

    # IBIAS
    # Two unit copies on VG and VCR set IBIAS, so it follows RANGE with no switch and loads neither the pin nor the bus.
    for index in range(2):
        found.append((f"MBS{index}", "nfet_01v8", 4, 11, 1, f"BM{index}", "VG", "VSS", "VSS",
                      "unit copy: one unit current, both ranges" if index == 0 else "", 6 + index, 4))
        found.append((f"MBC{index}", "nfet_01v8", 4, 1, 1, "PD", "VCR", f"BM{index}", "VSS", "", 6 + index, 3))
    found.append(("MPD", "pfet_01v8", 2, 4, 1, "PD", "PD", "VDD", "VDD", "W=2 L=4: IBIAS needs no accuracy", 8, 1))
    found.append(("MPB[3:0]", "pfet_01v8", 2, 4, 1, "IBIAS", "PD", "VDD", "VDD", "4 x MPD: IBIAS of 8 unit currents", 8, 2))

    found.append(("MRP", "pfet_01v8_hvt", 1, 0.15, 1, "RANGE_B", "RANGE", "VDD", "VDD",
                  "RANGE inverter; hvt, since a pfet_01v8 that is off leaks 25 nA at ff, 70 C", 9, 0))
    found.append(("MRN", "nfet_01v8", 0.5, 0.15, 1, "RANGE_B", "RANGE", "VSS", "VSS", "", 9, 1))
    power_down(found)
    return found


# POWER DOWN
# EN low turns every leg off through its gate and pulls the outputs to VSS, so the array sinks
# nothing; EN high releases them and the bias starts as at power-up.
def en_inverter(found, column):
    found.append(("MENP", "pfet_01v8_hvt", 0.42, 0.15, 1, "ENB", "EN", "VDD", "VDD", "local EN inverter", column, 0))
    found.append(("MENN", "nfet_01v8", 0.42, 0.15, 1, "ENB", "EN", "VSS", "VSS", "6 pA at ff, 70 C while EN is low", column, 1))


def power_down(found):
    en_inverter(found, 14)
    found.append(("MPDU", "pfet_01v8_hvt", 0.42, 0.5, 1, "PD", "EN", "VDD", "VDD",
                  "PD to VDD: the IBIAS and VC follower mirrors sit at VSG = 0", 15, 0))
    found.append(("MPG", "nfet_01v8", 0.42, 0.5, 1, "VG", "ENB", "VSS", "VSS",
                  "VG to VSS, so no unit conducts; 2 pA against 320 nA while EN is high", 15, 1))
    found.append(("MPC", "nfet_01v8", 0.42, 0.5, 1, "VC", "ENB", "VSS", "VSS", "VC to VSS: the cascodes are off too", 15, 2))


SINK_LENGTH = 5


def helper_devices():
    found = [("MF", "nfet_03v3_nvt", 2, 0.9, 1, "FD", "IREF", "BUS", "VSS",
              "native W=2 L=0.9: VGS near zero, so the pin sits within 0.1 V of the bus", 0, 0)]
    chain = ["BUS"] + [f"S{index}" for index in range(1, SINK_LENGTH)] + ["VSS"]
    for index in range(SINK_LENGTH):
        found.append((f"MS{index + 1}", "nfet_01v8", 0.5, 20, 1, chain[index], "EN", chain[index + 1], "VSS",
                      "5 x W=0.5 L=20 in series, gates on EN: the sink conducts as soon as VDD and EN are up, before any bias exists, which starts the mirror"
                      if index == 0 else "", 0, index + 1))
    helper_power_down(found)
    return found


def helper_power_down(found):
    en_inverter(found, 2)
    found.append(("MFE", "pfet_01v8_hvt", 2, 0.5, 1, "FD", "ENB", "VDD", "VDD",
                  "cuts MF's drain: the native conducts at VGS = 0", 3, 0))
    found.append(("MBU", "pfet_01v8_hvt", 0.42, 0.5, 1, "BUS", "EN", "VDD", "VDD",
                  "BUS to VDD, so every PMOS leg is off", 3, 1))
    found.append(("MRC", "nfet_01v8", 0.42, 1, 1, "IREF", "ENB", "VSS", "VSS",
                  "holds the pin at VSS: with MI off the reference's current comes from VSS, and the wake starts from the pin of a power-up", 3, 2))


PINS = {
    "bias_gen": (devices, [("IREF", "iopin"), ("RANGE", "ipin"), ("VG", "iopin"), ("VC", "iopin"), ("IBIAS", "iopin"),
                           ("BUS", "iopin"), ("EN", "ipin"), ("VDD", "iopin"), ("VSS", "iopin")]),
    "bias_helper": (helper_devices, [("IREF", "iopin"), ("BUS", "iopin"), ("EN", "ipin"), ("VDD", "iopin"), ("VSS", "iopin")]),
}


def schematic(cell):
    listed, pins = PINS[cell]
    texts, parts, labels = [], [], 0

    def label(x, y, net, right):
        nonlocal labels
        labels += 1
        parts.append(f"C {{lab_pin.sym}} {x} {y} 0 {int(right)} {{name=l{labels} sig_type=std_logic lab={net}}}")

    for name, model, width, length, fingers, drain, gate, source, body, note, column, row in listed():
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
    parts += [f"C {{{kind}.sym}} -300 {-300 + 30 * index} 0 0 {{name=p{index + 1} lab={pin}}}" for index, (pin, kind) in enumerate(pins)]
    head = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    comment = f"T {{Generated by xschem/bias_gen.py {cell}; edit the script, not this file.}} -300 -400 0 0 0.3 0.3 {{}}\n"
    return head + comment + "\n".join(texts + parts) + "\n"


if __name__ == "__main__":
    sys.stdout.write(schematic(sys.argv[1]))
