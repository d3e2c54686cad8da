import sys
from pathlib import Path

from sheet import Grid, Sheet

OUT = Path(sys.argv[1] if len(sys.argv) > 1 else "xschem")
N = "nfet_01v8"
NL = "nfet_01v8_lvt"
P = "pfet_01v8"
PL = "pfet_01v8_lvt"


class Logic:
    def __init__(self, sh, grid, prefix_n, prefix_p):
        self.sh, self.g = sh, grid
        self.nn = 0
        self.np = 0
        self.pn, self.pp = prefix_n, prefix_p

    def _n(self):
        self.nn += 1
        return f"{self.pn}{self.nn}"

    def _p(self):
        self.np += 1
        return f"{self.pp}{self.np}"

    def inv(self, col, row, a, y, wn=0.42, wp=0.84, note=None):
        x, yy = self.g.at(col, row)
        self.sh.mos(self._p(), P, x, yy, y, a, "vdd", "vdd", wp, 0.15, 1, note or "logic pull-up, twice the NMOS")
        self.sh.mos(self._n(), N, x, yy + 100, y, a, "vss", "vss", wn, 0.15, 1, "logic pull-down")

    def nor2(self, col, row, a, b, y, mid, wn=0.42, wp=0.84, note=None):
        x, yy = self.g.at(col, row)
        self.sh.mos(self._p(), P, x, yy, mid, a, "vdd", "vdd", wp, 0.15, 1, note or "NOR pull-up")
        self.sh.mos(self._p(), P, x, yy + 80, y, b, mid, "vdd", wp, 0.15, 1, "NOR pull-up")
        self.sh.mos(self._n(), N, x, yy + 160, y, a, "vss", "vss", wn, 0.15, 1, "NOR pull-down")
        self.sh.mos(self._n(), N, x + 200, yy + 160, y, b, "vss", "vss", wn, 0.15, 1, "NOR pull-down")

    def nand2(self, col, row, a, b, y, mid, wn=0.84, wp=0.84, note=None):
        x, yy = self.g.at(col, row)
        self.sh.mos(self._p(), P, x, yy, y, a, "vdd", "vdd", wp, 0.15, 1, note or "NAND pull-up")
        self.sh.mos(self._p(), P, x + 200, yy, y, b, "vdd", "vdd", wp, 0.15, 1, "NAND pull-up")
        self.sh.mos(self._n(), N, x, yy + 80, y, a, mid, "vss", wn, 0.15, 1, "NAND pull-down, series pair")
        self.sh.mos(self._n(), N, x, yy + 160, mid, b, "vss", "vss", wn, 0.15, 1, "NAND pull-down, series pair")


