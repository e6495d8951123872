# Start-up keeper that never let go

With the keeper gated by nbias, the fast corner settled in a wrong state. The start node stayed
high, the kick device kept feeding pbias into nbias, loop_gain read -39.6 and start_us read
4.8 us.

At 1.98 V and 125 C the keeper saw VSG = 1.43 V against a threshold near 0.85 V, and it
carried more current than the nbias pull-down could sink.

The keeper gate is now ctat_gate. That node is at ground in the zero-current state and only
rises once the multiplier feeds the CTAT loop, so the keeper is strong for the kick and nearly
off in operation (0.35 uA at fast, about 1 nA at tt). The series switch sits on the start-node
side so that en_b does not couple into ctat_gate.
