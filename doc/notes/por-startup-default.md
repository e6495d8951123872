# Supply-detect reset released early or late after power-up

Two faults came from nodes that lag VDD at power-up.

- por_trip at slow released por_b at 0.89 V on the rising ramp, with 2 mV of hysteresis, where
  about 1.0 V was expected. Every node starts at 0 V, so det read VDD as good and the
  hysteresis switch was on. The pfet mirrors could not pull det up: pbias, coupled to VDD
  through about 0.3 pF of mirror gates, lagged VDD with only xbn's few nanoamperes to pull it
  down. The sense nfet, fed by the string, already conducted, and the hysteresis injection
  latched the good state. The first inverter after det also used an nfet_01v8, whose threshold
  at slow, -40 C lies above det's swing near 0.85 V.
- After the 1 us ramp of por_ramp, por_b stayed low for 2.1 us at tt and 4.9 us at slow after
  VDD reached 90 %, so the first CLK edge at slow came late for the 6 us limit. pbias still lagged
  by over a microsecond, and the string's diode node (16 um2 of thick-oxide gate) took about
  1 us to charge from the string current.

Fix: the mirror pfets are W=0.42 to 0.84 um with about 10 um2 of gate in all, and a 50 fF MIM
capacitor from pbias to VSS holds pbias just under its level at power-up, so the diode settles it
from below. The string's diode is W=4 L=1 (4 um2). det is read by an inverter with an lvt nfet
and a weak lvt pfet, and a second inverter drives the hysteresis switch and the delay, so that
the loop snaps. The delay capacitor is 8 fF.
