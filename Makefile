#------------------------------------------------------------------------------
# Makefile  build, typical run and tests of the buffer
#------------------------------------------------------------------------------

CONFIG    := signoff/buffer.toml
VVP       := build/rtl/wake_seq.vvp
RTL       := rtl/wake_seq.sv rtl/wake_seq_cosim.sv
PYTHON    ?= python3
JOBS      ?= $(shell nproc)
TYPICAL   := build/signoff/typical

.PHONY: all rtl typical test pytest signoff blocks crossings ranges clean layout layout-png kit-rules \
        datasheet records flow-png

all: rtl layout

# ---- Sequencer for d_cosim ----

rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s wake_seq_cosim $(RTL)

# ---- The main job: the buffer at typical ----

typical: rtl layout
	signoff sim $(CONFIG) wake ac power --corner tt -j $(JOBS) --out $(TYPICAL)
	@cat $(TYPICAL)/spec/table.md

# ---- Tests ----

test: pytest signoff kit-rules

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, the locked limits aside. All run side by side, each into
# its own log, and the logs are printed with the buffer's last.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
ORDER   := $(filter-out $(CONFIG),$(CONFIGS)) $(CONFIG)
LOGS    := build/signoff-logs

signoff: rtl layout
	@mkdir -p $(LOGS); status=0; \
	for config in $(ORDER); do \
	    name=$$(basename $$config .toml); rm -f $(LOGS)/$$name.status; \
	    (signoff run $$config > $(LOGS)/$$name.log 2>&1; echo $$? > $(LOGS)/$$name.status) & \
	done; wait; \
	for config in $(ORDER); do \
	    name=$$(basename $$config .toml); cat $(LOGS)/$$name.log; \
	    [ "$$(cat $(LOGS)/$$name.status 2>/dev/null)" = 0 ] || { echo "$$config: no verdict or a failure"; status=1; }; \
	done; exit $$status

# ---- Drawn cells ----

KLAYOUT_PYTHON ?= $(PYTHON_EXE)
CELLS          := $(filter-out plot_layout cell_tools buffer_core write_lef,$(notdir $(basename $(wildcard layout/*.py))))
DRAWN          := $(CELLS) buffer_core
GDS            := $(DRAWN:%=build/gds/%.gds)
LEF            := build/lef/buffer_core.lef

# The kit's PCell library writes its modules under fixed names in the temporary
# directory, so every KLayout run gets a directory of its own.
KLAYOUT_RUN = tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# the cells first, then the macro that places them, then its abstract
layout:
	@for cell in $(DRAWN); do \
	    $(KLAYOUT_RUN) klayout -zz -r layout/$$cell.py || exit 1; rm -rf $$tmp; \
	done
	$(KLAYOUT_PYTHON) layout/write_lef.py build/gds/buffer_core.gds $(LEF)

layout-png: layout
	@for cell in $(DRAWN); do \
	    $(KLAYOUT_RUN) $(KLAYOUT_PYTHON) layout/plot_layout.py build/gds/$$cell.gds \
	        doc/plots/$${cell}_layout.png || exit 1; rm -rf $$tmp; \
	done

# the sequencer through the stock flow, outside sign-off, and its routed view
ROUTED := build/flow/results/ihp-sg13g2/wake_seq/base/6_final.gds

flow-png:
	sh flow/run_flow.sh
	$(KLAYOUT_RUN) $(KLAYOUT_PYTHON) layout/plot_layout.py $(ROUTED) doc/plots/wake_seq_routed.png --size 900 900 \
	    --source "the stock flow's 6_final.gds"

kit-rules: layout
	@for gds in $(GDS); do echo "---- $$gds"; $(KLAYOUT_PYTHON) scripts/kit_rules.py $$gds || exit 1; done

# ---- Block benches and crossings, outside sign-off ----

CORNER        ?= tt
BLOCK_NAMES   := $(notdir $(basename $(wildcard benches/blocks/*.sp)))
CROSSINGS     := ss_cold ss_low_hot ss_high_cold ss_high_hot ff_low_cold ff_low_hot ff_high_cold ff_hot \
                 ss_bcs ff_wcs
BLOCK_DIR      = build/blocks/$(CORNER)

blocks:
	mkdir -p $(BLOCK_DIR)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BLOCK_DIR)/.spiceinit
	echo "set num_threads=1" >> $(BLOCK_DIR)/.spiceinit
	$(PYTHON) scripts/block_corner.py $(CORNER) > $(BLOCK_DIR)/setup.spice
	@for name in $(BLOCK_NAMES); do \
	    (cd $(BLOCK_DIR) && PDK=ihp-sg13g2 ngspice -b $(abspath benches/blocks)/$$name.sp > $$name.log 2>&1) \
	        || echo "$$name at $(CORNER): ngspice exited with an error"; \
	    echo "---- $$name at $(CORNER)"; \
	    grep -E '^[a-z_0-9]+ *= ' $(BLOCK_DIR)/$$name.log || echo "$$name at $(CORNER): no figures"; \
	done

# The buffer's loop, wake-up and gain setting at every combination of slow or fast process with either end of the
# supply and temperature ranges; passive crossings have no sign-off corner, so they are
# covered by the block benches alone. A missed row makes signoff sim exit non-zero, and the
# next run still goes on, so that all are recorded.
crossings: rtl layout
	@for corner in $(CROSSINGS); do $(MAKE) --no-print-directory blocks CORNER=$$corner; done
	-signoff sim $(CONFIG) ac wake eeg_ac eeg_switch --samples 0 --corner ss_cold --at vdd=0.55,0.65 --at temp=0,70 \
	    --out build/crossings/ss
	-signoff sim $(CONFIG) ac wake eeg_ac eeg_switch --samples 0 --corner ff_hot --at vdd=0.55,0.65 --at temp=0,70 \
	    --out build/crossings/ff

# ---- Integration ranges, outside CI ----

# The loop and the wake-up at every corner with a heavier load on out, and at the slow
# and fast corners with iref beyond its range, for the README's integration rules.
RANGES := build/ranges

ranges: rtl layout
	-signoff sim $(CONFIG) ac wake --samples 0 --at cload=7.5e-12,10e-12,15e-12 --out $(RANGES)/cload
	-signoff sim $(CONFIG) ac wake --samples 0 --corner ss_cold --at iref=3e-9,3.5e-9 --out $(RANGES)/iref_low
	-signoff sim $(CONFIG) ac wake --samples 0 --corner ff_hot --at iref=7e-9,8e-9 --out $(RANGES)/iref_high

# ---- Long records of the model, outside CI ----

MODEL_RUN := build/model/tt

records: rtl layout
	signoff sim $(CONFIG) model --corner tt --samples 0 --out $(MODEL_RUN)
	$(PYTHON) scripts/make_ecg_case.py
	$(PYTHON) scripts/records.py --run $(MODEL_RUN)/spec/model/tt

# ---- Datasheet curves and table, from the last sign-off run ----

RUN      ?= build/signoff/buffer
RUN_NAME ?= signoff run signoff/buffer.toml

datasheet:
	$(PYTHON) scripts/plot_datasheet.py $(RUN) doc/plots "$(RUN_NAME)"
	$(PYTHON) scripts/datasheet_table.py $(RUN) "$(RUN_NAME)" \
	    > build/datasheet_table.rst
	mv build/datasheet_table.rst doc/datasheet_table.rst

clean:
	rm -rf build
