"""dickson schematic"""

import sys

from sheet import Sheet

def build(path, n=24, cw=29, cl=29, units=2, dw=10, dl=0.5):
    s = Sheet()
    for i, p in enumerate(["vin", "ph1", "ph2", "vout", "vss"] + ["n%d" % k for k in range(1, n + 1)]):
        s.port("iopin", p, -400, -600 + 40 * i)
    dnx = 5.66
    dny = 15.26
    area = round(dnx * dny, 3)
    perim = round(2 * (dnx + dny), 3)
    s.text("Each p-well and deep n-well is tied to its diode's gate-drain node. A tie to the cathode forward-biases the p-well to drain junction while the stage blocks.", -400, -800)
    s.text("The p-well to deep n-well diode (diode_pw2dn) is shorted by that tie and is left out.", -400, -760)
    s.text("Deep n-well %gx%g um per diode (%g um2, %g um perimeter), as drawn in layout/dickson.tcl." % (dnx, dny, area, perim), -400, -720)
    s.text("Magic extracts the deep n-well as capacitance and no diode, so the diodes are left out of the LVS netlist (lvs_ignore=open).", -400, -680)
    s.text("Each stage capacitor is %d MIM units of %gx%g um, the units that the layout draws, since the kit's generator stops at 30 um." % (units, cw, cl), -400, -640)
    for k in range(1, n + 2):
        a = "vin" if k == 1 else "n%d" % (k - 1)
        c = "n%d" % k if k <= n else "vout"
        x = 300 * k
        why = "isolation, same as the stages" if k == n + 1 else "drop vs. Cs at ss 0 C peak current"
        s.fet("nfet", "M%d" % k, x, 0, a, a, c, a, dw, dl, why)
        s.diode("D%d" % k, x + 100, -250, "vss", a, "model__parasitic__diode_ps2dn", area, perim, "deep n-well %gx%g um" % (dnx, dny),
                extra="lvs_ignore=open")
        if k <= n:
            for u in range(units):
                s.cap("C%d%s" % (k, "abcdefgh"[u]), x + 100 + 60 * u, 250, c, "ph1" if k % 2 else "ph2", cw, cl,
                      "gain vs. 110 mV step at ff" if k == 1 else "stage %d" % k)
    s.write(path, "xschem/generate/dickson.py")

if __name__ == "__main__":
    args = [float(a) for a in sys.argv[2:]]
    kw = dict(zip(["n", "cw", "cl", "units", "dw", "dl"], args))
    for key in ("n", "units"):
        if key in kw:
            kw[key] = int(kw[key])
    build(sys.argv[1], **kw)
