SHELL := /bin/bash

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FRAME_RUN := build/signoff/ambientreadout.sim.frame/spec/frame/tt

# Crossings of the specification's ranges. Supply and temperature move from a
# locked corner with --at; only the passives swaps have corners of their own.
# Each entry is the configuration, the corner and the settings that move.
CROSSINGS := slow_hot fast_cold_low fast_hot_low tt_low tt_high slow_cold_bcs fast_hot_wcs
crossing.slow_hot := signoff/ambientreadout.toml slow_cold temp=70
crossing.fast_cold_low := signoff/ambientreadout.toml fast_hot vdd=1.08 temp=0
crossing.fast_hot_low := signoff/ambientreadout.toml fast_hot vdd=1.08
crossing.tt_low := signoff/ambientreadout.toml tt vdd=1.08
crossing.tt_high := signoff/ambientreadout.toml tt vdd=1.32
crossing.slow_cold_bcs := records/crossings.toml slow_cold_bcs
crossing.fast_hot_wcs := records/crossings.toml fast_hot_wcs

# every block's shortest bench; offset alone keeps its mismatch samples
CROSSING_BENCHES := efficiency offset wake loop noise linearity crosstalk settling frame power
CROSSING_BENCHES += $(if $(shell grep -s '^name = "overload"' signoff/ambientreadout.toml),overload)
CROSSING_SAMPLED := offset
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSINGS),crossing-$(bench).$(crossing)))

.PHONY: frame layout layout-png model-curves records rtl test crossings datasheet-plots $(CROSSING_RUNS)

# one whole-readout frame at tt, with plots
frame: rtl layout
	signoff sim signoff/ambientreadout.toml frame --corner tt
	python3 scripts/plots.py $(FRAME_RUN) build/plots

# recorded runs of the design review, outside CI, each at its corner
RECORD_RUNS := overload:slow_cold overload:fast_hot two_frames:tt supply_ramp:fast_hot vcom_rout:tt vcom_rout:slow_cold vcom_rout:fast_hot
# the model's full linearity record, 50 to 120 nA in 5 nA steps
RECORD_RUNS += model_record:tt model_record:slow_cold model_record:fast_hot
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
	  run=build/signoff/records.sim.$$bench/spec/$$bench/$$corner; \
	  log=$$run/run.log; [ -f $$log ] || log=$$run/command.log; \
	  cp $$log build/records/$$bench.$$corner.log; \
	done

# drawn SBDI core; the kit's PCells need its KLayout path
layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/sbdi_core.py

# the committed picture of the core
layout-png: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/layout_png.py

# datasheet curves at the three locked corners, outside CI
# The efficiency rows miss their limits in this sweep (eta_pct is referred to
# 5 nA), so signoff's verdict is ignored there; the plot script fails on any
# missing figure or vector.
DATASHEET_RUN := build/datasheet
DATASHEET_CORNERS := tt,slow_cold,fast_hot
DATASHEET_CURRENTS := 2n,5n,10n,20n,50n

datasheet-plots: layout
	-signoff sim signoff/ambientreadout.toml efficiency --corner $(DATASHEET_CORNERS) --at iph1=$(DATASHEET_CURRENTS) --samples 0 -j 2 --out $(DATASHEET_RUN)/eff
	signoff sim signoff/ambientreadout.toml wake --corner $(DATASHEET_CORNERS) --samples 0 -j 2 --out $(DATASHEET_RUN)/wake
	signoff sim signoff/ambientreadout.toml settling --corner $(DATASHEET_CORNERS) --samples 0 -j 2 --out $(DATASHEET_RUN)/settling
	python3 scripts/datasheet_plots.py --efficiency $(DATASHEET_RUN)/eff --wake $(DATASHEET_RUN)/wake --settling $(DATASHEET_RUN)/settling --out doc

