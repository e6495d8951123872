# Timing capacitors heavier after extraction

Magic extracts each 19.15 x 19.15 um MIM unit with about 33 fF from its metal4 top plate to
its metal3 bottom plate, in addition to the device itself (one unit alone, `signoff extract`).
The four units of a side add about 130 fF to c1 and to c2, roughly 4.4 % of the 2.98 pF, and
the wiring of the capacitor array adds about 25 fF more.

The first core floorplan ran every channel track across the whole core. c1 and c2 were on
neighbouring tracks for about 580 um, which put 70 fF between them and 57 fF between c2 and
ref1 in the extraction.

Fix: the array's rows are joined on metal3 only in the dummy columns, so that no top plate line
runs over the bottom plate, and each channel track now spans only its own drops, with c1 and c2
on tracks eight apart. The units themselves were left at their schematic size.

The core bench still runs slow. At tt it gives 3.654 MHz with the extracted core against
3.959 MHz on the schematic (`signoff run signoff/core.toml` and
`signoff sim signoff/core.toml core --corner tt --schematic`), under the 3.8 MHz floor of the
untrimmed frequency. Shrinking the units by the extracted excess (about 18.7 um for the same
total) is a change to the capacitor schematic and is still open.
