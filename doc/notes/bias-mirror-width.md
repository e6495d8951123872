# Bias mirrors scaled by width

The first mixes used one sink per reference with a width that set its weight (for example
W=4.2 and W=5.8 against a W=2 diode). The IL reference came out 16 % above the ratio the
widths promised.

The nfet_01v8 model carries a strong narrow-width effect that is still visible between W=5
and W=10, so current per micron grows with width. The error also depends on temperature,
which would have moved Ic/IL.

We now build every mirror on nbias and nctat from the same W=2 L=4 finger and set the weights by
finger count with nf. The sinks then match the diodes to within their drain-voltage difference.
