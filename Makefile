# annex-quad receiver slice

PYTHON ?= python3
RUN = PYTHONPATH=model $(PYTHON)
CORNER ?= tt
BLOCK_BENCHES = c2c_block demux_block div lvl lvl_step pi_block sampler_block

# signoff sim writes a command bench's output to its log and prints the figures at the end,
# so the log is followed while the bench runs
SIM = sim() { rm -f build/signoff/lane.sim.$$1/spec/$$1/$(CORNER)/command.log; signoff sim signoff/lane.toml $$1 --corner $(CORNER) & pid=$$!; \
	tail -F -n +1 --pid=$$pid build/signoff/lane.sim.$$1/spec/$$1/$(CORNER)/command.log 2>/dev/null; \
	wait $$pid; }; sim

.PHONY: lane lane-short lane-standin lane-trial range sampler-placement test pytest signoff sweeps channels blocks clean

# the transistor lane on the long channel
lane:
	@$(SIM) lane

lane-short:
	@$(SIM) lane_short

# every block replaced by its behavioural stand-in, for debugging the bench
lane-standin:
	@$(SIM) lane_standin

# the whole slice alone at fixed codes, to compare solver settings, for example
# make lane-trial TRIAL="--codes 42,1,35,-1,-35,50 --tau 344 --aperture 9 --symbols 24 --option klu"
lane-trial:
	@export LANE_TRIAL='$(TRIAL)'; $(SIM) lane_trial

# The range bench on every channel at every corner, one run at a time, and its table in doc/range.md.
# A run that fails keeps its log, and the table records it. Fewer runs, for example
# make range RANGE_CHANNELS="route20 route30" RANGE_CORNERS=tt
RANGE_CHANNELS ?= short route15 route20 route30 route35 long
RANGE_CORNERS ?= tt ss ff
RANGE_LOG = build/signoff/lane.sim.range_pick/spec/range_pick

range:
	@mkdir -p build/range
	@for corner in $(RANGE_CORNERS); do for channel in $(RANGE_CHANNELS); do \
		kept=build/range/$$channel.$$corner; rm -f $$kept.*; \
		echo "range bench: $$channel channel at $$corner"; \
		git describe --always --dirty > $$kept.commit; \
		RANGE_CHANNEL=$$channel signoff sim signoff/lane.toml range_pick --corner $$corner > $$kept.sim 2>&1; \
		cp $(RANGE_LOG)/$$corner/command.log $$kept.log 2>/dev/null || echo "no log: see $$kept.sim"; \
	done; done
	$(RUN) -m annexq.rangetable build/range doc/range.md

# The sampler bench with training's placement at tt and ff, which CI prints at ss only, one corner at
# a time, and its table in doc/sampler_placement.md. A run that fails keeps its log, and the table
# records it. ANNEXQ_WORKERS caps the seeds run side by side.
SAMPLER_CORNERS ?= tt ff
SAMPLER_KEPT = build/sampler_placement

sampler-placement:
	@mkdir -p $(SAMPLER_KEPT)
	@for corner in $(SAMPLER_CORNERS); do \
		kept=$(SAMPLER_KEPT)/$$corner; rm -rf $$kept.* $(SAMPLER_KEPT)/sim.$$corner; \
		echo "sampler bench with the placement at $$corner"; \
		git describe --always --dirty > $$kept.commit; \
		SAMPLER_PLACEMENT=1 signoff sim signoff/lane.toml sampler --corner $$corner \
			--out $(SAMPLER_KEPT)/sim.$$corner > $$kept.sim 2>&1; \
		cp $(SAMPLER_KEPT)/sim.$$corner/spec/sampler/$$corner/command.log $$kept.log 2>/dev/null \
			|| echo "no log: see $$kept.sim"; \
	done
	$(RUN) -m annexq.samplerbench --table $(SAMPLER_KEPT) doc/sampler_placement.md

# what CI runs
test: pytest signoff

pytest:
	$(RUN) -m pytest -q tests

# Every simulator run waits for a core of its own (annexq.spice.core), so signoff may start twice as
# many benches as there are cores, and a bench that waits does not keep a later one from starting.
JOBS ?= $(shell echo $$(( 2 * $$(nproc) )))

signoff:
	signoff run -j $(JOBS) signoff/lane.toml

sweeps:
	for corner in tt ss ff; do signoff sim signoff/lane.toml sweeps --corner $$corner || exit 1; done

# the channel loss deck and its plot, at tt
channels: CORNER = tt
channels:
	@$(SIM) channels

blocks:
	for bench in $(BLOCK_BENCHES); do signoff sim signoff/lane.toml $$bench --corner $(CORNER) || exit 1; done

clean:
	rm -rf build
