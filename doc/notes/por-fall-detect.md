# Supply-detect reset missed short dips

mr_por fired in few of the 1 us dips of `make review-por`, and never in a dip to 1.0 V. We traced
it on mr_por alone (VDD dips of 1 us from the corner's VDD, a buf_1 load) and found three causes.

- The detector's load has a few nanoamperes near the threshold, and det carries about 10 fF.
- xpcap holds pbias while VDD falls, so the load's VSG collapses and the load turns off for
  microseconds until xbn pulls pbias back down.
- The decision pfet xap (W/L 0.42/2, on while VDD is good) coupled det to VDD through its
  inverted gate, so a fall drove det to -0.17 V at slow, the wrong way.

## Fix

- A fall detector: mem keeps the last VDD on a 32 fF MIM capacitor through a diode-connected
  pfet, and xfall (pfet_01v8_lvt 0.42/1, gate on VDD) drives det high once VDD falls about a
  threshold under mem. xdk clears the delay node from det itself, because at 0 to 0.4 V the
  decision stages cannot.
- xap is 0.42/0.5, which cut the undershoot of det to -0.04 V.

## Attempts that failed

- xfall with its body on mem, or W/L 1/0.35, and a larger mem diode (4/0.35): at fast, 125 C the
  leakage of xfall into det held por_b low for good (1.3 uA through mr_por), and a 0.36 V step
  from 1.98 to 1.62 V fired the reset.
- xfall with L=0.5 and its body on VDD raised the rising threshold at fast to 1.38 V, and the
  falling one to 1.32 V.
- xfall as a pfet_01v8 left the threshold alone but missed the 1 us/V dip to 1.0 V at fast.

## Limit

At slow mem lags VDD by 0.2 to 0.3 V (the diode charges it in weak inversion at -40 C), and the
lvt threshold is about 0.55 V there. A dip from 1.62 V to 1.0 V is 0.62 V, so xfall does not
conduct, and the main detector cannot move det within 1 us with about 17 nA in the string at
1.0 V. The 1.0 V dip at slow stays unseen.
