# READY never rose: inner nets shared the pins' names

The first osc run at tt ran the clock from 2.8 us on, but READY never rose, so the bench found
no window to measure. In moonrise_osc the sequencer's ready output was a net called ready, and the
buffered trim bits were trim5 to trim0, next to the pins READY and TRIM5 to TRIM0. SPICE node
names ignore case, so each buffer had its input tied to its own output: the READY buffer held
the net low against the sequencer, and the trim buffers fought the pin drivers.

Fix: the inner nets are seq_ready, trim_i5 to trim_i0 and trim_ib5 to trim_ib0, with a comment
at the pin buffers. The next osc run at tt reached READY at 2.54 us with 54 clean halves.
