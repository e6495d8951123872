# Start-up figure passed a bias that never started

With the planted fault that gives the start-up switch the wrong enable polarity, the bias block
stayed at zero current (IL 3.9 pA at the end of the window), yet the bias bench reported a
start-up time of 0.007 us and bias_start passed (bias bench, tt). The figure measured the time
to settle within 5 % of the final current, and a block that never leaves zero has settled at
once on its own final value.

Fix: a final IL under a quarter of the 5 uA design value now counts as never started and gives
1e6 us. The same run now misses bias_start, and the unpatched block still gives 0.145 us.

With the one-line bias the unpatched block gives 0.523 us at tt, and the patch, regenerated
against the new lines, still gives 1e6 us at tt, slow and fast (faults check of `bash .ci/run`
on a clean clone of commit dbaa920). When it was first regenerated its opening lines, which say
that it is a deliberate test bug, were lost, and the sign-off refused the patch; they are back.
