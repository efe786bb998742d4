"""ring_osc schematic"""

import sys

from sheet import Sheet

LRING = 0.35
LQUIET = 1
LOUT = 0.5


def build(path, stages=3, ratio=8, nunit=(1.5, 8), cunit=(8, 2), punit=(3, 12), core=(6, 16),
          copy=(9, 9), side=(6, 6), fixed_units=28, segments=(3, 3, 3, 4, 4, 4, 5), rlength=11.85, restorer=(0.42, 0.42),
          switches=(1, 2), track_u=(4.5, 1), track_d=(3, 1), kick=(2, 0.5), sense=(1, 1), weak=(0.42, 20),
          trim_switch=5, output=(1.5, 0.5)):
    s = Sheet()
    ports = [("iopin", "vin"), ("iopin", "vss"), ("ipin", "pg"), ("ipin", "tmode"),
             ("ipin", "ftrim2"), ("ipin", "ftrim1"), ("ipin", "ftrim0"), ("opin", "clk_int")]
    for i, (kind, name) in enumerate(ports):
        s.port(kind, name, -400, -400 + 40 * i)
    ncore, pcore = core
    nside, pside = side
    s.text("Bias is a beta multiplier in weak inversion, I = n UT ln(%d) / R, so it runs while the ring is stopped." % ratio, -400, -920)
    s.text("nb biases the n starve devices directly (%d units each, as MNd). MNr copies nb into the p diode pr," % nside, -400, -880)
    s.text("whose units the p starve devices repeat, so both sides carry the same current from one reference.", -400, -840)
    s.text("Each stage steers its two starve currents, to the ring node or away (MPx, MNx), so u and d never leave", -400, -800)
    s.text("saturation and a switch-over moves no charge into the ring node. The two inverters after it square the ramp.", -400, -760)
    s.text("Once past the trip, MPsp and MNsp snap the node to its rail, so a ramp always starts from a rail and", -400, -720)
    s.text("the ring cannot settle in its three-edge mode. MNu and MPt load u and d, which follow the node before the trip.", -400, -680)
    s.text("Trim grounds one tap of the core resistor's ladder through a tree of switches, a step of 7 to 10 %%.", -400, -640)
    s.text("Start-up: ke sits high from the input step and MNkick pulls pb until nb rises and MNsn takes ke down.", -400, -600)
    s.text("pg reaches nfet gates only. A pfet gate at pg would draw drain leakage (GIDL) with pg above vin.", -400, -560)
    s.text("The loop NAND holds r0 high while pg is high and tmode is low, so clk_int rests low. The dump gates", -400, -520)
    s.text("turn off with run, so a stopped ring draws only the bias. run follows a falling runr only while", -400, -480)
    s.text("the NAND input is low, when r0 is already rising and no phase is cut short.", -400, -440)

    grid = {"x": 0, "y": 0}

    def place():
        grid["x"] += 220
        if grid["x"] > 6000:
            grid["x"] = 220
            grid["y"] += 500
        return grid["x"], grid["y"]

    def fet(kind, name, d, g, src, b, w, l, why):
        x, y = place()
        s.fet(kind, name, x, y, d, g, src, b, w, l, why)

    # Bias core
    wn, ln = nunit
    wc, lc = cunit
    wp, lp = punit
    nrep, prep = copy
    for k in range(ncore):
        fet("nfet", "MNd%d" % k, "nb", "nb", "vss", "vss", wn, ln, "n diode unit %d, 72 um2 with the stage units for 0.7 mV" % (k + 1))
    for k in range(ratio * ncore):
        fet("nfet", "MNk%d" % k, "pb", "nb", "rs0", "vss", wn, ln, "pair unit %d, %dx the diode sets ln K" % (k + 1, ratio))
    for k in range(pcore):
        fet("pfet", "MPd%d" % k, "pb", "pb", "vin", "vin", wc, lc, "core p unit %d, W/L 64 in all for headroom at ss 0 C" % (k + 1))
    for k in range(pcore):
        fet("pfet", "MPm%d" % k, "nb", "pb", "vin", "vin", wc, lc, "mirror unit %d, 256 um2, its ratio error reaches every stage in full" % (k + 1))

    # p side reference
    for k in range(nrep):
        fet("nfet", "MNr%d" % k, "pr", "nb", "vss", "vss", wn, ln, "copy unit %d of nb, 1.5x the core current" % (k + 1))
    for k in range(prep):
        fet("pfet", "MPr%d" % k, "pr", "pr", "vin", "vin", wp, lp, "p diode unit %d, 324 um2 against the stage units" % (k + 1))

    # Core resistor, fixed units then the trim ladder's segments
    taps = [fixed_units]
    for size in segments:
        taps.append(taps[-1] + size)
    units = taps[-1]
    for k in range(units):
        x, y = place()
        top = "rs%d" % k
        bottom = "rs%d" % (k + 1)
        role = "fixed unit %d" % (k + 1) if k < fixed_units else "ladder unit %d" % (k - fixed_units + 1)
        s.res("R%d" % k, x, y, top, bottom, "vss", 1, rlength, "sets core current, %s" % role)

    # Tap tree: code c grounds tap c, so the resistor is taps[7 - c] units
    for bit in range(3):
        fet("pfet", "MPtb%d" % bit, "ftrim%d_b" % bit, "ftrim%d" % bit, "vin", "vin", 0.42, LQUIET, "static, long L for leakage")
        fet("nfet", "MNtb%d" % bit, "ftrim%d_b" % bit, "ftrim%d" % bit, "vss", "vss", 0.42, LRING, "static")
    level = {code: "rs%d" % taps[7 - code] for code in range(8)}
    for bit in range(3):
        merged = {}
        for code, node in level.items():
            group = code >> 1
            out = "vss" if bit == 2 else "tt%d_%d" % (bit, group)
            gate = "ftrim%d" % bit if code & 1 else "ftrim%d_b" % bit
            fet("nfet", "MNtt%d_%d" % (bit, code), node, gate, out, "vss", trim_switch, LRING,
                "tap tree level %d, its on resistance a fraction of one unit" % bit)
            merged[group] = out
        level = merged

    # Start-up
    wk, lk = kick
    ww, lw = weak
    fet("pfet", "MPw0", "wm", "vss", "vin", "vin", ww, lw, "weak pull-up, stacked, tens of nA")
    fet("pfet", "MPw1", "ke", "vss", "wm", "vin", ww, lw, "weak pull-up, stacked, tens of nA")
    fet("nfet", "MNsn", "ke", "nb", "vss", "vss", sense[0], sense[1], "outruns the pull-up once nb rises")
    fet("nfet", "MNkick", "pb", "ke", "vss", "vss", wk, lk, "pulls pb while ke is high, wide enough to start ss at 0.55 V")

    # Run enable
    fet("pfet", "MPtm", "tmb", "tmode", "vin", "vin", 0.42, LQUIET, "static, long L for leakage")
    fet("nfet", "MNtm", "tmb", "tmode", "vss", "vss", 0.42, LRING, "static mode")
    fet("pfet", "MPrun", "runa", "pr", "vin", "vin", 0.42, 1, "pull-up limited by pr, no pg on a pfet gate")
    fet("nfet", "MNrun1", "runa", "pg", "xrun", "vss", 0.42, LRING, "pg gate only")
    fet("nfet", "MNrun2", "xrun", "tmb", "vss", "vss", 0.42, LRING, "tmode overrides pg")
    fet("pfet", "MPrb", "runb", "runa", "vin", "vin", 0.42, LQUIET, "long L for leakage")
    fet("nfet", "MNrb", "runb", "runa", "vss", "vss", 0.42, LRING, "squares the slow runa edge")
    fet("pfet", "MPrr", "runr", "runb", "vin", "vin", 0.42, LQUIET, "long L for leakage")
    fet("nfet", "MNrr", "runr", "runb", "vss", "vss", 0.42, LRING, "min size")

    # Stop only while the NAND input is low, so r0 is already high and no phase is cut short
    last = "bb%d" % (stages - 1)
    fet("pfet", "MPsa", "sx", "runr", "vin", "vin", 0.42, LQUIET, "hold latch, long L for leakage")
    fet("pfet", "MPsb", "hold", last, "sx", "vin", 0.42, LRING, "light load on the ring node")
    fet("pfet", "MPsc", "hold", "run", "sx", "vin", 0.42, LQUIET, "hold latch, long L for leakage")
    fet("nfet", "MNsa", "hold", "runr", "vss", "vss", 0.42, LRING, "hold latch")
    fet("nfet", "MNsb", "hold", last, "sy", "vss", 0.42, LRING, "light load on the ring node")
    fet("nfet", "MNsc", "sy", "run", "vss", "vss", 0.42, LRING, "hold latch")
    fet("pfet", "MPsr", "run", "hold", "vin", "vin", 1, LQUIET, "drives NAND gates")
    fet("nfet", "MNsr", "run", "hold", "vss", "vss", 0.42, LRING, "drives NAND gates")

    # Ring, three current-steering stages, each followed by two inverters
    wpi, wni = switches
    wpr, wnr = restorer
    for k in range(stages):
        a = "bb%d" % (k - 1) if k else last
        y = "r%d" % k
        for u in range(pside):
            fet("pfet", "MPs%d_%d" % (k, u), "u%d" % k, "pr", "vin", "vin", wp, lp, "p starve unit %d, 2/3 of pr, as the n side" % (u + 1))
        fet("pfet", "MPi%d" % k, y, a, "u%d" % k, "vin", wpi, LRING, "steers the p current to the ring node")
        for u in range(nside):
            fet("nfet", "MNs%d_%d" % (k, u), "d%d" % k, "nb", "vss", "vss", wn, ln, "n starve unit %d, 1:1 with nb" % (u + 1))
        if k == 0:
            fet("pfet", "MPh0", y, "run", "u0", "vin", wpi, LRING, "holds r0 high while stopped")
            fet("nfet", "MNi0", y, a, "x0", "vss", 2 * wni, LRING, "ring, stacked so doubled")
            fet("nfet", "MNh0", "x0", "run", "d0", "vss", 2 * wni, LRING, "run, stacked so doubled")
        else:
            fet("nfet", "MNi%d" % k, y, a, "d%d" % k, "vss", wni, LRING, "steers the n current from the ring node")
        fet("pfet", "MPx%d" % k, "vss", "gp%d" % k, "u%d" % k, "vin", wpi, LRING, "steers the p current away, as MPi%d" % k)
        fet("nfet", "MNx%d" % k, "vin", "gn%d" % k, "d%d" % k, "vss", wni, LRING, "steers the n current away, as MNi%d" % k)

        # Dump gates, one gate later than the input and off while stopped
        fet("pfet", "MPgp%d_a" % k, "gp%d" % k, a, "vin", "vin", 0.42, LRING, "dump gate")
        fet("pfet", "MPgp%d_b" % k, "gp%d" % k, "run", "vin", "vin", 0.42, LRING, "dump gate")
        fet("nfet", "MNgp%d_a" % k, "gp%d" % k, a, "gq%d" % k, "vss", 0.42, LRING, "dump gate")
        fet("nfet", "MNgp%d_b" % k, "gq%d" % k, "run", "vss", "vss", 0.42, LRING, "dump gate")
        fet("pfet", "MPgn%d_a" % k, "gm%d" % k, a, "vin", "vin", 0.42, LRING, "dump gate")
        fet("pfet", "MPgn%d_b" % k, "gn%d" % k, "hold", "gm%d" % k, "vin", 0.42, LRING, "dump gate")
        fet("nfet", "MNgn%d_a" % k, "gn%d" % k, a, "vss", "vss", 0.42, LRING, "dump gate")
        fet("nfet", "MNgn%d_b" % k, "gn%d" % k, "hold", "vss", "vss", 0.42, LRING, "dump gate")
        fet("pfet", "MPsp%d" % k, "sp%d" % k, "b%d" % k, "vin", "vin", 0.42, LRING, "snaps the node high once past the trip")
        fet("pfet", "MPsq%d" % k, y, a, "sp%d" % k, "vin", 0.42, LRING, "releases the snap when the input turns")
        fet("nfet", "MNsq%d" % k, y, a, "sn%d" % k, "vss", 0.42, LRING, "releases the snap when the input turns")
        fet("nfet", "MNsp%d" % k, "sn%d" % k, "b%d" % k, "vss", "vss", 0.42, LRING, "snaps the node low once past the trip")
        fet("nfet", "MNu%d" % k, "vss", "u%d" % k, "vss", "vss", track_u[0], track_u[1], "u charge, slows ff and speeds ss, 4.5 um2 brings them within 1.35")
        fet("pfet", "MPt%d" % k, "vin", "d%d" % k, "vin", "vin", track_d[0], track_d[1], "d charge, slows the ramp where switches are fast")
        fet("pfet", "MPb%d" % k, "b%d" % k, y, "vin", "vin", wpr, LRING, "squares the ramp, small for crowbar")
        fet("nfet", "MNb%d" % k, "b%d" % k, y, "vss", "vss", wnr, LRING, "squares the ramp, small for crowbar")
        fet("pfet", "MPbb%d" % k, "bb%d" % k, "b%d" % k, "vin", "vin", wpr, LRING, "second inverter, sharp edge")
        fet("nfet", "MNbb%d" % k, "bb%d" % k, "b%d" % k, "vss", "vss", wnr, LRING, "second inverter, sharp edge")

    # Output buffer
    fet("pfet", "MPo1", "ob", "b0", "vin", "vin", 0.42, LOUT, "small, L 0.5 for leakage")
    fet("nfet", "MNo1", "ob", "b0", "vss", "vss", 0.42, LRING, "small")
    fet("pfet", "MPo2", "clk_int", "ob", "vin", "vin", output[0], LOUT, "mux and 20 fF clk, L 0.5 for leakage")
    fet("nfet", "MNo2", "clk_int", "ob", "vss", "vss", output[1], LRING, "mux and 20 fF clk")
    s.write(path, "xschem/generate/ring_osc.py")


if __name__ == "__main__":
    build(sys.argv[1])
