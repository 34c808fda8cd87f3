# Tcl measurement tests, then the sign-off of every configuration in signoff/
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/maple_wick.toml

GENERATE = tclsh benches/include/preset.tcl xdut $(1)/rectifier_preset.inc && \
	tclsh benches/include/preset.tcl xdut.xrect $(1)/chip_preset.inc && \
	tclsh benches/include/windows.tcl xdut $(1)/rectifier_windows.inc && \
	tclsh benches/include/lvpairs.tcl $(1)/chip_lvpairs.inc

.PHONY: test tests signoff regenerate chip stage vc_study comp_study limiter_candidate step_check cold_start limiter_long_run generated clean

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

# the rectifier from every node at 0 V at -20 dBm, slow_cold (results in doc/cold_start.md)
cold_start:
	tclsh study/coldstart/cold_start.tcl slow_cold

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
