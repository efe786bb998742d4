# Dickson chain layout

![The drawn chain, vin on the left, ph1 bus at the top](../dickson_layout.png)

The chain is drawn by layout/dickson.tcl, which Magic runs in batch from `make layout` and which writes build/layout/dickson.gds. The script places the kit's device generators and draws its own straight wires. Each of the 23 diodes (22 stages and the output isolation device) is an nfet_01v8_lvt of W = 10 um, L = 0.5 um in its own deep n-well island. Its two 29 x 29 um cap_mim_m3_1 units stand above it, and the same drawing is stepped along the row at a pitch of 32.2 um. `make lvs` writes the netlist that LVS compares, which leaves out the deep n-well diodes, and `make picture` draws the picture above from the GDS.

| item | drawn |
|---|---|
| island | deep n-well 5.66 x 15.26 um inside an n-well ring with its n-tap |
| well strap | one metal1 frame over the ring tap and the p-well tap, joined to the gate-drain node at one point by `well_strap` |
| stage capacitor | two MIM units, metal3 bottom plate on the phase, metal4 top plate down to the stage node on metal2 |
| MIM spacing | 1.6 um between the units of a stage, 3.2 um between stages (opposite phases) |
| phase buses | both metal3, 3 um wide and 722 um long, 1.6 um from the nearest MIM; ph1 above the capacitor row, ph2 below it over the diode islands |
| size | 721.9 x 77.7 um, 56,113 um2, of which the MIM units are 37,004 um2 (66 %) |

The pitch is close to the least that the rules allow, because the generator's metal3 bottom plate and its metal4 contact column reach beyond the MIM, and a MIM must keep 1.34 um from the next stage's plate. Running ph2 over the islands saved 8 um of height (61,888 um2 before).

Because the well strap takes the net as its only argument, a strap on the wrong node moves the p-well with it, and LVS reports the device's body on that node.

## Ports

Every port is labelled on metal in the top cell.

| port | layer | function |
|---|---|---|
| vin | metal2 | anode of the first diode |
| ph1, ph2 | metal3 | phase buses, odd stages on ph1 and even stages on ph2 |
| vout | metal2 | cathode of the isolation device |
| vss | metal1 | the one substrate tap |
| n1 to n22 | metal2 | stage nodes |

## Extracted capacitance

The figures below come from `signoff extract signoff/dickson.toml dickson` (build/extracted/dickson.spice, capacitance only).

| node | to vss | to neighbouring nodes | to the other phase | total Cs from wiring | to its own phase |
|---|---|---|---|---|---|
| n1 | 20.9 fF | 9.0 fF | 5.0 fF | 34.8 fF | 149.4 fF |
| odd nodes n3 to n21 | 19.2 fF | 9.0 fF | 7.3 fF | 35.4 fF | 149.4 fF |
| even nodes n2 to n20 | 19.2 fF | 9.0 fF | 3.7 fF | 31.8 fF | 153.2 fF |
| n22 | 19.2 fF | 8.9 fF | 2.6 fF | 30.6 fF | 151.5 fF |

The capacitance to vss contains the deep n-well junction, which Magic extracts as capacitance at 0.12 fF/um2 instead of as a diode. The 150 fF from each stage node to its own phase lies between the top and bottom plate metals of the stage capacitor, so it adds to C rather than to Cs.

The stage node capacitance Cs was measured as in benches/design/sizing_cs.sp, from the phase-to-node gain at ss 0 C, on a copy of that deck in build/scratch with the reference capacitor changed to the two drawn units and the wire estimates removed. On the extracted chain, with the plate edge counted into C, Cs is 86.2 fF at n11 and 78.7 fF at n12. The sizing bench found 77.4 fF on the schematic with a 41 x 41 um capacitor and the 4 fF wire estimate, and the schematic with its two 29 x 29 um units and no estimate gives 70.2 fF at n11 and 69.8 fF at n12. The odd nodes carry more because the ph2 bus passes over their diodes, and a coupling to the opposite phase counts twice in the gain. High and low capacitors give the same Cs. C is 3.96 pF with high capacitors and 3.15 pF with low ones.

