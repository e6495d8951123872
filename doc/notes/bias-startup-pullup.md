# Slow start-up pull-up

The first start-up node was pulled up by four W=0.42 L=20 pfets in series, gated by en_b. From
bias_en, the IL leg took 1.75 us to settle at tt.

The stack drew 0.14 uA at all times, and it also had to charge its own channel capacitance
through itself. When en_b fell, the gates coupled the start node below ground, and it then
took about 0.45 us to reach the threshold of the kick device.

We replaced the stack with a single short series switch and a W=0.42 pfet keeper (see
bias-startup-keeper.md for its gate). The start node now rises within a few tens of nanoseconds.
