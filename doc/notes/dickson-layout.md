# Dickson chain layout

![The drawn chain, vin on the left, ph1 bus at the top](../dickson_layout.png)

The chain is drawn by layout/dickson.tcl, which Magic runs in batch from `make layout` and which writes build/layout/dickson.gds. The script places the kit's device generators and draws its own straight wires. Each of the 25 diodes (24 stages and the output isolation device) is an nfet_01v8_lvt of W = 10 um, L = 0.5 um in its own deep n-well island. Its two 29 x 29 um cap_mim_m3_1 units stand above it, and the same drawing is stepped along the row at a pitch of 32.2 um. `make lvs` writes the netlist that LVS compares, which leaves out the deep n-well diodes, and `make picture` draws the picture above from the GDS.

| item | drawn |
|---|---|
| island | deep n-well 5.66 x 15.26 um inside an n-well ring with its n-tap |
| well strap | one metal1 frame over the ring tap and the p-well tap, joined to the gate-drain node at one point by `well_strap` |
| stage capacitor | two MIM units, metal3 bottom plate on the phase, top plate contact and its metal4 only in a 1.15 um strip down the middle of each unit (generator option ccov 4), strapped on metal4 down to the stage node on metal2 |
| MIM spacing | 1.6 um between the units of a stage, 3.2 um between stages (opposite phases) |
| phase buses | both metal3, 3 um wide and 786 um long, 1.6 um from the nearest MIM; ph1 above the capacitor row, ph2 below it over the diode islands |
| size | 786.3 x 77.7 um, 61,119 um2, of which the MIM units are 40,368 um2 (66 %) |

The pitch is close to the least that the rules allow, because the generator's metal3 bottom plate and its metal4 contact column reach beyond the MIM, and a MIM must keep 1.34 um from the next stage's plate. Running ph2 over the islands saved 8 um of height (61,888 um2 for the 22 stages before).

Because the well strap takes the net as its only argument, a strap on the wrong node moves the p-well with it, and LVS reports the device's body on that node.

## Ports

Every port is labelled on metal in the top cell.

| port | layer | function |
|---|---|---|
| vin | metal2 | anode of the first diode |
| ph1, ph2 | metal3 | phase buses, odd stages on ph1 and even stages on ph2 |
| vout | metal2 | cathode of the isolation device |
| vss | metal1 | the one substrate tap |
| n1 to n24 | metal2 | stage nodes |

## Extracted capacitance

The figures below come from `signoff extract signoff/dickson.toml dickson` (build/extracted/dickson.spice, capacitance only) of the 24-stage drawing.

| node | to vss | to neighbouring nodes | to the other phase | total Cs from wiring | to its own phase |
|---|---|---|---|---|---|
| odd nodes n1 to n23 | 19.1 fF | 8.9 fF | 4.7 fF | 32.6 fF | 13.9 fF |
| even nodes n2 to n22 | 19.0 fF | 8.9 fF | 1.1 fF | 29.0 fF | 17.5 fF |
| n24 | 19.0 fF | 8.8 fF | 0.0 fF | 27.9 fF | 15.9 fF |

The capacitance to vss contains the area term of the deep n-well junction (10.4 fF), which Magic extracts as capacitance at 0.12 fF/um2 instead of as a diode, and without the sidewall. Every simulation of the extraction therefore carries the kit's deep n-well diode beside each island, with the drawn perimeter and a token area (see the note Deep n-well sidewall and MIM metal4 in the extracted chain). At ss, 0 C and 1.28 V that sidewall is 31.5 fF an island.

The capacitance from each stage node to its own phase lies between the top and bottom plate metals of the stage capacitor. Of it, about 14 fF is metal4 of the contact strip over the metal3 plate, which Magic counts although the kit's MIM model already holds it. That remainder is 0.4 % of C and is not in the sizing figures below, which take C from the MIM model. Before the strip, the generator's full metal4 plate gave 149 to 153 fF here (C 3.96 pF instead of 3.81 pF with high capacitors, and 3.15 instead of 3.00 pF with low ones).

