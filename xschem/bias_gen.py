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


# Each stack keeps its own inner nodes (a bus of nets beside the bus of instances), as the drawn
# strips do: three gates on one diffusion strip with no contact between them.
def mirror_stack(devices, base, units, top, bottom, gate, column, note, inner):
    bus = f"[{units - 1}:0]" if units > 1 else ""
    chain = [top, f"{inner}1{bus}", f"{inner}2{bus}", bottom]
    for index in range(3):
        devices.append((f"{base}{index + 1}{bus}", "pfet_01v8", UNIT_WIDTH, UNIT_LENGTH, 1,
                        chain[index + 1], gate, chain[index], "VDD", note if index == 0 else "", column, index))


def steer(devices, base, leg, output, column, note=""):
    devices.append((f"{base}N", "nfet_01v8", 1, 0.5, 1, leg, "RANGE", output, "VSS", note, column, 4))
    devices.append((f"{base}D", "nfet_01v8", 1, 0.5, 1, leg, "RANGE_B", "VSS", "VSS", "", column, 5))


def devices():
    found = []

    # INPUT
    # The reference draws its current through MCG, a common gate on VCG, so the pin sits still when
    # VDD moves. The loop integrates on IN instead, whose capacitance is referred to VDD.
    mirror_stack(found, "MI", 1, "VDD", "A", "BUS", 0,
                 "3 x W=1 L=20 in series: 60 um2 in strong inversion, 0.6% sigma; bus held by bias_helper", "A")
    found.append(("MIC", "pfet_01v8_lvt", 1, 1, 1, "IN", "VCP", "A", "VDD", "lvt W=1 L=1: input cascode, same density as the leg cascodes", 0, 3))
    found.append(("MCG", "nfet_01v8_lvt", 8, 0.5, 2, "IN", "VCG", "IREF", "VSS",
                  "lvt W=8 L=0.5: deep subthreshold at 40 nA, so the pin sits 0.2 to 0.3 V below VCG", 13, 0))
    found.append(("MBP1", "pfet_01v8_lvt", 0.42, 20, 1, "CG1", "BUS", "VDD", "VDD",
                  "2 x lvt W=0.42 L=20 on the bus, about 0.15 uA: a low gm/I keeps VCG from following the bus", 13, 1))
    found.append(("MBP2", "pfet_01v8_lvt", 0.42, 20, 1, "VCG", "BUS", "CG1", "VDD", "", 14, 1))
    found.append(("MBD", "nfet_01v8", 1, 4, 1, "VCG", "VCG", "VSS", "VSS", "W=1 L=4: VCG diode, 0.57 to 0.64 V", 13, 2))
    found.append(("MCI", "pfet_01v8_lvt", 20, 20, 1, "VDD", "IN", "VDD", "VDD",
                  "lvt W=20 L=20: about 2.6 pF from IN to VDD, inverted at every corner; puts the loop's unity gain near 17 kHz", 13, 3))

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
    # The cell nodes step with IOUT through the switches' DIBL and kick VC through 263 cascode overlaps.
    # MCC holds VC with charge, and a flipped follower returns the kick: MFA holds MF's current, so a
    # move of VC lands on FY, whose only load is MF's output conductance, and MFN returns it to VC.
    # FY's pole, MF's gds over about 10 fF, sits above the loop's unity gain.
    found.append(("MR", "pfet_01v8_lvt", 3.2, 0.5, 1, "VFP", "VFP", "VCR", "VDD",
                  "W=3.2: MF runs at about 6 x its current density, so VC sits 80 to 100 mV above VCR at slow, which raises MID", 10, 3))
    found.append(("MRS", "nfet_01v8", 0.45, 20, 1, "VFP", "VCR", "VSS", "VSS",
                  "a quarter of MD: on VG it let VG latch at VDD with VCR pulled down", 10, 4))
    found.append(("MF", "pfet_01v8_lvt", 5, 0.5, 2, "FY", "VFP", "VC", "VDD",
                  "W=5 at 0.4 uA: the density of the earlier followers, so VC sits where it did", 11, 3))
    found.append(("MF2", "pfet_01v8_lvt", 5, 0.5, 2, "FH", "VFP", "VC", "VDD",
                  "a second MF at RANGE = 1, where MFA's current doubles", 12, 3))
    found.append(("MFW", "nfet_01v8", 1, 0.15, 1, "FH", "RANGE", "FY", "VSS", "", 12, 2))
    found.append(("MFA0", "nfet_01v8", 2.5, 20, 1, "FY", "VCR", "VSS", "VSS",
                  "1.4 x MD: 0.2 uA at low range, 0.4 uA at high", 11, 4))
    found.append(("MFA1", "nfet_01v8", 2.5, 20, 1, "FY", "VCR", "VSS", "VSS", "", 11, 5))
    found.append(("MFN", "nfet_01v8_lvt", 2, 0.5, 1, "VC", "FY", "VSS", "VSS",
                  "W=2 L=0.5: small, so FY carries little capacitance", 12, 4))
    found.append(("MPF", "pfet_01v8", 6, 4, 3, "VC", "PD", "VDD", "VDD",
                  "3 x MPD: 6 unit currents into VC", 11, 1))
    found.append(("MPL", "pfet_01v8", 16, 4, 8, "VC", "PD", "VDD", "VDD",
                  "8 x MPD: 16 more, 0.88 uA into VC at low range, 3.5 uA at high", 12, 1))
    found.append(("MCC", "nfet_01v8_lvt", 360, 10, 36, "VSS", "VC", "VSS", "VSS",
                  "lvt W=360 L=10, 3600 um2: 29.4 pF on VC at slow with the array and the driver, under its 30 pF row", 13, 4))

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
    found.append(("DEN", "diode_pw2nd_05v5", 0.45, 0.45, 1, "EN", "", "VSS", "VSS",
                  "antenna diode under MENN's gate: EN reaches no diffusion in the cell; reverse-biased at either EN level", column, 2))


