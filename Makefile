CONFIG  := signoff/moonrise.toml
BENCH   ?= osc
CORNER  ?= tt
SIGNOFF ?= signoff

.PHONY: all sim test meas-test ladder-check bench signoff pending clean
.DEFAULT_GOAL := all

include mk/seq.mk

# BUILD
all: seq $(SEQ_DIR)/seq_power.txt

$(SEQ_DIR)/seq_power.txt: $(SEQ_DIR)/mr_seq_synth.v rtl/seq_power.tcl
	PDK_ROOT=$(SEQ_PDK_ROOT) sta -no_init -no_splash -exit rtl/seq_power.tcl > $@.tmp
	grep -q '^seq_leak_ua = ' $@.tmp && grep -q '^seq_active_ua = ' $@.tmp
	mv $@.tmp $@

# MAIN JOB
# The macro at typical: frequency, duty and current, and a PNG of CLK and both ramps.
sim: all
	$(SIGNOFF) sim $(CONFIG) osc --corner tt --out build/sim | grep -E '^(freq_mhz|duty_pct|good_halves|bad_halves|vh_shift_mv) '
	$(SIGNOFF) sim $(CONFIG) power --corner tt --out build/sim_power | grep -E '^idd_active_ua '
	tclsh tools/plot_osc.tcl build/sim/spec/osc/tt/osc.txt build/sim/osc_tt.png

# ONE BENCH AT ONE CORNER
bench: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/bench_$(BENCH)_$(CORNER)

# TESTS
test: all meas-test ladder-check signoff

meas-test:
	tclsh tests/test_meas.tcl

ladder-check:
	mkdir -p build
	tclsh spice/gen_ladder.tcl > build/mr_ladder.spice
	cmp build/mr_ladder.spice spice/mr_ladder.spice

# Every configuration in signoff/ is run whole; the open rows are printed whatever the verdict.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff:
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "signoff/pending (open rows):"; cat signoff/pending; exit $$status

pending:
	@echo "signoff/pending (open rows):"
	@cat signoff/pending

clean: seq-clean
	rm -rf build

# DESIGN-REVIEW RUNS
# Longer than CI allows; their results are recorded in doc/design_review.rst.
REVIEW_POINTS := 0,1,2,3,4,5,6,7
TREF ?= 255n

review-cmp:
	for corner in tt slow fast; do $(SIGNOFF) sim $(CONFIG) cmp_dc --corner $$corner --at vdd=1.62 --out build/review_cmp_dc_$$corner | grep '^cmp_dc'; done
	for corner in tt slow; do $(SIGNOFF) sim $(CONFIG) cmp_delay --corner $$corner --out build/review_cmp_delay_$$corner | grep '^cmp_delay'; done

review-wake: all
	$(SIGNOFF) sim $(CONFIG) wake_points --corner tt --at point=$(REVIEW_POINTS) --out build/review_wake | grep '^wake_points'
	$(SIGNOFF) sim $(CONFIG) wake_op --corner tt --out build/review_wake_op | grep '^wake_op'

review-dip: all
	$(SIGNOFF) sim $(CONFIG) recover_points --corner tt --at point=$(REVIEW_POINTS) --out build/review_dip | grep '^recover_points'

# TREF is the CLK period that osc measured at tt, so that CLKREF runs at the clock's own rate.
review-lock: all
	$(SIGNOFF) sim $(CONFIG) lock --corner tt --at tref=$(TREF) --out build/review_lock | grep '^lock'

.PHONY: review-cmp review-wake review-dip review-lock
