# annex-quad receiver slice

PYTHON ?= python3
RUN = PYTHONPATH=model $(PYTHON)
CORNER ?= tt
STANDINS = rx_bias,rx_cg,rx_ctle,rx_lvl,rx_sampler,rx_gray,rx_demux,rx_pi,rx_c2c,rx_div

.PHONY: lane lane-short lane-standin test pytest signoff sweeps channels blocks clean

# the transistor lane on the long channel
lane:
	$(RUN) -m annexq.lane --corner $(CORNER) --channel long

lane-short:
	$(RUN) -m annexq.lane --corner $(CORNER) --channel short

# every block replaced by its behavioural stand-in, for debugging the bench
lane-standin:
	$(RUN) -m annexq.lane --corner $(CORNER) --standin $(STANDINS)

# what CI runs
test: pytest signoff

pytest:
	$(RUN) -m pytest -q tests

signoff:
	signoff run signoff/lane.toml

sweeps:
	$(RUN) -m annexq.sweeps

channels:
	$(RUN) -m annexq.spice benches/channels/loss.sp --corner tt
	$(RUN) -m annexq.channel --plot doc/channel_loss.png

blocks:
	for deck in benches/blocks/*_tb.sp; do $(RUN) -m annexq.spice $$deck --corner $(CORNER) || exit 1; done

clean:
	rm -rf build
