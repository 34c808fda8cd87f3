# Tcl measurement tests, then the sign-off of every configuration in signoff/
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/maple_wick.toml

.PHONY: test tests signoff chip stage vc_study generated clean

test: tests signoff

tests:
	tclsh tests/run.tcl

signoff:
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

# bench includes and test inputs written by scripts
generated:
	tclsh benches/include/preset.tcl xdut benches/include/rectifier_preset.inc
	tclsh benches/include/preset.tcl xdut.xrect benches/include/chip_preset.inc
	tclsh benches/include/windows.tcl xdut benches/include/rectifier_windows.inc
	tclsh benches/include/windows.tcl xdut.xrect benches/include/chip_windows.inc
	tclsh benches/include/lvpairs.tcl benches/include/chip_lvpairs.inc
	tclsh tests/cases/make_cases.tcl

clean:
	rm -rf build
