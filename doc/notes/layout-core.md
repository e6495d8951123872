# Drawn core, first cut

The core is drawn in Magic from the kit's device generators, one script for each block under
layout/, and `make layout` builds build/layout/mr_core.gds. The six blocks stand in one row
over a routing channel. Each block pin is carried sideways out of its block, drops on metal3 and
meets its net's metal4 track in the channel, so a drop and a foreign track only cross.

![mr_core](../figures/core_layout.png)

The figure is from `make layout`, then
`$PYTHON_EXE layout/plot.py build/layout/mr_core.gds mr_core doc/figures/core_layout.png`.

## Blocks

| Block | Arrangement |
|---|---|
| mr_cap | 6 x 4 MIM units, ABBA over BAAB, a ring of dummies with both plates on VSS |
| mr_mirror | main and cascode rows of 12 columns, D A B L A B B A L B A D, one n-well |
| mr_refcomp | the two sources, four W=0.86 L=6 pfets each, in one n-well over the sink's nfet pair, vh, the diode node and vl between them |
| mr_switch | one row of nfets, gate lines below it, capacitor, leg and reference lines above |
| mr_cmp | PMOS row over NMOS row, internal nodes on lines between them |
| mr_ladder | resistor string in a serpentine row, trim tree in six rows under its taps |

The ladder script reads its sizes and nets from the ladder schematic, so a new sizing is
redrawn by `make layout` alone.

## Isolation

The channel holds c1, ref1, vl, top, leg_a, leg_b, vh, ref2 and c2 first, then a VSS track, then
the bias, supply, switch drive and trim tracks. Switch drive and trim lines therefore run
parallel to no capacitor, reference or comparator input line; they cross them only at right
angles, on metal3 over metal4. Inside mr_switch the drive lines are under the device row and
the analog lines above it, with the VSS line of the guard rings between. In mr_ladder the vh
track runs under a VSS line of its own, below the last pair of trim lines.

## Checks

```
make layout
signoff run signoff/core.toml --only drc,lvs
```

Both DRC decks and LVS pass on mr_core and on each block alone.

`make layout` prints Magic's own count for each cell. For mr_switch it reads 6, and every one
of them lies inside the kit's generated minimum-length nfet cells, where the gate contact's
metal1 is under the minimum area (met1.6) while the cell stands alone. In mr_switch each of
those pads is covered by its gate line, and both flat DRC decks find nothing there.
