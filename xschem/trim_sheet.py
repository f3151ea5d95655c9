import sys
from pathlib import Path

import sc_networks

HEAD = sc_networks.HEAD.replace("sc_networks.py", "trim_sheet.py")
BITS = 6
# rppd at 0.5 um: 260 Ohm/sq, lengths from a DC run of the kit's model at 27 C
LADDER_L = {"R": 1772e-6, "2R": 3544e-6}
ATTENUATOR_L = {"top": 3544e-6, "bottom": 664.5e-6}  # 1.8 MOhm and 337.5 kOhm
HOLD_SIDE = 25.8e-6  # 1 pF, about 7 unit capacitors


class Sheet(sc_networks.Sheet):
    def text(self, x, y, s, size=0.2):
        super().text(x, y, s, size)

    def mos(self, x, y, name, kind, drain, gate, source, width):
        bulk = "vss" if kind == "nmos" else "vdd"
        area, perimeter = width * 0.34, 2 * (width + 0.34)
        self.lines.append(f"C {{sg13g2_pr/sg13_hv_{kind}.sym}} {x} {y} 0 0 {{name={name} l=0.45u w={width:g}u ng=1 "
                          f"m=1 model=sg13_hv_{kind} spiceprefix=X\nas={area:.4g}p ad={area:.4g}p "
                          f"ps={perimeter:.4g}u pd={perimeter:.4g}u\n"
                          'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad '
                          'ps=@ps pd=@pd"}')
        top, bottom = (drain, source) if kind == "nmos" else (source, drain)
        self.label(x + 20, y - 30, top, right=True)
        self.label(x - 20, y, gate)
        self.label(x + 20, y + 30, bottom, right=True)
        self.label(x + 20, y, bulk, right=True)

    def resistor(self, x, y, name, a, b, length):
        self.lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w=0.5e-6 l={length:.5g} model=rppd "
                          "body=vss spiceprefix=X b=0 m=1}")
        self.label(x, y - 30, a, right=True)
        self.label(x, y + 30, b, right=True)

    def hold(self, x, y, name, top, side):
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim "
                          f"w={side:.4g} l={side:.4g} m=1 spiceprefix=X}}")
        self.label(x, y - 30, top, right=True)
        self.label(x, y + 30, "vss", right=True)


def pins(sheet):
    y = -600
    for net in [f"trim{bit}" for bit in range(BITS, -1, -1)]:
        sheet.lines.append(f"C {{ipin.sym}} -600 {y} 0 0 {{name=p_{net} lab={net}}}")
        y += 20
    for net in ("vcm", "vdd", "vss", "trimp", "trimn"):
        kind = "opin" if net.startswith("trim") else "iopin"
        sheet.lines.append(f"C {{{kind}.sym}} -600 {y} 0 0 {{name=p_{net} lab={net}}}")
        y += 20


def complements(sheet):
    sheet.text(-600, -340, "COMPLEMENTS", 0.3)
    sheet.text(-600, -310, "static levels, minimum devices")
    for bit in range(BITS + 1):
        x = -500 + 160 * bit
        sheet.mos(x, -220, f"Mpi{bit}", "pmos", f"trim{bit}b", f"trim{bit}", "vdd", 1)
        sheet.mos(x, -120, f"Mni{bit}", "nmos", f"trim{bit}b", f"trim{bit}", "vss", 1)


