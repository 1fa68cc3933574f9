PYTHON ?= python3
CORNER ?= typical

.PHONY: all build lane test plots signoff clean

all: build test

build:
	$(PYTHON) -m compileall -q model benches

lane:
	signoff sim signoff/agocoil.toml lane --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

plots: doc/plots/channel_loss.png

doc/plots/channel_loss.png: channel/coil_pair.spice model/channel.py model/plot_channel.py
	$(PYTHON) -m model.plot_channel $@

signoff:
	signoff run signoff/agocoil.toml

clean:
	rm -rf build .pytest_cache
