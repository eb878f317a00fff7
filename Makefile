CONFIG := signoff/miyarc.toml
PYTHON ?= python3
CORNER ?= tt
SIM := build/signoff/miyarc.sim

# corners as configured in the locked limits
CORNERS := $(shell awk '/^\[\[corner\]\]/ {inside = 1; next} /^\[/ {inside = 0} \
  inside && $$1 == "name" {gsub(/"/, "", $$3); print $$3}' signoff/miyarc.limits.toml)
ifeq ($(strip $(CORNERS)),)
$(error signoff/miyarc.limits.toml names no corner: copy the locked limits first)
endif
ifneq ($(words $(CORNER)),1)
$(error CORNER must name one corner of $(CONFIG): $(CORNERS))
endif
ifeq ($(filter $(CORNER),$(CORNERS)),)
$(error CORNER=$(CORNER) is not a corner of $(CONFIG): $(CORNERS))
endif

BENCHES := loop_full tuning core divider output pump window standby filter model relock wake wake_all pick pick_all logic flow osc_wake track noise

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# the drawn block's extraction that every bench simulates, remade when older than its sources
MERGED := build/layout/vco_tune_merged.spice
LAYOUT_SOURCES := layout/vco_tune.tcl layout/merge.py spice/vco_tune.spice signoff/tune.toml signoff/tune.limits.toml

.PHONY: all deps kit loop bringup $(BENCHES) model-cases test signoff pending clean gds layout layout-png tune area power

all: loop

deps: kit
	bash .ci/install

kit:
	@bash .ci/kit

# signoff sim exits 1 while a row of the bench is open, so the run counts as made when the bench
# wrote its plot
# main job: the loop bench at one corner, settling run and ten cycles on transistors, and the
# settling run's lock transient
loop: deps $(MERGED)
	@echo "loop bench at $(CORNER): about 17 minutes on one core at tt, each ngspice run logged as it"
	@echo "starts and ends; follow it with tail -F $(SIM).loop.$(CORNER)/spec/loop/$(CORNER)/command.log"
	signoff sim $(CONFIG) loop --corner $(CORNER) --out $(SIM).loop.$(CORNER) \
	  || test -f $(SIM).loop.$(CORNER)/spec/loop/$(CORNER)/lock_transient.png
	cp $(SIM).loop.$(CORNER)/spec/loop/$(CORNER)/lock_transient.png doc/lock_settle_$(CORNER).png

# the whole transistor loop at every corner, run before a release and whenever a loop block changes
loop_full: deps $(MERGED)
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) loop_full --corner $$corner --out $(SIM).loop_full.$$corner \
	    || test -f $(SIM).loop_full.$$corner/spec/loop_full/$$corner/lock_transient.png || exit 1; \
	  cp $(SIM).loop_full.$$corner/spec/loop_full/$$corner/lock_transient.png doc/lock_transient_$$corner.png; \
	done

tuning: deps $(MERGED)
	signoff sim $(CONFIG) tuning --corner $(CORNER) --out $(SIM).tuning.$(CORNER) \
	  || test -f $(SIM).tuning.$(CORNER)/spec/tuning/$(CORNER)/tuning.png
	cp $(SIM).tuning.$(CORNER)/spec/tuning/$(CORNER)/tuning.png doc/tuning_$(CORNER).png

bringup: deps $(MERGED)
	signoff sim $(CONFIG) bringup_behavioural bringup_pump --corner $(CORNER) --out $(SIM).bringup.$(CORNER)

# the jitter estimate is specified at tt alone
noise: deps $(MERGED)
	signoff sim $(CONFIG) noise --corner tt --out $(SIM).noise.tt \
	  || test -f $(SIM).noise.tt/spec/noise/tt/phase_noise.png
	cp $(SIM).noise.tt/spec/noise/tt/phase_noise.png doc/phase_noise_tt.png

core divider output pump window standby filter model relock wake wake_all pick osc_wake track: deps $(MERGED)
	signoff sim $(CONFIG) $@ --corner $(CORNER) --out $(SIM).$@.$(CORNER)

# the pick bench with both /2 states and the aperture points at every corner; it carries no row,
# and a corner whose run fails does not stop the others
pick_all: deps $(MERGED)
	@status=0; for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) pick_all --corner $$corner --out $(SIM).pick_all.$$corner || status=1; \
	done; exit $$status

logic: deps $(MERGED)
	signoff sim $(CONFIG) logic --out $(SIM).logic

# the logic through the stock OpenROAD flow, timed at its slow and fast corners
flow: deps $(MERGED)
	signoff sim $(CONFIG) flow --out $(SIM).flow

# supply power of each block at tt, one short run of the whole loop; it carries no row
power: deps $(MERGED)
	signoff sim $(CONFIG) power --corner tt --out $(SIM).power.tt

# device area of the blocks not drawn, times a layout factor
area:
	$(PYTHON) -m bench.area

# model parameters for the logic bench, one file a corner, from the model bench at that corner
model-cases: deps $(MERGED)
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --out $(SIM).model.$$corner >/dev/null; \
	  cp $(SIM).model.$$corner/spec/model/$$corner/parameters.json tests/cases/model_$$corner.json || exit 1; \
	done

# drawn block: Magic writes no useful exit code, so the GDS is removed first and must reappear
define draw
	rm -rf build/layout
	mkdir -p build/layout
	$(MAGIC) layout/vco_tune.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/vco_tune.gds || { tail -20 build/layout/magic.log; echo "layout: no GDS written"; exit 1; }
endef

# the extraction for the loop benches, which signoff extract writes only for a layout that matches
# its schematic
define extract
	rm -f build/extracted/vco_tune.spice
	signoff extract signoff/tune.toml vco_tune
	$(PYTHON) -m layout.merge build/extracted/vco_tune.spice $(MERGED)
endef

gds: kit
	$(draw)

layout: kit
	$(draw)
	$(extract)

$(MERGED): $(LAYOUT_SOURCES) | kit
	$(draw)
	$(extract)

layout-png: gds
	klayout -zz -r layout/render.py
	@test -s doc/layout_vco_tune.png
	$(PYTHON) -m bench.plots doc/layout_vco_tune.png "make layout-png, layout/render.py"

tune: deps $(MERGED)
	signoff sim signoff/tune.toml tune --corner $(CORNER) --out build/signoff/tune.sim.$(CORNER)

test: deps
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff
	$(MAKE) pending

signoff: $(MERGED)
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