def ladder(sheet):
    sheet.text(0, 0, "R-2R LADDER, vcm to vss", 0.3)
    sheet.text(0, 30, "R = 900 kOhm of rppd. The ladder spans vcm to vss because a divider tap as its low")
    sheet.text(0, 50, "reference would carry the code-dependent ladder current: 95 kOhm of tap gives an INL")
    sheet.text(0, 70, "of several steps. Spanning to vss keeps both references stiff, so the ladder is")
    sheet.text(0, 90, "linear, and the attenuator below scales it. Full code draws 1.5 uA from vcm at typ.")
    sheet.resistor(0, 200, "Rterm", "node0", "vcm", LADDER_L["2R"])
    sheet.text(20, 240, "2R termination")
    for bit in range(BITS):
        x = 200 + 260 * bit
        if bit:
            sheet.resistor(x - 130, 120, f"Rs{bit}", f"node{bit - 1}", f"node{bit}", LADDER_L["R"])
        sheet.resistor(x, 200, f"Rleg{bit}", f"node{bit}", f"leg{bit}", LADDER_L["2R"])
        sheet.mos(x, 320, f"Mhi{bit}", "nmos", f"leg{bit}", f"trim{bit}b", "vcm", 2)
        sheet.mos(x, 420, f"Mlo{bit}", "nmos", f"leg{bit}", f"trim{bit}", "vss", 2)
    sheet.text(200, 470, "changeover of each leg: 2u/0.45u, 1.7 kOhm to vcm and 0.6 kOhm to vss at ss, -40 C,")
    sheet.text(200, 490, "which is 0.1% of a 2R leg and moves no code by more than 0.02 step")


def attenuator(sheet):
    x = 1900
    sheet.text(x, 0, "ATTENUATOR AND ZERO SIDE", 0.3)
    sheet.text(x, 30, "The tap passes 1/9 of the ladder's swing, 2.6 mV a code, 164 mV at full code.")
    sheet.text(x, 50, "Its output resistance is 300 kOhm. The zero side is a replica at code 0: vcm behind R,")
    sheet.text(x, 70, "the ladder's own output resistance, then the same attenuator, so both trim outputs")
    sheet.text(x, 90, "see the same resistance and the same resistor capacitance at the switch edges.")
    sheet.resistor(x, 200, "Rtop", "node5", "tap", ATTENUATOR_L["top"])
    sheet.resistor(x, 300, "Rbottom", "tap", "vcm", ATTENUATOR_L["bottom"])
    sheet.resistor(x + 200, 100, "Rzero", "vcm", "replica", LADDER_L["R"])
    sheet.resistor(x + 200, 200, "Rztop", "replica", "zero", ATTENUATOR_L["top"])
    sheet.resistor(x + 200, 300, "Rzbottom", "zero", "vcm", ATTENUATOR_L["bottom"])
    sheet.wire(x + 400, 200, "Cw_tap", "tap", 10)
    sheet.wire(x + 400, 300, "Cw_zero", "zero", 10)
    sheet.text(x + 420, 240, "wire load estimates", 0.2)


def sign(sheet):
    x = 2700
    sheet.text(x, 0, "SIGN EXCHANGE AND HOLD", 0.3)
    sheet.text(x, 30, "trim6 low: trimn below vcm and the output offset moves up. trim6 high swaps the sides.")
    sheet.text(x, 50, "2u/0.45u, the same device in both paths, 1.7 kOhm at ss, -40 C")
    sheet.mos(x, 200, "Mpz", "nmos", "zero", "trim6b", "trimp", 2)
    sheet.mos(x, 300, "Mnt", "nmos", "tap", "trim6b", "trimn", 2)
    sheet.mos(x + 200, 200, "Mpt", "nmos", "tap", "trim6", "trimp", 2)
    sheet.mos(x + 200, 300, "Mnz", "nmos", "zero", "trim6", "trimn", 2)
    sheet.text(x, 380, "1 pF holds each output, 7 times the unit that samples it in ph1, so the kick of")
    sheet.text(x, 400, "each sample is 0.13 of the trim level and alike on both sides")
    sheet.hold(x + 400, 200, "Chp", "trimp", HOLD_SIDE)
    sheet.hold(x + 400, 300, "Chn", "trimn", HOLD_SIDE)
    sheet.wire(x + 600, 200, "Cw_trimp", "trimp", 20)
    sheet.wire(x + 600, 300, "Cw_trimn", "trimn", 20)
    sheet.text(x + 620, 240, "route to fossa_sc1", 0.2)


def trim():
    sheet = Sheet()
    sheet.text(-600, -700, "OFFSET TRIM, sign and six magnitude bits", 0.4)
    pins(sheet)
    complements(sheet)
    ladder(sheet)
    attenuator(sheet)
    sign(sheet)
    return sheet


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent / "fossa_trim.sch"
    out.write_text(HEAD + "\n".join(trim().lines) + "\n")