def power_down(found):
    en_inverter(found, 16)
    found.append(("MPDU", "pfet_01v8_hvt", 0.42, 0.5, 1, "PD", "EN", "VDD", "VDD",
                  "PD to VDD: the IBIAS and VC follower mirrors sit at VSG = 0", 17, 0))
    found.append(("MPG", "nfet_01v8", 0.42, 0.5, 1, "VG", "ENB", "VSS", "VSS",
                  "VG to VSS, so no unit conducts; 2 pA against 320 nA while EN is high", 17, 1))
    found.append(("MPC", "nfet_01v8", 0.42, 0.5, 1, "VC", "ENB", "VSS", "VSS", "VC to VSS: the cascodes are off too", 17, 2))
    found.append(("MFY", "nfet_01v8", 0.42, 0.5, 1, "FY", "ENB", "VSS", "VSS",
                  "FY to VSS, so MFN is off and no node of the VC driver floats", 17, 4))
    found.append(("MRC", "nfet_01v8", 0.42, 1, 1, "IREF", "ENB", "VSS", "VSS",
                  "holds the pin at VSS: with MCG off the reference's current comes from VSS, and the wake starts from the pin of a power-up", 17, 3))


PULL_UP_LENGTH = 6


def helper_devices():
    # FOLLOWER
    found = [("MF", "nfet_01v8_lvt", 40, 0.5, 4, "VDD", "IN", "BUS", "BUS",
              "lvt W=40 L=0.5 in an isolated p-well, body on its source: a gain near 1, so IN need not outrun a supply step", 0, 0)]

    # SINK
    # HB comes from the bus, so the sink follows neither VDD nor RANGE.
    found.append(("MHP1", "pfet_01v8_lvt", 0.42, 20, 1, "H1", "BUS", "VDD", "VDD", "2 x lvt W=0.42 L=20 on the bus: about 0.15 uA", 1, 0))
    found.append(("MHP2", "pfet_01v8_lvt", 0.42, 20, 1, "HB", "BUS", "H1", "VDD", "", 1, 1))
    found.append(("MHD", "nfet_01v8", 1, 4, 1, "HB", "HB", "VSS", "VSS", "", 1, 2))
    found.append(("MSK", "nfet_01v8", 2, 4, 1, "BUS", "HB", "VSS", "VSS", "twice MHD: about 0.3 uA, the follower's current", 1, 3))

    # START
    # With no current anywhere HB is low, so MPU lifts NB and the bus and IN are pulled to VSS.
    # Once the legs conduct, MDET holds NB at VSS and MSTB and MPRE leak only.
    chain = ["VDD"] + [f"U{index}" for index in range(1, PULL_UP_LENGTH)] + ["NB"]
    for index in range(PULL_UP_LENGTH):
        found.append((f"MPU{index + 1}", "pfet_01v8", 0.42, 20, 1, chain[index + 1], "ENB", chain[index], "VDD",
                      "6 x W=0.42 L=20, gates on ENB: the start path from VDD, 50 to 150 nA while EN is high" if index == 0 else "", 2, index))
    found.append(("MDET", "nfet_01v8", 4, 1, 1, "NB", "HB", "VSS", "VSS", "W=4 L=1: outruns the pull-up tenfold", 3, 0))
    found.append(("MSTB", "nfet_01v8", 1, 1, 1, "BUS", "NB", "VSS", "VSS", "", 3, 1))
    found.append(("MPRE", "nfet_01v8", 0.42, 4, 1, "IN", "NB", "VSS", "VSS",
                  "W=0.42 L=4: presets IN low, then leaks under 1 pA into it", 3, 2))
    helper_power_down(found)
    return found


