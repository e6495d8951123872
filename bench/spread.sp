moonrise-osc spread: bias, mirror, ladder and charge return at DC, TRIM 32
.include ../spice/mr_bias.spice
.include ../spice/mr_mirror.spice
.include ../spice/mr_ladder.spice
.include ../spice/mr_refcomp.spice
.param vdd=1.8

* SUPPLY AND ENABLE
* The bias starts from power-down as in the macro; a bare operating point can find the
* start-up circuit's other solutions.
vvdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 0.1u 0 0.101u {vdd})
ren en_src bias_en 1k

* BLOCKS
* The mirror, ladder and charge return are the drawn core's own schematics, so the ladder
* current can be read between the ladder top and the IL leg with the bias block's share.
xbias vdd 0 bias_en vbp vbpc vbp_t ladder_in vbp_ctat vbn_ptat bias_ok mr_bias
xmirror vdd 0 vbp vbpc ladder_in leg_a leg_b mr_mirror
vil ladder_in top 0
xladder vdd 0 top vl vh trim5 trim4 trim3 trim2 trim1 trim0 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 mr_ladder
xrefcomp vdd 0 vbp vh vl mr_refcomp

* COMPARATOR TAILS
* Eight tail units load vbp_t as the two comparators do.
xtail1 tail vbp_t vdd vdd sky130_fd_pr__pfet_01v8 w=16 nf=4 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail2 tail vbp_t vdd vdd sky130_fd_pr__pfet_01v8 w=16 nf=4 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
vtail tail 0 1.0

* LEGS
* Leg A near the middle of phase two, leg B near the middle of phase one; the mirror's cascodes
* make the legs' currents move by under 0.05 % over 0.1 V.
vleg_a leg_a 0 0.33
vleg_b leg_b 0 0.075

* TRIM AT CODE 32
vtrim5 trim5 0 {vdd}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vtrim_b5 trim_b5 0 0
vtrim_b4 trim_b4 0 {vdd}
vtrim_b3 trim_b3 0 {vdd}
vtrim_b2 trim_b2 0 {vdd}
vtrim_b1 trim_b1 0 {vdd}
vtrim_b0 trim_b0 0 {vdd}

.control
save v(vl) v(vh) i(vil) i(vleg_a)
tran 2n 4u 0 10n

* FIGURES
* f_index = Ic / (VH - VL/2) is the frequency of the half-period equation without C, and moves
* with the sample as f(32) does, but for the comparator offsets and delays.
meas tran il avg i(vil) from=3.5u to=4u
meas tran ic avg i(vleg_a) from=3.5u to=4u
meas tran vl_v avg v(vl) from=3.5u to=4u
meas tran vh_v avg v(vh) from=3.5u to=4u
let il_ua = abs(il)*1e6
let ic_ua = abs(ic)*1e6
let ic_il = ic_ua/il_ua
let x_v = vh_v - vl_v/2
let f_index = ic_ua/x_v
print il_ua ic_ua ic_il x_v f_index
.endc
.end
