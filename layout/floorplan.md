<!-- ======================================================================
     floorplan.md        Placement of the transconductor layout
     ====================================================================== -->

# gm floorplan

## 1 Placement

gm is drawn as one cell of 254 × 172 um by the Magic Tcl script
`layout/gm.tcl`, from the schematic `xschem/gm.sch`, which stays the reference
for LVS. Every device comes from the PDK's Magic generators and is placed
once per instance, so each unit keeps its own mismatch draw after extraction.
The cell is built in horizontal bands. The degeneration resistors that go to
vdd sit along the top under the vdd strap, the bias and tail sources below
them in one n-well, then the input pair in its own wells, the Rs array with
the local-loop capacitors on either side, the shunts and copies, and the small
NMOS devices along the bottom above the vss strap. The output sources share
the vdd n-well in a block on the right, beside the input pair.

```
              vdd (met3 along the top edge)
      +----------------------------------------------------------+
      | RBD RBF RBG RBC        RTP RTN        RKP RDA RDB RKN     |
      |----------------------------------------------------------|
ib_gm -> MIP MSB | D MBD MBF MBG MBC  12 tails  D | MKP..MKN MSG MSP |
      |----------------------------------------------------------|
sens  -> [D A] [B B] [A D]   wells sp, sn, sp | MOP MON .. MON MOP |-> iop
vam   ->                                      |  output sources   |-> ion
      | MCXP  RBN RXP RXN   Rs: 32 strips, 2 dummies        MCXN  |
pd    -> D M2P M3P M2P | M2N M3N M2N D   shunts and copies        |
      | switches  sinks  cascodes under the shunt drains  CMFB    |<- vcm
      +----------------------------------------------------------+
              vss (met3 along the bottom edge)
```

## 2 Matched groups

The groups below set the gain, the offset, the common mode and the speed of
the two local loops. Each is drawn from identical units in one orientation.

| Group | Devices | Arrangement | Reason |
|-------|---------|-------------|--------|
| Input pair | M1P, M1N (pfet_01v8_lvt, 80/8) | units of two fingers of 20/8, A B B A with a dummy at each end | offset and the match of the two local loops |
| Rs | RSA1 to RSD8 (32 units of res_high_po_0p35, L = 25) | one row of 32 strips, the strings in the order A B C D D C B A four times, a dummy strip at each end, centred on the pair's axis | Rs against Rd sets the gain |
| Shunt and copy | M2P, M3P, M2N, M3N (nfet_01v8, 32/16) | one device of seven fingers of 16/16 per side, drains M2 M3 M2, an outer dummy finger, the two sides mirrored about the axis | the copy ratio sets Gm |
| Cascodes | MC2P, MC3P, MC2N, MC3N (8/1) | each directly under the shunt drain that it serves | equal wiring of cp, cq, cn and cr |
| Tails | MTP, MTN (6 units of 32/4 each) with RTP, RTN | 12 units P N P N P N N P N P N P between the bias sources, a dummy at each end of the row | split tail current match |
| Output sources | MOP, MON (4 units of 4/16 each), MBP (2 units) | MBP in the centre, MOP and MON alternating on each side | output common mode before the trim |
| Local-loop capacitors | MCXP, MCXN (nfet_01v8, 6 units of 16/16 each) | two rows of three fingers per side, 95 um either side of the axis in the Rs band | equal loading of xp and xn |

The Rs strings run from sp to sn through eight strips each, joined by nests of
metal-1 jumpers at stepped levels, so no jumper crosses another. The string
ends and the jumpers between groups of eight are at the top, next to the pair,
and the jumpers inside a group are at the bottom.

The long resistors (L = 75, 250 and 400) are single snakes from the
generator, so each keeps one pair of heads as in the schematic. Magic
extracts a snake's length a little short of its segments' sum, so the segment
lengths are 26.3, 22.99 and 26.82 um, which extract as 75.0, 250.03 and
399.96 um.

The pair's bodies are tied to their own sources, so M1P and M1N sit in
separate n-wells (three wells for A B B A, the outer two on sp). Each well has
its own n-tap ring, strapped to the finger sources through a via stack on the
source riser, because LVS counts a device fed only through its well as open.

## 3 Rings, taps and routing

A p+ ring tied to vss encloses the cell, and further p+ rings enclose the
NMOS band, the Rs field and the top resistor band. Tap lines on local
interconnect between the sinks and the shunts, and between the two rows of
each local-loop capacitor, keep every n-diffusion within 15 um of a substrate
tap. Each n-well has an n+ ring, on vdd for the bias and output sources and on
sp or sn for the pair wells.

Metal 1 carries the device strips, the gate lines, the Rs jumpers and the
drops from the shunt drains to the cascodes. Each capacitor's gates join on
a metal-1 riser beside a metal-3 spine, xp's spine at x = 68 um and a spine of
its own at x = 197.5 um for xn, which reaches it along xn's bottom track.
Metal 2 runs horizontally, in tracks between the bands, and metal 3
vertically, between a device terminal and its track. vdd and vss are metal-3 straps along the top and bottom edges.

## 4 Ports and checks

Every port is labelled on metal in the top cell with the symbol's names.

| Port  | Edge   | Layer  |
|-------|--------|--------|
| vdd   | top    | met3   |
| vss   | bottom | met3   |
| sens  | left   | met2   |
| vam   | left   | met2   |
| ib_gm | left   | met2   |
| pd    | left   | met2   |
| iop   | right  | met2   |
| ion   | right  | met2   |
| vcm   | right  | met2   |

The drawn cell must pass the PDK's KLayout DRC deck and Magic's full rules
with zero errors and match the schematic in netgen. The extracted netlist
(capacitance only) then runs in `gm_tb`, whose `err_pct` is held to 3 % at
tt, ss and ff, and in every channel bench.
