CONFIG := signoff/miyarc.toml
PYTHON ?= python3
CORNER ?= tt

.PHONY: all deps loop bringup tuning wake core divider output pump window standby test signoff pending clean

all: loop

deps:
	bash .ci/install

# main job: the transistor loop at one corner, and its lock transient
loop: deps
	signoff sim $(CONFIG) loop --corner $(CORNER)
	cp build/signoff/miyarc.sim.loop/spec/loop/$(CORNER)/lock_transient.png doc/lock_transient_$(CORNER).png

bringup: deps
	signoff sim $(CONFIG) bringup_behavioural bringup_pump --corner $(CORNER)

tuning: deps
	signoff sim $(CONFIG) tuning --corner $(CORNER)
	cp build/signoff/miyarc.sim.tuning/spec/tuning/$(CORNER)/tuning.png doc/tuning_$(CORNER).png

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
