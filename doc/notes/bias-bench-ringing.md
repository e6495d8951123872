# Ringing in the bench current

The ladder current in the bias bench alternated by about 2 % from one time step to the next,
long after start-up. The settling figure then depended on the step size.

The trapezoidal rule rings on a current that is read through a voltage source on a node with
almost no capacitance. The circuit itself was settled.

The bench now sets method=gear.
