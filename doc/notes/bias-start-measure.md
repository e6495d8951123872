# Start-up figure passed a bias that never started

With the planted fault that gives the start-up switch the wrong enable polarity, the bias block
stayed at zero current (IL 3.9 pA at the end of the window), yet the bias bench reported a
start-up time of 0.007 us and bias_start passed (bias bench, tt). The figure measured the time
to settle within 5 % of the final current, and a block that never leaves zero has settled at
once on its own final value.

Fix: a final IL under a quarter of the 5 uA design value now counts as never started and gives
1e6 us. The same run now misses bias_start, and the unpatched block still gives 0.145 us.