def helper_power_down(found):
    en_inverter(found, 4)
    found.append(("MBU", "pfet_01v8_hvt", 0.42, 0.5, 1, "BUS", "EN", "VDD", "VDD",
                  "BUS to VDD, so every PMOS leg and the sink's feed are off", 5, 0))
    found.append(("MNB", "nfet_01v8", 0.42, 0.5, 1, "NB", "ENB", "VSS", "VSS",
                  "NB to VSS, so MSTB does not fight MBU", 5, 1))
    found.append(("MINL", "nfet_01v8", 0.42, 0.5, 1, "IN", "ENB", "VSS", "VSS",
                  "IN to VSS: the wake starts from the preset state of a power-up", 5, 2))


PINS = {
    "bias_gen": (devices, [("IREF", "iopin"), ("RANGE", "ipin"), ("VG", "iopin"), ("VC", "iopin"), ("IBIAS", "iopin"),
                           ("BUS", "iopin"), ("IN", "iopin"), ("EN", "ipin"), ("VDD", "iopin"), ("VSS", "iopin")]),
    "bias_helper": (helper_devices, [("IN", "iopin"), ("BUS", "iopin"), ("EN", "ipin"), ("VDD", "iopin"), ("VSS", "iopin")]),
}


def schematic(cell):
    listed, pins = PINS[cell]
    texts, parts, labels = [], [], 0

    def label(x, y, net, right):
        nonlocal labels
        labels += 1
        parts.append(f"C {{lab_pin.sym}} {x} {y} 0 {int(right)} {{name=l{labels} sig_type=std_logic lab={net}}}")

    # Pins that meet on the grid join their nets, so two devices may never share a place
    places = {}
    for name, *_, column, row in listed():
        if (column, row) in places:
            raise SystemExit(f"error: {name} and {places[column, row]} of {cell} share column {column}, row {row}")
        places[column, row] = name

    for name, model, width, length, fingers, drain, gate, source, body, note, column, row in listed():
        x, y = column * 700 + 100, row * 200
        if model.startswith("diode"):
            # anode (d0, below) on the substrate, cathode (d1, above) on the net; sizes in um and um2
            parts.append(f"C {{sky130_fd_pr/diode.sym}} {x} {y} 0 0 {{name={name}\nmodel={model}\n"
                         f"area={width * length:g}\nperim={2 * (width + length):g}\nspiceprefix=X\n}}")
            label(x, y - 30, drain, True)
            label(x, y + 30, source, True)
            texts.append(f"T {{{name} {note}}} {x + 90} {y - 10} 0 0 0.2 0.2 {{}}")
            continue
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
