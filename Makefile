CONFIG := signoff/miyarc.toml
PYTHON ?= python3
CORNER ?= tt

.PHONY: all deps loop bringup tuning wake core divider output pump window standby test signoff pending clean

all: loop

deps:
	bash .ci/install

LOOP_RUN := build/signoff/miyarc.sim.loop/spec/loop/$(CORNER)
TUNING_RUN := build/signoff/miyarc.sim.tuning/spec/tuning/$(CORNER)

# signoff sim exits 1 while a row of the bench is open (model_agreement has no model yet, and
# drift_margin is missed), so the run counts as made when the bench wrote its plot
# main job: the transistor loop at one corner, and its lock transient
loop: deps
	signoff sim $(CONFIG) loop --corner $(CORNER) || test -f $(LOOP_RUN)/lock_transient.png
	cp $(LOOP_RUN)/lock_transient.png doc/lock_transient_$(CORNER).png

bringup: deps
	signoff sim $(CONFIG) bringup_behavioural bringup_pump --corner $(CORNER)

tuning: deps
	signoff sim $(CONFIG) tuning --corner $(CORNER) || test -f $(TUNING_RUN)/tuning.png
	cp $(TUNING_RUN)/tuning.png doc/tuning_$(CORNER).png

wake core divider output pump window standby: deps
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test: deps
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff
	$(MAKE) pending

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
