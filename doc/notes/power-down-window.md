# Power-down current read before the shutdown had ended

The first power runs gave 11.5 uA at tt and 13.4 uA at fast for the analog power-down current,
against a 2 uA limit. A run that never raised EN drew 66 nA at tt, so the state after a shutdown
was the cause. The window started 2.2 us after EN fell, but the sequencer takes bias_en low about
2.4 us after EN (gate_en at a falling edge of raw_clk, then READY, phase_rst_b and bias_en, each
at least one CLKREF cycle apart), so the bias and the core were still on.

Fix: the run is 11.5 us long and the window starts 4.2 us after EN falls; the bench also prints
bias_en there (pd_bias_en_v). At fast the analog share is then 0.42 uA and idd_pd 1.28 uA.
