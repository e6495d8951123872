# Comparator input pair in triode at fast, 125 C

With the NMOS mirror load at W=2 L=2, its VGS at 10 uA was 0.69 V at fast, 125 C. With the
capacitor input at 0 V the tail node sat at 0.74 V, so the input pfet had 47 mV of VSD and ran
in triode, and the trip point moved to +18 mV (DC sweep of the comparator alone, ff, 125 C,
1.98 V). The low end of the common-mode window must reach VL - 50 mV.

Fix: the load is W=4 L=1, which brings its VGS to about 0.62 V there. The open-loop gain stays
above 100 because the gain stage follows.
