# Comparator tail scaling with cmp_scale

With the tail sinks written as w={2*cmp_scale}, halving cmp_scale left the tail current at
0.433 of its full value instead of 0.5.

Halving the width of each finger moves it along the same narrow-width curve that is described
in bias-mirror-width.md. The narrower finger carries 13 % less current per micron.

The tail sinks now scale w and nf together (w={4.6*cmp_scale} nf={2*cmp_scale}), so the
finger width stays at 2.3 um and only the finger count changes. The bench prints tail_half,
which is 0.497 to 0.507 over the corners. Values of cmp_scale other than 1 and 0.5 would give
a fractional nf.
