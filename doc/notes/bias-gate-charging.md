# Slow charging of the mirror gates

After the kick, nctat took about 1 us to reach its final value, and vbpc about 1.3 us. The
IL leg followed them.

nctat carries the gates of 15 fingers, close to 1 pF, and is charged only by the 0.35 uA
CTAT copy. vbpc drives the cascode gates of every unit and was pulled down by a single 0.35
uA sink. When the units turned on, their cascode sources also kicked vbpc up by about 0.25
V at slow, and the lower pfets fell into triode until it recovered.

During the kick, the start node now shorts nctat to nbias and pulls vbpc to ground. A 1.8
pF pfet capacitor from vbpc to VDD holds it against the cascode-source kick. start_us came to
0.24 us at tt, 0.40 us at slow and 0.41 us at fast (see bias-start-overshoot.md for the final
figures).
