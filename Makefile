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

.PHONY: lane lane-short lane-standin lane-trial test pytest signoff sweeps channels blocks clean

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

# what CI runs
test: pytest signoff

pytest:
	$(RUN) -m pytest -q tests

signoff:
	signoff run signoff/lane.toml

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