def squarer():
    sh = Sheet()
    sh.pins([("io", "vdd"), ("io", "vss"), ("i", "ibs"), ("i", "inp"), ("i", "inn"), ("o", "out")])
    g = Grid(0, 0)

    sh.text(-20, -120, "BIAS MIRRORS")
    x, y = g.at(0, 0)
    sh.mos("MP1", PL, x, y, "ibs", "ibs", "vdd", "vdd", 4, 1, 1, "10 uA diode, long L for matching")
    x, y = g.at(1, 0)
    sh.mos("MP2", PL, x, y, "nb", "ibs", "vdd", "vdd", 4, 1, 1, "1x into the NMOS diode")
    x, y = g.at(2, 0)
    sh.mos("MP3", PL, x, y, "x", "ibs", "vdd", "vdd", 4, 1, 1, "1x, IB = 10 uA for the core")
    x, y = g.at(3, 0)
    sh.mos("MP9", PL, x, y, "nd", "ibs", "vdd", "vdd", 6, 1, 1, "1.5x, Iref = 15 uA")
    x, y = g.at(4, 0)
    sh.mos("MP11", PL, x, y, "vcn", "ibs", "vdd", "vdd", 4, 1, 1, "1x, feeds the NMOS cascode diode")
    x, y = g.at(0, 1)
    sh.mos("MN1", N, x, y, "nb", "nb", "vss", "vss", 4, 1, 2, "10 uA diode")
    x, y = g.at(1, 1)
    sh.mos("MN2", N, x, y, "inp", "nb", "vss", "vss", 20, 1, 10, "5x, takes the 50 uA pair DC out of the core")
    x, y = g.at(2, 1)
    sh.mos("MN3", N, x, y, "inn", "nb", "vss", "vss", 20, 1, 10, None)
    x, y = g.at(3, 1)
    sh.mos("MN8", N, x, y, "vcp", "nb", "vss", "vss", 4, 1, 2, "1x, feeds the PMOS cascode diode")
    x, y = g.at(4, 1)
    sh.mos("MN9", N, x, y, "vcn", "vcn", "vss", "vss", 1, 2, 1, "weak diode, puts sn near 0.3 V")
    x, y = g.at(5, 1)
    sh.mos("MP10", PL, x, y, "vcp", "vcp", "vdd", "vdd", 1, 1, 1, "weak diode, sets the PMOS cascode gate")

    sh.text(-20, 480, "SQUARE-LAW CORE")
    core = [
        ("MC1", "inp", "inp", "vss", "diode, takes the input current"),
        ("MC2", "o", "inp", "vss", "copy of MC1 to the output"),
        ("MC3", "o", "x", "inp", "VGS of MC1 and MC3 add to V(x)"),
        ("MC4", "inn", "inn", "vss", "unit, cell for inn"),
        ("MC5", "o", "inn", "vss", None),
        ("MC6", "o", "x", "inn", None),
        ("MC7", "x", "x", "y", "bias stack, two VGS at IB"),
        ("MC8", "y", "y", "vss", "unit, lower half of the stack"),
    ]
    for k, (name, d, gate, s, note) in enumerate(core):
        x, y = g.at(k % 3, 3 + k // 3)
        sh.mos(name, NL, x, y, d, gate, s, "vss", 2, 0.5, 1,
               ("lvt unit 2/0.5: " + note) if k == 0 else note)

    sh.text(-20, 1080, "ZERO-SIGNAL REPLICA")
    x, y = g.at(0, 6)
    sh.mos("MR1", NL, x, y, "ar", "ar", "vss", "vss", 8, 0.5, 4, "4 units, zero-input core current 4 IB")
    x, y = g.at(1, 6)
    sh.mos("MR2", NL, x, y, "r", "x", "ar", "vss", 8, 0.5, 4, "4 units, with MR1 a zero-input cell")

    sh.text(-20, 1280, "OUTPUT MIRRORS AND CASCODES")
    x, y = g.at(0, 7)
    sh.mos("MP4", PL, x, y, "o", "o", "vdd", "vdd", 16, 0.5, 4, "wide lvt, keeps V(o) high for MC3 and MC6")
    x, y = g.at(1, 7)
    sh.mos("MP5", PL, x, y, "sp", "o", "vdd", "vdd", 16, 0.5, 4, "1:1 core copy")
    x, y = g.at(2, 7)
    sh.mos("MP6", PL, x, y, "out", "vcp", "sp", "vdd", 32, 0.5, 8,
           "cascode, MOhm output resistance at the summing node")
    x, y = g.at(3, 7)
    sh.cap("C1", x, y, "vdd", "o", 15.6, 15.6, "0.5 pF, 100 MHz pole strips the 2 fLO term")
    x, y = g.at(0, 8)
    sh.mos("MP7", PL, x, y, "r", "r", "vdd", "vdd", 16, 0.5, 4, "replica diode, same density as MP4")
    x, y = g.at(1, 8)
    sh.mos("MP8", PL, x, y, "nd", "r", "vdd", "vdd", 16, 0.5, 4, "1:1 replica copy")
    x, y = g.at(0, 9)
    sh.mos("MN5", N, x, y, "nd", "nd", "vss", "vss", 10, 1, 5, "replica plus Iref, 55 uA")
    x, y = g.at(1, 9)
    sh.mos("MN6", N, x, y, "sn", "nd", "vss", "vss", 10, 1, 5, None)
    x, y = g.at(2, 9)
    sh.mos("MN7", NL, x, y, "out", "vcn", "sn", "vss", 20, 0.5, 4, "wide cascode, low VGS")
    sh.write(OUT / "squarer.sch", "detector_cells.py")


def integrator():
    sh = Sheet()
    sh.pins([("io", "vdd"), ("io", "vss"), ("i", "ibi"), ("i", "vref"), ("i", "in"), ("io", "vg"), ("i", "inm"),
             ("i", "rst"), ("i", "hold"), ("i", "cf"), ("i", "smp"), ("o", "out"), ("o", "sample")])
    g = Grid(0, 0)

    sh.text(-20, -120, "BIAS")
    x, y = g.at(0, 0)
    sh.mos("MB1", PL, x, y, "ibi", "ibi", "vdd", "vdd", 4, 1, 1, "10 uA diode")
    x, y = g.at(1, 0)
    sh.mos("MB2", PL, x, y, "nb", "ibi", "vdd", "vdd", 4, 1, 1, "1x into the NMOS diode")
    x, y = g.at(2, 0)
    sh.mos("MB3", N, x, y, "nb", "nb", "vss", "vss", 2, 1, 1, "10 uA diode")
    x, y = g.at(3, 0)
    sh.cap("C1", x, y, "vref", "vss", 10, 10, "0.2 pF on vref")

    sh.text(-20, 80, "MILLER OTA")
    x, y = g.at(0, 1)
    sh.mos("MO1", N, x, y, "tail", "nb", "vss", "vss", 24, 1, 12, "12x, 120 uA, slew for the Cf flip")
    x, y = g.at(1, 1)
    sh.mos("MO2", NL, x, y, "m1", "inm", "tail", "vss", 16, 0.5, 4, "lvt pair, tail headroom at vdd/2 and 1.62 V")
    x, y = g.at(2, 1)
    sh.mos("MO3", NL, x, y, "o1", "vref", "tail", "vss", 16, 0.5, 4, None)
    x, y = g.at(1, 2)
    sh.mos("MO4", PL, x, y, "m1", "m1", "vdd", "vdd", 12, 0.5, 3, "60 uA mirror load")
    x, y = g.at(2, 2)
    sh.mos("MO5", PL, x, y, "o1", "m1", "vdd", "vdd", 12, 0.5, 3, "matches MO4")
    x, y = g.at(3, 2)
    sh.mos("MO6", PL, x, y, "out", "o1", "vdd", "vdd", 32, 0.5, 8, "MO5 density, 160 uA, gm2 for the load")
    x, y = g.at(3, 1)
    sh.mos("MO7", N, x, y, "out", "nb", "vss", "vss", 32, 1, 16, "16x, 160 uA")
    x, y = g.at(4, 1)
    sh.cap("CC", x, y, "o1", "z", 28.2, 28.2, "1.6 pF Miller, PM 60 with Cs switched on")
    x, y = g.at(4, 2)
    sh.res("RZ", "res_high_po_0p35", x, y, "z", "out", "vss", 0.75, "2 k, moves the zero into the LHP")

    sh.text(-20, 680, "DUMP FOLLOWER AT VREF")
    x, y = g.at(0, 4)
    sh.mos("MF1", N, x, y, "tf", "nb", "vss", "vss", 8, 1, 4, "40 uA, dump sinks or sources the squarer current")
    x, y = g.at(1, 4)
    sh.mos("MF2", NL, x, y, "mf", "vref", "tf", "vss", 8, 0.5, 2, "lvt pair, 20 uA each")
    x, y = g.at(2, 4)
    sh.mos("MF3", NL, x, y, "dump", "dump", "tf", "vss", 8, 0.5, 2, "unity gain, output on the diode side")
    x, y = g.at(1, 5)
    sh.mos("MF4", PL, x, y, "mf", "mf", "vdd", "vdd", 4, 0.5, 1, "20 uA mirror load")
    x, y = g.at(2, 5)
    sh.mos("MF5", PL, x, y, "dump", "mf", "vdd", "vdd", 4, 0.5, 1, None)
    x, y = g.at(3, 4)
    sh.cap("C2", x, y, "dump", "vss", 10, 10, "0.2 pF")

    sh.text(-20, 1080, "CF BRIDGE")
    x, y = g.at(0, 6)
    sh.cap("CF1", x, y, "fx", "fy", 22.2, 22.2, "1 pF half, anti-parallel with CF2 so plate parasitics match")
    x, y = g.at(1, 6)
    sh.cap("CF2", x, y, "fy", "fx", 22.2, 22.2, None)
    bridge = [
        ("MW1", "MW2", "fx", "vg", "p0", "p0b"),
        ("MW3", "MW4", "fy", "out", "p0", "p0b"),
        ("MW5", "MW6", "fx", "out", "p1", "p1b"),
        ("MW7", "MW8", "fy", "vg", "p1", "p1b"),
    ]
    for k, (mn, mp, a, b, gn, gp) in enumerate(bridge):
        x, y = g.at(k, 7)
        sh.mos(mn, NL, x, y, a, gn, b, "vss", 4, 0.15, 1,
               "lvt gates, mid-rail signal at 1.62 V" if k == 0 else None)
        sh.mos(mp, PL, x, y + 100, a, gp, b, "vdd", 4, 0.35, 1, "lvt PMOS half, min L for lvt" if k == 0 else None)

    sh.text(-20, 1580, "RESET, HOLD AND SAMPLE")
    sw = [
        ("MW9", "MW10", "vg", "out", "rst", "rstb", 2, "reset across Cf"),
        ("MW11", "MW12", "in", "vg", "holdb", "hold", 2, "integrate"),
        ("MW13", "MW14", "in", "dump", "hold", "holdb", 2, "dump"),
        ("MW15", "MW16", "out", "sample", "smp", "smpb", 4, "settles Cs from any start in half a slot"),
    ]
    for k, (mn, mp, a, b, gn, gp, w, note) in enumerate(sw):
        x, y = g.at(k, 9)
        sh.mos(mn, NL, x, y, a, gn, b, "vss", w, 0.15, 1, note)
        sh.mos(mp, PL, x, y + 100, a, gp, b, "vdd", w, 0.35, 1, "PMOS half, matches its NMOS")
    x, y = g.at(4, 9)
    sh.cap("CS", x, y, "sample", "vss", 22.2, 22.2, "1 pF sample, kickback and injection stay small")

    sh.text(-20, 1980, "CONTROL")
    lg = Logic(sh, Grid(0, 2100), "MLN", "MLP")
    lg.inv(0, 0, "rst", "rstb", note="minimum logic")
    lg.inv(1, 0, "hold", "holdb")
    lg.inv(2, 0, "smp", "smpb")
    lg.inv(3, 0, "cf", "cfb")
    sh.text(-20, 2380, "NON-OVERLAP FOR THE BRIDGE")
    lg.nor2(0, 2, "cf", "p1", "n0", "mn0", note="bridge halves never both on, a short would reset Cf")
    lg.inv(1, 2, "n0", "p0b", wn=1, wp=2)
    lg.inv(2, 2, "p0b", "p0", wn=1, wp=2)
    lg.nor2(3, 2, "cfb", "p0", "n1", "mn1")
    lg.inv(4, 2, "n1", "p1b", wn=1, wp=2)
    lg.inv(5, 2, "p1b", "p1", wn=1, wp=2)
    sh.write(OUT / "integrator.sch", "detector_cells.py")


def comparator():
    sh = Sheet()
    sh.pins([("io", "vdd"), ("io", "vss"), ("i", "strobe"), ("i", "inp"), ("i", "inn"), ("o", "cmp")])
    g = Grid(0, 0)

    sh.text(-20, -120, "TRACK AND HOLD ON INN")
    x, y = g.at(0, 0)
    sh.mos("MT1", NL, x, y, "inn", "strobeb", "hn", "vss", 4, 0.15, 1, "same switch as the sample switch, so injection matches")
    sh.mos("MT2", PL, x, y + 100, "inn", "strobe", "hn", "vdd", 4, 0.35, 1, "PMOS half, matches the sample switch")
    x, y = g.at(1, 0)
    sh.cap("CH", x, y, "hn", "vss", 22.2, 22.2, "1 pF, equal to the sample cap so kickback is common mode")

    sh.text(-20, 280, "STRONGARM")
    x, y = g.at(0, 2)
    sh.mos("M1", N, x, y, "tail", "clk", "vss", "vss", 4, 0.15, 2, "tail switch")
    x, y = g.at(1, 2)
    sh.mos("M2", N, x, y, "di1", "inp", "tail", "vss", 16, 1, 8, "16/1, pair sigma 1.2 mV")
    x, y = g.at(2, 2)
    sh.mos("M3", N, x, y, "di2", "hn", "tail", "vss", 16, 1, 8, None)
    x, y = g.at(1, 3)
    sh.mos("M4", N, x, y, "o1", "o2", "di1", "vss", 2, 0.3, 1, "latch, L 0.3 to cut its offset")
    x, y = g.at(2, 3)
    sh.mos("M5", N, x, y, "o2", "o1", "di2", "vss", 2, 0.3, 1, None)
    x, y = g.at(1, 4)
    sh.mos("M6", P, x, y, "o1", "o2", "vdd", "vdd", 2, 0.15, 1, "latch pull-up")
    x, y = g.at(2, 4)
    sh.mos("M7", P, x, y, "o2", "o1", "vdd", "vdd", 2, 0.15, 1, None)
    pre = [("M8", "o1"), ("M9", "o2"), ("M10", "di1"), ("M11", "di2")]
    for k, (name, d) in enumerate(pre):
        x, y = g.at(k, 5)
        sh.mos(name, P, x, y, d, "clk", "vdd", "vdd", 1, 0.15, 1, "precharge" if k == 0 else None)

    sh.text(-20, 1080, "CLOCK DELAY AND SR LATCH")
    lg = Logic(sh, Grid(0, 1200), "ML", "MK")
    lg.inv(0, 0, "strobe", "strobeb", note="hold opens before the tail fires")
    lg.inv(1, 0, "strobeb", "c2")
    lg.inv(2, 0, "c2", "c3")
    lg.inv(3, 0, "c3", "clk", wn=1, wp=2)
    lg.nand2(0, 2, "o1", "qb", "q", "mq", note="holds cmp between strobes")
    lg.nand2(2, 2, "o2", "q", "qb", "mqb")
    lg.inv(4, 2, "q", "cmpb")
    lg.inv(5, 2, "cmpb", "cmp", wn=1, wp=2, note="drives the logic input")
    sh.write(OUT / "comparator.sch", "detector_cells.py")


if __name__ == "__main__":
    squarer()
    integrator()
    comparator()
