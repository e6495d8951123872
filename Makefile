CONFIG  := signoff/moonrise.toml
BENCH   ?= osc
CORNER  ?= tt
SIGNOFF ?= signoff

.PHONY: all sim sim-report datasheet-figures test meas-test ladder-check bench signoff pending clean
.DEFAULT_GOAL := all

include mk/seq.mk
include mk/model.mk
include mk/flow.mk

# BUILD
all: seq $(SEQ_DIR)/seq_power.txt layout model

$(SEQ_DIR)/seq_power.txt: $(SEQ_DIR)/mr_seq_synth.v rtl/seq_power.tcl
	PDK_ROOT=$(SEQ_PDK_ROOT) sta -no_init -no_splash -exit rtl/seq_power.tcl > $@.tmp
	grep -q '^seq_leak_ua = ' $@.tmp && grep -q '^seq_active_ua = ' $@.tmp && grep -q '^seq_pd_clock_ua = ' $@.tmp
	mv $@.tmp $@

# MAIN JOB
# The macro at typical: frequency, duty, halves and active current, and a PNG of CLK and both ramps.
SIM_DIR := build/sim

sim: all
	@echo "make sim: osc and power benches of the whole macro at typical, side by side (about 5 minutes)"
	@rm -rf $(SIM_DIR) && mkdir -p $(SIM_DIR)
	@$(SIGNOFF) sim $(CONFIG) osc --corner tt --out $(SIM_DIR)/osc > $(SIM_DIR)/osc.log 2>&1 & osc=$$!; \
	 $(SIGNOFF) sim $(CONFIG) power --corner tt --out $(SIM_DIR)/power > $(SIM_DIR)/power.log 2>&1; power=$$?; \
	 wait $$osc; osc=$$?; \
	 [ $$osc -eq 0 ] && [ $$power -eq 0 ] || { tail -n 20 $(SIM_DIR)/osc.log $(SIM_DIR)/power.log; exit 1; }
	@tclsh tools/sim_report.tcl $(SIM_DIR)/osc/spec/osc/tt $(SIM_DIR)/power/spec/power/tt $(SIM_DIR)/osc_tt.png

# The printing and plotting steps of the main job, on the runs of the whole sign-off run.
SIGNOFF_RUNS := build/signoff/moonrise/spec

sim-report:
	@echo "make sim-report: the main job's figures from the sign-off run's osc and power runs at typical"
	@tclsh tools/sim_report.tcl $(SIGNOFF_RUNS)/osc/tt $(SIGNOFF_RUNS)/power/tt build/signoff_osc_tt.png

# DATASHEET FIGURES
# The curves and waveforms of doc/datasheet.md from a whole sign-off run folder. RUN_NAME goes
# into every title, so it must name the commit and the command of that run; the default holds
# only for a run that make test left in this checkout at its present commit.
RUN      ?= build/signoff/moonrise
RUN_NAME ?= make test at commit $(shell git rev-parse --short HEAD)

datasheet-figures:
	tclsh tools/datasheet_figures.tcl $(RUN) doc/figures "$(RUN_NAME)"

# ONE BENCH AT ONE CORNER
bench: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/bench_$(BENCH)_$(CORNER)

# LAYOUT
# Magic writes every cell into its working folder, so it runs inside build/layout.
LAYOUT_DIR := build/layout
MAGIC_RC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout:
	rm -rf $(LAYOUT_DIR) && mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/mr_core.tcl < /dev/null > magic.log 2>&1
	grep '^DRC ' $(LAYOUT_DIR)/magic.log
	test -s $(LAYOUT_DIR)/mr_core.gds

# TESTS
test: all meas-test ladder-check signoff

meas-test: model
	tclsh tests/test_meas.tcl
	tclsh tests/test_por_post.tcl
	tclsh tests/test_model.tcl

ladder-check:
	mkdir -p build
	tclsh spice/gen_ladder.tcl > build/mr_ladder.spice
	cmp build/mr_ladder.spice spice/mr_ladder.spice

# Every configuration in signoff/ is run whole; the open rows are printed whatever the verdict.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff:
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	$(MAKE) --no-print-directory sim-report || status=1; \
	echo "signoff/pending (open rows):"; cat signoff/pending; exit $$status

pending:
	@echo "signoff/pending (open rows):"
	@cat signoff/pending

clean: seq-clean flow-clean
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

# The oscillator stopped at eighths of a raw_clk period, in finer steps up to both of its edges,
# and once without a release, after which the macro must stay quiet. The edge points bracket the
# last stop that still lets each raw_clk edge through. The run without a release stops a period
# later than point 1 (point 9), so that five CLK periods come before the stop.
TIMEOUT_POINTS := 0,0.05,0.1,0.15,0.2,1,2,3,4,4.1,4.15,4.2,4.25,5,6,7
TIMEOUT_EDGE_POINTS := 0.06,0.07,0.08,0.09,4.02,4.04,4.06,4.08

