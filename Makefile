# quietpulse: benches, tests and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))
BLOCK_BENCHES := bias_loop vco_block divider_block window_block output_block wake mode mode_en_high trim model
CROSSINGS := ss_cold_bcs,ff_lowv_hot_bcs,ff_lowv_hot_wcs

.PHONY: all requirements layout chain blocks crossings mode-orders montecarlo polarity-timing pytest signoff test datasheet clean

all: chain

# the Python packages that the measurements and trim program import
requirements:
	$(PYTHON) -m pip install -q -r requirements.txt

# whole macro at typical, printing its figures
chain: requirements layout
	signoff sim signoff/quietpulse.toml chain --corner tt

# block benches used while designing
blocks: requirements layout
	signoff sim benches/blocks.toml bias_loop --corner tt
	signoff sim benches/blocks.toml vco_block --corner tt
	signoff sim benches/blocks.toml divider_block --corner tt
	signoff sim benches/blocks.toml window_block --corner tt
	signoff sim benches/blocks.toml output_block --corner tt

# each block's bench, the trim bench and the model bench at the crossings of the
# ranges, outside CI, one bench after another with its three crossings side by
# side; the logs and CPU times land in build/crossings/ and doc/crossings.rst
# records them
crossings: requirements layout
	mkdir -p build/crossings
	@failed=""; \
	for bench in $(BLOCK_BENCHES); do \
		echo "== signoff sim benches/blocks.toml $$bench --corner $(CROSSINGS) -j 3"; \
		/usr/bin/time -f "%e s elapsed, %U s user" -o build/crossings/$$bench.time \
			signoff sim benches/blocks.toml $$bench --corner $(CROSSINGS) -j 3 --samples 0 \
			--out build/signoff/cross.$$bench > build/crossings/$$bench.log 2>&1 || failed="$$failed $$bench"; \
		cat build/crossings/$$bench.time; \
		grep "^$$bench " build/crossings/$$bench.log || tail -3 build/crossings/$$bench.log; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi

# PD rising and falling while EN stays high, at the sign-off corners side by
# side, outside CI; the order with EN rising inside the wake is the sign-off's
# mode bench
ORDER_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_cold_bcs
mode-orders: requirements layout
	mkdir -p build/orders
	@echo "== signoff sim benches/blocks.toml mode_en_high --corner $(ORDER_CORNERS) -j 3"
	@/usr/bin/time -f "%e s elapsed, %U s user" -o build/orders/orders.time \
		signoff sim benches/blocks.toml mode_en_high --corner $(ORDER_CORNERS) -j 3 --samples 0 \
		--out build/signoff/orders > build/orders/orders.log 2>&1; \
	status=$$?; cat build/orders/orders.time; \
	grep "^mode_en_high " build/orders/orders.log || tail -5 build/orders/orders.log; \
	exit $$status

# the trim bench over 30 fixed-seed mismatch samples at tt, outside CI;
# doc/montecarlo.rst is generated from its run folders
MONTECARLO := signoff sim signoff/quietpulse.toml trim --corner tt --samples 30
montecarlo: requirements layout
	mkdir -p build
	$(MONTECARLO) > build/montecarlo.log 2>&1; status=$$?; tail -3 build/montecarlo.log; exit $$status
	$(PYTHON) -m quietpulse.montecarlo build/signoff/quietpulse.sim.trim/spec/trim "$(MONTECARLO)" > build/montecarlo.rst
	mv build/montecarlo.rst doc/montecarlo.rst

# POL setup and hold about DIVOUT's falling edge at tt and the two extreme
# corners side by side, outside CI; the datasheet records the figures
TIMING_CORNERS := tt,ss_cold,ff_hot
polarity-timing: requirements layout
	mkdir -p build/polarity
	@echo "== signoff sim benches/blocks.toml polarity --corner $(TIMING_CORNERS) -j 3"
	@signoff sim benches/blocks.toml polarity --corner $(TIMING_CORNERS) -j 3 --samples 0 \
		--out build/signoff/polarity > build/polarity/polarity.log 2>&1 || { tail -5 build/polarity/polarity.log; exit 1; }
	@grep "^polarity " build/polarity/polarity.log

# tests/test_layout.py reads the drawn core
pytest: requirements layout
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(SIGNED); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: pytest signoff

# the datasheet's plots in doc/plots/, drawn from the sign-off run's outputs;
# it needs a finished make signoff and runs no simulation itself
datasheet: requirements
	$(PYTHON) doc/plots.py build/signoff/quietpulse

clean:
	rm -rf build

# drawn VCO core: build/gds/vco_core.gds and its picture in doc/
layout:
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vco_core.py