The odd nodes carry more capacitance to the other phase because the ph2 bus passes over their diodes, and a coupling to the opposite phase counts twice in the phase-to-node gain. High and low capacitors give the same Cs. C is 3.81 pF with high capacitors and 3.00 pF with low ones (`make sizing`).

Each phase sees 389 fF (ph1) or 375 fF (ph2) to vss and 109 fF to the other phase, besides its twelve stage capacitors. spice/coldstart.spice keeps only the 55 fF of the route from the clock driver to the chain.

## Pump current

pump_current is judged by benches/pump.sp, in which the clock driver's schematic drives the extracted chain from a 6 MHz clock with 2 ns edges through 200 ohm. The input is 0.70 V behind 10 ohm and vout is held at 1.85 V. The stage nodes start on a staircase and the current is averaged over 24 clock cycles from 76 to 80 us, after the nodes have settled.

| corner | pump_current | margin over 1.65 uA |
|---|---|---|
| tt, 27 C | 5.04 uA | 205 % |
| ss, 0 C, high R and C | 3.88 uA | 135 % |
| ff, 70 C, low R and C | 5.54 uA | 236 % |
| ss_caplow, 0 C, low R and C | 3.43 uA | 108 % |

All figures are from the extracted layout of the 24-stage chain with the deep n-well sidewall beside it, at 0.70 V, from `signoff run signoff/dickson.toml` on commit a081f64, which ended with SIGNOFF PASS (DRC, LVS, extraction, pump_current and the layout fault). The last two windows differ by at most 0.06 % at every corner. On the 22-stage chain the same run gave 4.96, 3.88, 5.45 and 3.40 uA with the sidewall and the metal4 strip, and 5.18, 4.02, 5.70 and 3.57 uA before either (ss_caplow checked again with `signoff sim` before the change, 3.574 uA).

## Sizing bench on the drawn chain

`make sizing` runs the sizing bench on the extraction, with the sidewall beside it, at ss and at ss_caplow. The note Dickson stage count gives its figures. At ss_caplow the 24 stages have Cs 116.6 fF with the kit's diode at the drawn area beside each island (80.4 fF from the extraction alone; 112.1 fF with the first cut's token-area diodes, which count the sidewall only), C 3.005 pF and a margin by the equation of 26.1 % (25.7 % with the token area). `python3 scripts/sizing.py --corner ss --chain build/spice/dickson.spice` runs the same bench on the schematic chain, whose diodes carry their full area and perimeter, so nothing is added there.

## In the whole circuit

siccoldstart.toml gives the chain its layout key, so startup, regulation and the other whole-circuit benches simulate the extraction, and every bench deck carries the sidewall beside it. The figures below are from `signoff sim` at ss with the extracted chain and the other blocks as schematics.

| run | chain | figures |
|---|---|---|
| `signoff sim signoff/siccoldstart.toml startup --corner ss --at vdd=0.70` | 22 stages, before the sidewall and the metal4 strip | t_pg_us 24.51, vout_at_pg_v 1.766, vout_after_pg_min_v 1.595 |
| same | 22 stages, with both | t_pg_us 25.03, vout_at_pg_v 1.763, vout_after_pg_min_v 1.595 |
| same | 24 stages, with both | t_pg_us 26.68, vout_at_pg_v 1.763, vout_after_pg_min_v 1.595 |
| `signoff sim signoff/siccoldstart.toml regulation --corner ss --at vdd=1.00 --at iload=0` | 24 stages, with both | vout_min_v 1.599, vout_max_v 1.863, pin_uw 8.03 |

Both trim codes are 5 in every run. The highest regulated vout at ss, 1.00 V with no load was 1.854 V on the 22-stage chain before the sidewall, in the whole-circuit sign-off of commit 50f1e50.