review-timeout: all
	$(SIGNOFF) sim $(CONFIG) timeout_points --corner tt --at point=$(TIMEOUT_POINTS) -j 2 --out build/review_timeout | grep '^timeout_points'
	$(SIGNOFF) sim $(CONFIG) timeout_points --corner tt --at point=$(TIMEOUT_EDGE_POINTS) -j 2 --out build/review_timeout_edge | grep '^timeout_points'
	$(SIGNOFF) sim $(CONFIG) timeout_points --corner tt --at point=9 --at hold=100u --out build/review_timeout_hold | grep '^timeout_points'

# TREF is the CLK period that osc measured at tt, so that CLKREF runs at the clock's own rate.
review-lock: all
	$(SIGNOFF) sim $(CONFIG) lock --corner tt --at tref=$(TREF) --out build/review_lock | grep '^lock'

# The binding end of the trim range at 27 C, nominal and for each fixed-seed mismatch sample:
# code 0 at slow must reach 4.08 MHz and code 63 at fast stay under 3.92 MHz, so that every part
# trims to 4.00 MHz with 2 % to spare. The other ends lie 25 % or more beyond and are not run.
review-trim-span: all
	for end in slow:0 fast:63; do $(SIGNOFF) sim $(CONFIG) osc --corner $${end%:*} --samples 5 --at temp=27 --at code=$${end#*:} -j 2 --out build/review_trim_span_$${end%:*} | grep '^osc'; done
	grep -H '^freq_mhz' build/review_trim_span_*/spec/osc/*/post.log | awk '{ n = split($$1, part, "/"); run = part[n - 1]; \
	    low = run ~ /_code_0\.0_/; ok = low ? $$NF >= 4.08 : $$NF <= 3.92; bad += !ok; \
	    printf "%-40s %8.4f MHz  %s\n", run, $$NF, ok ? "ok" : "MISSED" } END { exit bad > 0 }'

# The trim bench on the nominal part and 30 fixed-seed mismatch samples at one corner (slow,
# where the range leaves the least room below the nominal part's code, unless TRIM_MC_CORNER says
# otherwise). Every run is listed with its code and f, and the target fails when a run missed
# 4.00 MHz +-1 % or printed no f_mhz.
TRIM_MC_CORNER  ?= slow
TRIM_MC_SAMPLES ?= 30
TRIM_MC_JOBS    ?= 4
TRIM_MC_DIR     := build/review_trim_mc_$(TRIM_MC_CORNER)

review-trim-mc: all
	-$(SIGNOFF) sim $(CONFIG) trim --corner $(TRIM_MC_CORNER) --samples $(TRIM_MC_SAMPLES) -j $(TRIM_MC_JOBS) \
	    --out $(TRIM_MC_DIR) > $(TRIM_MC_DIR).log 2>&1
	@runs=0; bad=0; for log in $(TRIM_MC_DIR)/spec/trim/*/command.log; do \
	  runs=$$((runs + 1)); \
	  awk -v run="$$(basename $$(dirname $$log))" '/^(code|f_mhz|calibration) = / { value[$$1] = $$3 } \
	    END { if (!("f_mhz" in value)) { printf "%-24s no f_mhz\n", run; exit 1 } \
	      ok = value["f_mhz"] >= 3.96 && value["f_mhz"] <= 4.04; \
	      printf "%-24s code %2d  f %.5f MHz  calibration %s  %s\n", run, value["code"], value["f_mhz"], \
	        ("calibration" in value) ? value["calibration"] : "-", ok ? "ok" : "MISSED"; exit !ok }' \
	    $$log || bad=$$((bad + 1)); \
	done; \
	echo "review-trim-mc: $$runs runs, $$bad missed or without a figure"; \
	[ $$runs -eq $$(($(TRIM_MC_SAMPLES) + 1)) ] && [ $$bad -eq 0 ]

# Mean vh while running against the ladder's own tap voltage (references and charge return
# held), at codes 0, 32 and 63 at every corner. Each of the 9 pairs must give both figures.
review-vh-shift: all
	$(SIGNOFF) sim $(CONFIG) vh_hold -j 4 --corner tt,slow,fast --at code=0,32,63 --at hold=0,1 --out build/review_vh_shift | grep '^vh_hold'
	grep -H '^vh_mean' build/review_vh_shift/spec/vh_hold/*/run.log | awk '{ n = split($$1, part, "/"); run = part[n - 1]; \
	    hold = run ~ /_hold_1/; key = run; sub(/_?hold_[01](\.0)?/, "", key); value[key, hold] = $$3; keys[key] = 1 } \
	    END { for (key in keys) { if (!((key, 0) in value) || !((key, 1) in value)) { print "no pair for " key; bad = 1; continue } \
	      count++; printf "%-24s vh %.4f V  held %.4f V  shift %+.2f mV\n", key, value[key, 0], value[key, 1], 1000 * (value[key, 0] - value[key, 1]) } \
	      if (count != 9) { print count " pairs, not 9"; bad = 1 } exit bad }' | sort

# The model against the transistors at codes 0, 31, 32, 47, 48 and 63 at tt, slow and fast, each
# window opened once the ladder has settled, with the steps 31/32 and 47/48 from both.
review-model-codes: all
	$(SIGNOFF) sim $(CONFIG) model_codes -j 3 --corner tt,slow,fast --out build/review_model_codes | grep '^model_codes'
	grep -H -E '^(f_model|f_tran|err|step|sim_us)' build/review_model_codes/spec/model_codes/*/command.log

# The supply-detect reset beyond its CI cases: the flop's state-loss level, the threshold and
# current, a 100 us ramp, and 1 us dips to 0.4 and 1.0 V and with 1 us/V edges.
review-por: all
	$(SIGNOFF) sim $(CONFIG) por_flop -j 2 --corner slow,fast --at hold=100u --at edge=0.1u,1u --out build/review_por_flop | grep '^por_flop'
	$(SIGNOFF) sim $(CONFIG) por_trip -j 2 --corner tt,slow,fast --out build/review_por_trip | grep '^por_trip'
	$(SIGNOFF) sim $(CONFIG) por_ramp -j 2 --corner tt,slow,fast --at ramp=100u --out build/review_por_ramp | grep '^por_ramp'
	$(SIGNOFF) sim $(CONFIG) por_dip -j 2 --corner tt,slow,fast --at low=0.4,1.0 --at edge=0.1u,1u --out build/review_por_dip | grep '^por_dip'
	$(SIGNOFF) sim $(CONFIG) por_dip -j 2 --corner tt,slow,fast --at edge=1u --out build/review_por_dip_slow | grep '^por_dip'

# The supply-detect reset alone under the dips that its fall detector must catch or ignore.
review-por-alone:
	$(SIGNOFF) sim review/por.toml por_alone -j 2 --corner slow --at low=0.4,1.0 --at edge=0.1u,1u --out build/review_por_alone_slow | grep '^por_alone'
	$(SIGNOFF) sim review/por.toml por_alone -j 2 --corner tt,fast --at top=1.98 --at low=1.62 --at edge=0.1u --out build/review_por_alone_step | grep '^por_alone'
	$(SIGNOFF) sim review/por.toml por_alone -j 2 --corner tt,fast --at low=1.0 --at edge=1u --out build/review_por_alone_dip | grep '^por_alone'

# Comparator and logic delays behind both firings, and the start voltages, at fast at both supply ends.
review-paths: all
	$(SIGNOFF) sim $(CONFIG) paths --corner fast --at vdd=1.62,1.98 --out build/review_paths | grep '^paths'

# The crossings of the specification's ranges (section Crossings of the design review): each block's
# shortest bench once at the eight corners of review/crossings.toml, which includes the project's
# configuration, so that CI, which runs every configuration in signoff/, never runs them.
CROSSINGS := ss_hot,ff_cold,sf_cold,sf_hot,fs_cold,fs_hot,ss_rclo,ff_rchi

# Every bench runs even when one fails, and the target fails at the end if any run did.
review-crossings: all
	@failed=""; for bench in bias cmp_dc cmp_delay por_trip osc wake; do \
	  $(SIGNOFF) sim review/crossings.toml $$bench --corner $(CROSSINGS) -j 2 --out build/review_crossings_$$bench \
	    > build/review_crossings_$$bench.log 2>&1 || failed="$$failed $$bench"; \
	  grep -E "^($$bench |row )" build/review_crossings_$$bench.log || failed="$$failed $$bench"; \
	done; \
	[ -z "$$failed" ] || { echo "review-crossings: failed runs in$$failed"; exit 1; }

# The supply bench at fast with the code forced to both ends and the middle instead of trimmed.
# The supply row's verdict at a forced code is only printed: the target fails when a run failed,
# which leaves no dev_pct in its log.
review-supply-codes: all
	-$(SIGNOFF) sim $(CONFIG) supply --corner fast --at code=0,32,63 -j 2 --out build/review_supply_codes \
	    > build/review_supply_codes.log 2>&1
	@grep -E '^(supply |row )' build/review_supply_codes.log
	@logs=0; for log in build/review_supply_codes/spec/supply/*/command.log; do \
	  logs=$$((logs + 1)); \
	  awk '/^(code|f162_mhz|f180_mhz|f198_mhz|dev_pct) = / { value[$$1] = $$3 } \
	    END { if (!("dev_pct" in value)) exit 1; \
	      printf "code %2d  f162 %s  f180 %s  f198 %s MHz  dev_pct %s\n", value["code"], value["f162_mhz"], value["f180_mhz"], value["f198_mhz"], value["dev_pct"] }' \
	    $$log || { echo "review-supply-codes: no figures in $$log"; exit 1; }; \
	done; \
	[ $$logs -eq 3 ] || { echo "review-supply-codes: $$logs runs, not 3"; exit 1; }

.PHONY: review-trim-mc review-model-codes review-vh-shift review-supply-codes review-cmp review-wake review-dip review-timeout review-lock review-por review-por-alone review-trim-span review-paths review-crossings
