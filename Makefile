# quietpulse: benches, tests and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all chain blocks pytest signoff test clean

all: chain

# whole macro at typical, printing its figures
chain:
	signoff sim signoff/quietpulse.toml chain --corner tt

# block benches used while designing
blocks:
	signoff sim benches/blocks.toml vco_block --corner tt
	signoff sim benches/blocks.toml divider_block --corner tt
	signoff sim benches/blocks.toml output_block --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(SIGNED); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf build

# drawn VCO core: build/gds/vco_core.gds and its picture in doc/
.PHONY: layout
layout:
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vco_core.py