# the model's transfer curve and linearity residual at three corners, from the model bench's parameters
model-curves: rtl layout
	signoff sim signoff/ambientreadout.toml model --corner $(DATASHEET_CORNERS) -j 3 --out $(DATASHEET_RUN)/model
	python3 scripts/model_curves.py --run $(DATASHEET_RUN)/model/spec/model --out doc/model_transfer.png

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
	  /usr/bin/time -f '%e %U %S' -o $$log.time signoff run $$config | tee $$log; code=$${PIPESTATUS[0]}; \
	  read wall user sys < <(tail -n 1 $$log.time); \
	  times="$$(awk -v w=$$wall -v u=$$user -v s=$$sys 'BEGIN { printf "%.0f s wall, %.0f s CPU (%.1f CPU-minutes)", w, u + s, (u + s) / 60 }')"; \
	  echo "signoff run $$config: $$times"; \
	  verdict=$$(grep -v '^[[:space:]]*$$' $$log | tail -n 1); \
	  case "$$verdict" in "SIGNOFF PASS"|"SIGNOFF PASS "*|"SIGNOFF OPEN"|"SIGNOFF OPEN "*) [ $$code -eq 0 ] || failed=1 ;; *) failed=1 ;; esac; \
	  summary="$$summary$$config: $${verdict:-no verdict} (exit $$code), $$times"$$'\n'; \
	done; \
	echo "== verdicts"; printf '%s' "$$summary"; \
	echo "== signoff/pending: open rows and parts not built yet"; cat signoff/pending; \
	exit $$failed

# every block's shortest bench at each crossing, outside CI (make -j2 crossings)
# A missed row does not stop the others; a run that printed no row fails at the end.
crossings: $(CROSSING_RUNS)
	@failed=0; \
	for bench in $(CROSSING_BENCHES); do for crossing in $(CROSSINGS); do \
	  out=build/crossings/$$bench.$$crossing.txt; \
	  grep -q '^row ' $$out || { echo "$$bench $$crossing: no row printed, see $$out"; failed=1; }; \
	done; done; \
	grep -h '^row ' $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSINGS),build/crossings/$(bench).$(crossing).txt)) \
	  > build/crossings/rows.txt; \
	grep -v ', met on' build/crossings/rows.txt; \
	exit $$failed

# Each run has its own folder, so two crossings of one bench may run at once.
# --at vdd= leaves the corner's dvdd alone, so a deck that uses the logic swing
# gets dvdd moved with the supply, as at every locked corner.
$(CROSSING_RUNS): crossing-%: rtl
	@mkdir -p build/crossings; \
	bench=$(word 1,$(subst ., ,$*)); crossing=$(word 2,$(subst ., ,$*)); \
	set -- $(crossing.$(word 2,$(subst ., ,$*))); config=$$1; corner=$$2; shift 2; \
	deck=$$(sed -n "/^name = \"$$bench\"$$/{n;s/^deck = \"\(.*\)\"$$/\1/p;}" signoff/ambientreadout.toml); \
	[ -f "$$deck" ] || { echo "$$bench: no deck for it in signoff/ambientreadout.toml"; exit 1; }; \
	includes=$$(sed -n 's|^\.include \$$ROOT/||p' $$deck); \
	at=""; \
	for setting in "$$@"; do \
	  at="$$at --at $$setting"; \
	  case $$setting in vdd=*) \
	    if grep -qs '{dvdd}' $$deck $$includes; then at="$$at --at dvdd=$${setting#vdd=}"; fi ;; \
	  esac; \
	done; \
	samples="--samples 0"; \
	case " $(CROSSING_SAMPLED) " in *" $$bench "*) samples="" ;; esac; \
	start=$$(date +%s); \
	signoff sim -j 1 --out build/crossings/runs/$$bench.$$crossing $$config $$bench --corner $$corner $$at $$samples \
	  > build/crossings/$$bench.$$crossing.txt 2>&1; code=$$?; \
	echo "$$bench $$crossing ($$corner$$at): exit $$code, $$(( $$(date +%s) - start )) s"
