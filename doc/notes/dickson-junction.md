# Deep n-well sidewall and MIM metal4 in the extracted chain

## What was seen

The extracted chain had less stage node capacitance than the kit's devices give it, and more stage capacitance. For one island (deep n-well 86.4 um2, 41.8 um of perimeter), Magic's extraction puts 10.4 fF to vss, while the kit's diode sky130_fd_pr__model__parasitic__diode_ps2dn with that area and perimeter gives 35.9 fF at ss, 0 C and 1.28 V. Every stage node also had about 150 fF to its own phase on top of the MIM units' own capacitance (149.4 fF on the odd nodes, 153.2 fF on the even ones). Both figures come from `signoff extract signoff/dickson.toml dickson` and a one-diode AC deck on the ss models.

## Cause

Magic's sky130A rules give the deep n-well to substrate junction an area term only (120 aF/um2). The kit's model adds a sidewall term, which is the larger part for an island as narrow as the chain's. Alone, the sidewall (token area, drawn perimeter) gives 31.5 fF under the same conditions. Note that a diode of exactly zero area gives nothing in ngspice, with no warning.

The MIM generator covered each top plate with metal4 over a contact array as large as the plate. Because capm is not a plane between metal3 and metal4 in Magic's rules, all of that metal4 is extracted as metal4 over the metal3 bottom plate, which duplicates a capacitance that the kit's MIM model already holds.

## Fix

`make netlists` writes build/spice/dickson_junction.spice from the schematic chain (scripts/junction.py). It holds one diode for each island of the schematic, on the same net, with the drawn area and perimeter (see the second fix below for why not a token area). Every run of the extracted chain carries it:

| run | how |
|---|---|
| pump (signoff/dickson.toml) | benches/pump.sp instantiates dickson_junction beside the chain |
| whole-circuit and model benches | the bench decks include a copy of the netlist in which the extracted dickson holds one dickson_junction instance. A schematic chain, which has its own diodes, is left as it is |
| `make sizing` | the same copy, and a second Cs run without it |

A chain netlist that has neither the schematic's diodes nor extracted capacitance (the LVS netlist) stops the bench with an error. tests/test_junction.py checks that every deck holds each island's junction exactly once, for an extracted and for a schematic chain.


The sidewall adds 31.7 fF to Cs at n11 (`make sizing`, ss, extracted chain). That is about 6 fF more than the 25 fF that the extraction lacked against the kit's diode, because Magic's area term is bias independent and about twice the kit's area term at 1.28 V (10.4 fF against 4.4 fF).

The layout script now asks the MIM generator for a contact over 4 % of the plate's width (ccov 4), a strip of 1.15 um down the middle of each unit, and brings the stage node's strap up to that strip. Metal4 over capm fell from the whole MIM area to 1,591 um2 for the 24 stages, and the capacitance from a stage node to its own phase from about 150 fF to 13.9 fF (odd nodes) and 17.5 fF (even nodes). About 14 fF of that remains an artefact (5.6 fF of area and 8.2 fF of strip edge, by Magic's metal4 over metal3 coefficients), which is 0.4 % of C. The sizing bench takes C from the MIM units alone, so its figures do not carry that remainder.

With Cs near 112 fF the equation's margin of the 22-stage chain at ss_caplow fell to 14.3 % (`make sizing`), below the 20 % that the sizing requires. The chain now has 24 stages (see the note Dickson stage count).

## Second fix: the drawn area in place of a token area

The first cut gave the diode beside the extraction a token area of 1e-6 um2, so that Magic would count the area term and the kit's model the sidewall, each once. The cold start at ss, 1.00 V with no load (the model bench's transistor run for model_agreement_out_of_sample, `.ci/run` of commit b5c77ca) then stalled at 3.14 us with ngspice's step control creeping and never finishing, and the same deck with the released ring stalled at 2.33 us. With the kit's Gear method it stopped with "timestep too small" at the internal node of one of these diodes. The kit's model scales its high-injection knee (ik) and its series resistance with the area, and ngspice reports IKR too small, so a token-area diode has no sane forward law when a stage node dips below the substrate during a start. The stall went away without the diodes, and with them at the drawn area of 86.4 um2 (a batch run of the same deck to 6 us), but not at 10 um2.

The diodes now carry the drawn area. The area term is then counted twice, by Magic (10.4 fF an island) and by the kit's model (4.4 fF at ss, 0 C and 1.28 V), which over-counts a stage node's capacitance by about 4 %. That errs on the side that lowers the pump's current. The junction file also sets a shunt of 1e12 ohm on every node (`.option rshunt`), 1 pA at 1 V, which let the first stalled deck through with the token area but not the second. tests/test_junction.py checks the drawn area on both kinds of chain, an extracted capacitance to ground beside each diode of an extracted chain, and none on the stage nodes of a schematic chain.
