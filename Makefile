SHELL := /bin/bash

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FRAME_RUN := build/signoff/ambientreadout.sim.frame/spec/frame/tt

CROSSING_CONFIG := records/crossings.toml
CROSSING_CORNERS := slow_hot fast_cold_low slow_cold_bcs fast_hot_wcs tt_low tt_high
CROSSING_BENCHES := efficiency offset wake loop noise linearity crosstalk settling frame power
CROSSING_TARGETS := $(addprefix crossings-,$(CROSSING_BENCHES))

.PHONY: frame layout layout-png records rtl test crossings $(CROSSING_TARGETS)

# one whole-readout frame at tt, with plots
frame: rtl layout
	signoff sim signoff/ambientreadout.toml frame --corner tt
	python3 scripts/plots.py $(FRAME_RUN) build/plots

# recorded runs of the design review, outside CI, each at its corner
RECORD_RUNS := overload:slow_cold overload:fast_hot two_frames:tt supply_ramp:fast_hot vcom_rout:tt vcom_rout:slow_cold vcom_rout:fast_hot
# supply_ramp reads device currents by instance name, which only the schematic keeps
SCHEMATIC_RECORDS := supply_ramp

records: rtl layout
	mkdir -p build/records
	@for run in $(RECORD_RUNS); do \
	  bench=$${run%%:*}; corner=$${run##*:}; \
	  echo "== $$bench at $$corner"; \
	  start=$$(date +%s); \
	  view=; case " $(SCHEMATIC_RECORDS) " in *" $$bench "*) view=--schematic ;; esac; \
	  signoff sim records/records.toml $$bench --corner $$corner $$view | tee build/records/$$bench.$$corner.txt; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || exit 1; \
	  echo "wall_s = $$(( $$(date +%s) - start ))" >> build/records/$$bench.$$corner.txt; \
	  cp build/signoff/records.sim.$$bench/spec/$$bench/$$corner/run.log build/records/$$bench.$$corner.log; \
	done

# drawn SBDI core; the kit's PCells need its KLayout path
layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/sbdi_core.py

# the committed picture of the core
layout-png: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/layout_png.py

rtl:
	mkdir -p build && iverilog -g2012 -o build/sequencer.vvp rtl/sequencer.sv

# CI: unit tests, then every configuration whole
test: rtl layout
	@failed=0; summary=""; \
	python3 -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest: no tests were collected"; failed=1; \
	elif [ $$status -ne 0 ]; then echo "pytest: exit $$status"; failed=1; fi; \
	if [ -z "$(CONFIGS)" ]; then echo "no signoff configuration in signoff/"; failed=1; fi; \
	mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	  log=build/logs/signoff-$$(basename $$config .toml).log; \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee $$log; code=$${PIPESTATUS[0]}; \
	  verdict=$$(grep -v '^[[:space:]]*$$' $$log | tail -n 1); \
	  case "$$verdict" in "SIGNOFF PASS"|"SIGNOFF PASS "*|"SIGNOFF OPEN"|"SIGNOFF OPEN "*) [ $$code -eq 0 ] || failed=1 ;; *) failed=1 ;; esac; \
	  summary="$$summary$$config: $${verdict:-no verdict} (exit $$code)"$$'\n'; \
	done; \
	echo "== verdicts"; printf '%s' "$$summary"; \
	echo "== signoff/pending: open rows and parts not built yet"; cat signoff/pending; \
	exit $$failed

# every block's shortest bench at each crossing corner, outside CI
crossings: $(CROSSING_TARGETS)
	@grep -h '^row ' $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner).txt)) \
	  | tee build/crossings/rows.txt | grep -v ', met on' || true

# signoff empties a bench's run folder at every call, so one bench takes its
# corners in turn and only different benches run in parallel (make -j3). A
# missed row does not stop the others; a run that printed no row fails.
$(CROSSING_TARGETS): crossings-%: rtl
	@mkdir -p build/crossings; failed=0; \
	for corner in $(CROSSING_CORNERS); do \
	  out=build/crossings/$*.$$corner.txt; \
	  signoff sim $(CROSSING_CONFIG) $* --corner $$corner > $$out 2>&1; \
	  echo "$* $$corner: exit $$?"; \
	  grep -q '^row ' $$out || { echo "$* $$corner: no row printed, see $$out"; failed=1; }; \
	done; \
	exit $$failed
