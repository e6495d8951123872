# Supply-detect current and threshold at fast, 125 C

Two faults of the pfet_01v8_lvt devices showed only at fast, 125 C.

- The reset drew 0.32 to 0.36 uA (por_trip, fast). A collapse pfet that was meant to drain the
  delay node when VDD falls sat with 40 mV of reverse VSG and leaked 43 nA, and the pull-up of
  the second decision inverter (W=0.42 L=0.5, off while VDD is good) leaked 88 nA.
- With W/L of 4/1 and 4/2, the diode of the pfet mirror ran at a VSG of 87 mV, under four
  thermal voltages, so the copies with a large VDS gave 1.4 times its current. The sense nfet
  then needed a larger step, and the rising threshold rose to 1.55 V (1.85 V with L=1).

Fix: the collapse pfet is gone (the decision stage clears the delay node), the pull-ups that are
off while VDD is good are L=4, and the mirror pfets are W/L 0.42/4, so their diode runs above
0.15 V at 125 C.
