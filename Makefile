# Tcl measurement tests, then the sign-off of every configuration in signoff/
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/maple_wick.toml

PRESET := tclsh benches/include/preset.tcl
GENERATE = $(PRESET) benches/include/settled_m14.dat xdut xbias $(1)/rectifier_m14.inc && \
	$(PRESET) benches/include/settled_m20.dat xdut xbias $(1)/rectifier_m20.inc && \
	$(PRESET) benches/include/settled_m14.dat xdut.xrect xdut.xbias $(1)/chip_m14.inc && \
	$(PRESET) norf xdut xbias $(1)/rectifier_norf.inc && \
	$(PRESET) norf xdut.xrect xdut.xbias $(1)/chip_norf.inc && \
	tclsh benches/include/windows.tcl xdut xbias $(1)/rectifier_windows.inc && \
	tclsh benches/include/lvpairs.tcl $(1)/chip_lvpairs.inc

.PHONY: test tests signoff regenerate settle chain_mismatch chip stage vc_study comp_study limiter_candidate step_check cold_start rect_rout crossings limiter_long_run stage_study generated clean

test: tests signoff

tests:
	tclsh tests/run.tcl

# The [[rebuilt]] entries compare the committed includes with these.
regenerate:
	mkdir -p build/generated
	$(call GENERATE,build/generated)

signoff: regenerate
	@if [ -z "$(CONFIGS)" ]; then echo "no configuration in signoff/" >&2; exit 1; fi
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# every node of the efficiency benches from the end of long runs at each corner, written into
# benches/include/settled_m14.dat and settled_m20.dat (about an hour on three cores each)
settle:
	tclsh benches/include/settle.tcl m14
	tclsh benches/include/settle.tcl m20
	$(MAKE) generated

# pce_m14 at typical over 20 fixed-seed mismatch samples, 4 us each from the settled preset (results in
# doc/chain_mismatch.md)
chain_mismatch:
	tclsh study/mismatch/mismatch.tcl 20

# whole chip at -14 dBm, typical: PCE on VOUT, storage and PG
chip:
	$(SIM) harvest --corner typical

# one rectifier stage alone at the per-stage conditions
stage:
	$(SIM) stage --corner typical
	$(SIM) stage --corner fast_hot
	$(SIM) stage --corner slow_cold

# one stage with Vc forced, over main width, Vc, corner and power, then the present pump's own Vc
vc_study:
	tclsh study/vc/sweep.tcl run
	tclsh study/vc/pump.tcl run

# the compensated stage from two gate presets at every corner and power, its no-RF leakage, its replica
# return against an ideal pump, the bootstrapped pump, a transistor-limited pump and the replica's current
comp_study:
	tclsh study/comp/comp.tcl run
	tclsh study/comp/comp.tcl -variant study/comp/ideal_pump.sp run
	tclsh study/comp/comp.tcl -variant study/comp/boot_stage.sp run
	tclsh study/comp/comp.tcl -variant study/comp/device_pump.sp run
	tclsh study/comp/replica_iv.tcl run

# stage 1 and stage 6 alone at -14 and -20 dBm and every corner, with ideal and then Schottky-blocked sinks, a
# two-device replica, three auxiliaries and two main widths (results in doc/stage_study.md)
stage_study:
	tclsh study/stage/stage.tcl run

# the class AB limiter of study/limiter/ in a copy of the project, on its own benches and limiter_leak, typical
CANDIDATE := build/limiter_candidate
CANDIDATE_BENCHES ?= limiter_step limiter_leak limiter_charged
CANDIDATE_LIMITER ?= study/limiter/limiter.sp
limiter_candidate:
	rm -rf $(CANDIDATE) && mkdir -p $(CANDIDATE)
	cp -r spice benches scripts signoff $(CANDIDATE)/
	cp $(CANDIDATE_LIMITER) $(CANDIDATE)/spice/limiter.sp
	cp study/limiter/limiter_charged.sp study/limiter/limiter_step.sp $(CANDIDATE)/benches/
	cat study/limiter/benches.toml >> $(CANDIDATE)/signoff/maple_wick.toml
	cd $(CANDIDATE) && for bench in $(CANDIDATE_BENCHES); do \
		signoff sim signoff/maple_wick.toml $$bench --corner typical || exit 1; \
	done

# pce_m14 at typical with the benches' integration settings against finer and fixed steps, trap and KLU;
# the sign-off run's post may fail on the drift rule, which the reruns at the upper preset do not need
step_check:
	-$(SIM) pce_m14 --corner typical
	tclsh study/step/step_check.tcl

# the rectifier's current against forced storage at 0 and -10 dBm, every corner (results in
# doc/rectifier_rout.md)
rect_rout:
	tclsh study/rout/rout.tcl run

# the rectifier from every node at 0 V at -20 dBm, slow_cold (results in doc/cold_start.md)
cold_start:
	tclsh study/coldstart/cold_start.tcl slow_cold

# the shortest bench of every power-management block and the rectifier's leakage at the crossings of
# study/crossings/ (results in doc/crossings.md), pgood without its mismatch samples; then longer storage
# holds, the limiter loop circuit started in a transient, also at the sign-off corners, and pg_hold below
# 1.72 V where 1.72 V misses
CROSSINGS := slow_hot,fast_cold,fast_hot_low,slow_bcs_cold,fast_wcs_hot
CROSSING_SIM := nice -n 5 signoff sim study/crossings/crossings.toml
CROSSING_BENCHES := pgood startup tm_release pg_hold iref_edge divider_step quiescent limiter_leak tm_leak \
	limiter_loop leakage
crossings:
	mkdir -p build
	status=0; \
	$(CROSSING_SIM) $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 2 \
		--out build/crossings > build/crossings.log 2>&1 || status=1; \
	$(CROSSING_SIM) limiter_leak_hold quiescent_hold --corner $(CROSSINGS) -j 2 \
		--out build/crossings_hold > build/crossings_hold.log 2>&1 || status=1; \
	$(CROSSING_SIM) limiter_settle --corner $(CROSSINGS),typical,slow_cold,fast_hot -j 2 \
		--out build/crossings_settle > build/crossings_settle.log 2>&1 || status=1; \
	$(CROSSING_SIM) pg_hold --corner fast_wcs_hot --at vhold=1.69,1.70,1.71 -j 2 \
		--out build/crossings_pg_hold > build/crossings_pg_hold.log 2>&1 || status=1; \
	cat build/crossings.log build/crossings_hold.log build/crossings_settle.log build/crossings_pg_hold.log; \
	exit $$status

# the limiter's 0 dBm start from empty storage at typical: the rectifier's 0 dBm current with storage forced at
# eight levels, then the PMU fed by that characteristic until PG is high (results in doc/limiter_long_run.md)
limiter_long_run:
	tclsh study/limlong/limlong.tcl run typical

# bench includes and test inputs written by scripts
generated:
	$(call GENERATE,benches/include)
	tclsh tests/cases/make_cases.tcl

clean:
	rm -rf build