Each phase sees 338 fF (ph1) or 326 fF (ph2) to vss and 86 fF to the other phase, besides its eleven stage capacitors. The estimate that this replaces at the top level was 362 fF a phase. spice/coldstart.spice now keeps only the 55 fF of the route from the clock driver to the chain.

## Pump current

pump_current is judged by benches/pump.sp, in which the clock driver's schematic drives the extracted chain from a 6 MHz clock with 2 ns edges through 200 ohm. The input is 0.70 V behind 10 ohm and vout is held at 1.85 V. The stage nodes start on a staircase and the current is averaged over 24 clock cycles from 76 to 80 us, after the nodes have settled.

| corner | pump_current | margin over 1.65 uA |
|---|---|---|
| tt, 27 C | 5.18 uA | 214 % |
| ss, 0 C, high R and C | 4.02 uA | 144 % |
| ff, 70 C, low R and C | 5.70 uA | 245 % |
| ss_caplow, 0 C, low R and C | 3.57 uA | 117 % |

All figures are from the extracted layout at 0.70 V, from `signoff run signoff/dickson.toml`, which ended with SIGNOFF PASS. The last two windows differ by at most 0.05 % at every corner. A first version of the deck judged the window at 36 to 40 us, which read 0.3 to 0.4 % higher on an earlier drawing of the chain. On that drawing a scratch run continued to 100 us read 3.57 uA at ss_caplow, 0.5 % below the 40 us deck's figure.

## Sizing bench on the drawn chain

`make sizing` extracts the chain and runs the sizing bench on the extraction at ss and at ss_caplow, both at 0 C and 0.70 V with the ring on its 27 C code. The bench's reference capacitor is the MIM units of stage 1 as the schematic types them, and the only wire loads added are those that spice/coldstart.spice still carries on the phases and stage nodes (the 55 fF route on each phase). `python3 scripts/sizing.py --corner ss --chain build/spice/dickson.spice` runs the same bench on the schematic chain.

| chain | corner | f | Vphi | Vt | C | Cs | equation, 22 stages | simulated at 1.85 V |
|---|---|---|---|---|---|---|---|---|
| schematic, with the former 362 fF and 4 fF estimates | ss | 6.97 MHz | 0.703 V | 0.529 V | 3.81 pF | 74.2 fF | 2.27 uA (37 %) | 4.13 uA |
| extracted | ss | 6.97 MHz | 0.714 V | 0.523 V | 3.81 pF | 82.9 fF | 2.72 uA (65 %) | 4.17 uA |
| extracted | ss_caplow | 6.85 MHz | 0.719 V | 0.524 V | 3.01 pF | 82.1 fF | 2.12 uA (28 %) | 3.79 uA |

The bench takes C as the MIM units alone, so the extracted plate edge appears in its Cs as a slightly smaller value than the 86.2 fF above. The equation still gives the 22 stages a margin above 20 % at ss_caplow, and the simulated chain delivers more than twice the requirement at every corner, so the chain keeps its 22 stages of two units. The design review's 1.47 uA at ss_caplow was the equation at 6 MHz, and the equation takes the drop at the peak current for the whole conduction (doc/notes/dickson-sizing.md).

## In the whole circuit

siccoldstart.toml gives the chain its layout key, so startup, regulation and the other whole-circuit benches simulate the extraction. The figures below are from `signoff sim` at tt with the extracted chain and the other blocks as schematics.

| run | figures |
|---|---|
| `signoff sim signoff/siccoldstart.toml startup --corner tt --at vdd=0.70` | t_pg_us 10.86, vout_at_pg_v 1.714, vout_after_pg_min_v 1.577 |
| `signoff sim signoff/siccoldstart.toml regulation --corner tt --at vdd=0.8 --at iload=1e-6` | pin_uw 28.5, vout_min_v 1.574, vout_max_v 1.742 |

The cold start took 11.0 us on the schematic chain with its wire estimates.
