"""pg_detector schematic"""

import sys

from sheet import Sheet

# res_high_po at W = 0.35 um, from the kit's model
RES_W = 0.35
RES_WEFF = 0.3261
RES_HEAD = 717.0
RES_SHEET = 325.0

# matched units of the comparison
NUNIT = (2.5, 2.5)
PUNIT = (4, 4)


def res_length(ohms):
    return round((ohms - RES_HEAD) / (RES_SHEET / RES_WEFF) - 0.247, 1)


def cap_side(picofarads):
    return round((picofarads * 1e3 / 2.0) ** 0.5, 1)


def taps(v0, gain, centre, step):
    """Resistance below each tap for equal threshold steps, from a fit of vout - v0 = gain / R."""
    return [gain / (centre + (code - 8) * step - v0) for code in range(16)]


def build(path, v0=0.639, gain=0.585e6, centre=1.694, step=0.025, total=5.6e6, segment=0.5e6,
          ctop=0.18, hyst=5, sink=2, valid_pl=8, valid_nl=16, valid_coupling=0.15):
    s = Sheet()
    ports = [("iopin", "vout"), ("iopin", "vss"), ("ipin", "pgtrim3"), ("ipin", "pgtrim2"),
             ("ipin", "pgtrim1"), ("ipin", "pgtrim0"), ("opin", "pg")]
    for i, (kind, name) in enumerate(ports):
        s.port(kind, name, -400, -400 + 40 * i)
    s.text("One string carries the bias: diode MPT, the res_high_po ladder and foot diode MF. The ladder current sets every other current through mirrors.", -400, -860)
    s.text("MC (four units in series) against MF (four in parallel) at eight times the density trips when the tap sits dV = n VT ln 8 above the foot, which is PTAT.", -400, -820)
    s.text("The threshold is Vsg(MPT) + Vgs(MF) (CTAT) plus dV over the tap fraction. Code 15 selects the lowest tap and gives the highest threshold.", -400, -780)

    # Place the ladder
    below = taps(v0, gain, centre, step)
    upper = total - below[0]
    count = max(1, round(upper / segment))
    nets = ["a"] + ["u%d" % k for k in range(1, count)] + ["t0"]
    for k in range(count):
        s.res("RU%d" % (k + 1), 120 * k, -1200, nets[k], nets[k + 1], "vss", RES_W,
              res_length(upper / count), "upper leg, ladder about 0.2 uA at 1.7 V" if k == 0 else "segment")
    x = 120 * count
    for k in range(15):
        s.res("RS%d" % (k + 1), x + 120 * k, -1200, "t%d" % k, "t%d" % (k + 1), "vss",
              RES_W, res_length(below[k] - below[k + 1]), "graded for equal %g mV steps" % (step * 1e3) if k == 0 else "step")
    x += 120 * 15
    s.res("RB", x, -1200, "t15", "f", "vss", RES_W, res_length(below[15]), "code 15 tap")

    # Diodes at both ends of the string
    for k in range(2):
        s.fet("pfet", "MPT%d" % k, 150 * k, -1600, "a", "a", "vout", "vout", PUNIT[0], PUNIT[1],
              "two units, weak inversion, CTAT" if k == 0 else "unit")
    for k in range(4):
        s.fet("nfet", "MF%d" % k, x + 150 + 150 * k, -1000, "f", "f", "vss", "vss", NUNIT[0], NUNIT[1],
              "four units in parallel, 25 um2 for matching" if k == 0 else "unit")

    # Speed up the tap
    # CT feeds the ramp current of vout into the tap section, so the tap keeps pace with
    # vout despite the megohm ladder and the gate of MC.
    if ctop > 0:
        side = cap_side(ctop)
        s.cap("CT", 0, -1400, "vout", "t0", side, side, "sized on the 1 V/us ramp at ff 70 C")

    # Compare the tap with the foot
    chain = ["x", "c1", "c2", "c3", "vss"]
    for k in range(4):
        s.fet("nfet", "MC%d" % k, 0, -200 + 150 * k, chain[k], "sense", chain[k + 1], "vss",
              NUNIT[0], NUNIT[1], "four units in series, a quarter of the unit's W/L" if k == 0 else "unit")
    s.fet("pfet", "MPL", 300, -600, "x", "a", "vout", "vout", PUNIT[0], PUNIT[1],
          "half of MPT, matched unit")

    # Add load below the threshold
    chain = ["vout"] + ["h%d" % k for k in range(1, hyst)] + ["h"]
    for k in range(hyst):
        s.fet("pfet", "MPH%d" % k, 600 + 150 * k, -800, chain[k + 1], "a", chain[k], "vout", 0.42, 1.75,
              "%d in series, about 7%% of MPL" % hyst if k == 0 else "unit")
    s.fet("pfet", "MPS", 600, -600, "x", "y", "h", "vout", 0.42, 0.5,
          "opens when y rises, a fast loop that leaves out the pg load", model="pfet_01v8")

    # Invert the trim bits
    for bit in range(4):
        x = 300 * bit
        name = "pgtrim%d" % bit
        s.fet("pfet", "MPB%d" % bit, x, -2000, name + "b", name, "vout", "vout", 0.42, 0.5,
              "static, regular Vt for leakage at ff 70 C", model="pfet_01v8")
        s.fet("nfet", "MNB%d" % bit, x, -1800, name + "b", name, "vss", "vss", 0.42, 0.5,
              "static, regular Vt for leakage at ff 70 C", model="nfet_01v8")

    # Select the tap with a binary nfet tree
    level_in = ["t%d" % k for k in range(16)]
    x = 0
    for bit in range(4):
        level_out = ["m%d_%d" % (bit, j) for j in range(len(level_in) // 2)] if bit < 3 else ["sense"]
        for j, out in enumerate(level_out):
            for side, (tap, gate) in enumerate(((level_in[2 * j], "pgtrim%db" % bit),
                                                (level_in[2 * j + 1], "pgtrim%d" % bit))):
                s.fet("nfet", "MX%d_%d_%d" % (bit, j, side), x, -2400, out, gate, tap, "vss",
                      0.42, 0.5, "taps sit near 0.4 V, where only an nfet conducts" if x == 0 else "pass",
                      model="nfet_01v8")
                x += 150
        level_in = level_out

    # Second stage: pfet on x against a mirrored sink
    s.fet("pfet", "MPI1", 0, -700, "y", "x", "vout", "vout", 0.42, 1,
          "turns on once x falls below a")
    chain = ["y"] + ["s%d" % k for k in range(1, sink)] + ["vss"]
    for k in range(sink):
        s.fet("nfet", "MNS%d" % k, 150 * k, -500, chain[k], "f", chain[k + 1], "vss", NUNIT[0], NUNIT[1],
              "MF units in series, an eighth of the ladder current" if k == 0 else "unit")

    # Buffer to pg
    # Low-Vt pull-up in MPI2 and pull-down in MNI3 win the race against MPI3 below 0.6 V
    inverters = [("2", "y", "pgb", 0.42, 2, 0.42, 2, "long L limits crowbar while y slews", "pfet_01v8_lvt", "nfet_01v8"),
                 ("3", "pgb", "pg", 1, 0.5, 0.42, 0.5, "drives 30 fF", "pfet_01v8", "nfet_01v8_lvt")]
    for k, (tag, a, y, wp, lp, wn, ln, why, pmodel, nmodel) in enumerate(inverters):
        x = 300 * (k + 2)
        s.fet("pfet", "MPI" + tag, x, -700, y, a, "vout", "vout", wp, lp, why, model=pmodel)
        s.fet("nfet", "MNI" + tag, x + 400, -500, y, a, "vss", "vss", wn, ln, why, model=nmodel)

    # Hold pg low until the detector is valid
    # Below about 1 V the output stage cannot drive pg, and the tap tree is off, so sense
    # keeps whatever charge a collapse of vout left on it and x can sit low. pg could then
    # follow vout or keep a mid-level. hold compares a mirror of MPT with a regular-Vt nfet
    # on a, which only wins once a clears its threshold. Below that, in any state, hold
    # follows vout, ties sense to the foot (where the comparator reads below its trip) and
    # pulls y and pg to vss.
    s.fet("pfet", "MPV", 0, -2800, "hold", "a", "vout", "vout", 0.42, valid_pl,
          "mirror of MPT, about a fortieth of the ladder current")
    s.fet("nfet", "MNV", 150, -2800, "hold", "a", "vss", "vss", 0.42, valid_nl,
          "regular Vt, long: outruns MPV once a is above its threshold", model="nfet_01v8")
    x = 300
    if valid_coupling > 0:
        side = cap_side(valid_coupling)
        s.cap("CH", x, -2800, "vout", "hold", side, side, "carries hold up on a fast climb, ahead of MNV")
    s.fet("nfet", "MNR", x + 150, -2800, "sense", "hold", "f", "vss", 0.42, 0.5,
          "sense near its working level, so the tap recovers at once when hold falls")
    s.fet("nfet", "MNY", x + 300, -2800, "y", "hold", "vss", "vss", 0.84, 0.5,
          "outruns MPI1 at any vout, so y and the hysteresis reset")
    s.fet("nfet", "MNP", x + 450, -2800, "pg", "hold", "vss", "vss", 0.84, 0.5,
          "outruns MPI3, whose gate may be left low, down to 0.3 V")

    # Discharge pg when vout collapses
    # Below the threshold of MPI3 no device on vout can pull pg down, so a fast collapse
    # leaves pg near 0.4 V at ss 0 C, above half of vin, with the ring stopped. MND, a wide
    # diode from pg into vout, carries pg further down on its subthreshold tail.
    s.fet("nfet", "MND", x + 600, -2800, "pg", "pg", "vout", "vss", 5, 0.5,
          "wide for its subthreshold current; off while pg is at or below vout")

    s.write(path, "xschem/generate/pg_detector.py")


if __name__ == "__main__":
    build(sys.argv[1])
