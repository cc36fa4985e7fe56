#------------------------------------------------------------------------------
# Makefile  build, typical run and tests of the buffer
#------------------------------------------------------------------------------

CONFIG    := signoff/buffer.toml
VVP       := build/rtl/wake_seq.vvp
RTL       := rtl/wake_seq.sv rtl/wake_seq_cosim.sv
PYTHON    ?= python3
JOBS      ?= $(shell nproc)
TYPICAL   := build/signoff/typical

.PHONY: all rtl typical test pytest signoff blocks clean

all: rtl

# ---- Sequencer for d_cosim ----

rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s wake_seq_cosim $(RTL)

# ---- The main job: the buffer at typical ----

typical: rtl
	signoff sim $(CONFIG) wake ac power --corner tt -j $(JOBS) --out $(TYPICAL)
	@cat $(TYPICAL)/spec/table.md

# ---- Tests ----

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

# ---- Block benches, outside sign-off ----

BLOCK_BENCHES := $(wildcard benches/blocks/*.sp)

blocks: $(BLOCK_BENCHES:benches/blocks/%.sp=build/blocks/%.log)

build/blocks/.spiceinit:
	mkdir -p build/blocks
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $@

build/blocks/%.log: benches/blocks/%.sp | build/blocks/.spiceinit
	cd build/blocks && PDK=ihp-sg13g2 ngspice -b $(abspath $<) > $(notdir $@) 2>&1
	@grep -E '^[a-z_0-9]+ *= ' $@ || true

clean:
	rm -rf build
