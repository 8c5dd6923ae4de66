# micwake: build, benches and sign-off
SIGNOFF ?= signoff
CONFIG := signoff/micwake.toml
CORNER ?= tt
export OPENBLAS_NUM_THREADS := 1

.PHONY: all build test pytest signoff demo wake-nofs pending clean

all: build

# Python packages of the measurement code, the model bench and the layout script
.PHONY: python-packages
python-packages: build/python-packages.stamp

build/python-packages.stamp: requirements.txt
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build
	touch $@

build: build/python-packages.stamp build/logic/micwake_seq.vvp build/logic/micwake_seq_cells.spice build/model/micwake.osdi layout pex

build/logic/micwake_seq.vvp: logic/micwake_seq.sv logic/build.sh
	bash logic/build.sh

# synthesised sequencer, and the same netlist on the kit's standard cells
build/logic/micwake_seq_synth.v: logic/micwake_seq.sv logic/flow.sh logic/flow/config.mk logic/flow/constraint.sdc
	bash logic/flow.sh synth

build/logic/micwake_seq_cells.spice: build/logic/micwake_seq_synth.v logic/netlist_spice.py
	python3 logic/netlist_spice.py $< -o $@ --ports clk rst_n enable bias_en fs ready

# Verilog-A model of the macro
build/model/micwake.osdi: model/micwake.va
	mkdir -p build/model
	openvaf model/micwake.va -o $@

# the whole stock flow with its figures, into build/flow
.PHONY: flow
flow:
	bash logic/flow.sh

# sequencer testbench and reset test in Icarus
.PHONY: seq
seq: build/logic/micwake_seq_synth.v
	bash logic/seq.sh

# Every configuration in signoff/ (the locked limits files are included by them), the long micwake
# run first; pytest and the drawn cells' short runs take a core each beside it
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_RUNS := signoff-micwake $(filter-out signoff-micwake,$(patsubst signoff/%.toml,signoff-%,$(CONFIGS)))
test: build
	$(MAKE) --no-print-directory -j$(words pytest $(SIGNOFF_RUNS)) --output-sync=target $(SIGNOFF_RUNS) pytest

pytest: build
	python3 -m pytest -q tests

signoff: $(SIGNOFF_RUNS)

.PHONY: $(SIGNOFF_RUNS)
$(SIGNOFF_RUNS): signoff-%: build
	$(SIGNOFF) run signoff/$*.toml

# the whole chain at one corner, figures only
demo: build
	$(SIGNOFF) sim $(CONFIG) ac noise stab wake pd model seq rx --corner $(CORNER) --samples 0 --out build/signoff/demo

# wake-up with fs held low, for the datasheet; outside CI
wake-nofs: build
	$(SIGNOFF) sim $(CONFIG) wake_nofs --corner $(CORNER) --out build/signoff/wake_nofs

# settling tail after a wake-up, to 8 us after enable, against a chain enabled from its operating
# point; about 11 CPU minutes a corner, outside CI
TAIL_CORNERS ?= tt ss_cold
.PHONY: wake-tail
wake-tail: build
	for corner in $(TAIL_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) wake_tail --corner $$corner --samples 0 --out build/signoff/wake_tail_$$corner || exit 1; done

# shortest benches at the corner crossings, outside CI; CROSSINGS_JOBS=4 on an idle machine,
# CROSSINGS_BLOCKS=rx or lna runs one block's cases and keeps the other's in the run folder,
# CROSSINGS_DOCUMENT writes the document elsewhere, COMPARE=folder of an earlier crossings run, and the p1db and blocker runs recorded when present
CROSSINGS_JOBS ?= 2
.PHONY: crossings
crossings: build
	python3 crossings/report.py --jobs $(CROSSINGS_JOBS) $(if $(SCHEMATIC),--schematic) $(if $(CROSSINGS_OUT),--out $(CROSSINGS_OUT)) \
	  $(if $(CROSSINGS_BLOCKS),--blocks $(CROSSINGS_BLOCKS)) $(if $(CROSSINGS_DOCUMENT),--document $(CROSSINGS_DOCUMENT)) \
	  $(if $(COMPARE),--compare $(COMPARE)) $(if $(wildcard build/signoff/p1db build/signoff/blocker),--large-signal $(wildcard build/signoff/p1db build/signoff/blocker))

# large-signal records, outside CI: gain against input power at tt, blocker at ff_hot
.PHONY: p1db blocker
p1db: build
	$(SIGNOFF) sim $(CONFIG) p1db --corner $(CORNER) --samples 0 --out build/signoff/p1db

blocker: build
	$(SIGNOFF) sim $(CONFIG) blocker --corner ff_hot --samples 0 --out build/signoff/blocker

# Receiver records, outside CI: wake-up with fs held low (it must take more than 2 us at ss_cold,
# about 15 CPU minutes there),
# two-tone linearity at IF and the noise figure estimate at tt
# rx_wake at the three corners outside CI (CI runs tt and ss_cold); make -j3 rx-wake-corners
RX_WAKE_CORNERS = ss_hot ff_cold ff_hot
.PHONY: rx-wake-corners $(addprefix rx-wake-,$(RX_WAKE_CORNERS))
rx-wake-corners: $(addprefix rx-wake-,$(RX_WAKE_CORNERS))

$(addprefix rx-wake-,$(RX_WAKE_CORNERS)): rx-wake-%: build
	$(SIGNOFF) sim $(CONFIG) rx_wake --corner $* --samples 0 --out build/signoff/rx_wake_$*

RX_NOFS_CORNER ?= ss_cold
.PHONY: rx-wake-nofs rx-tones rx-noise
rx-wake-nofs: build
	$(SIGNOFF) sim $(CONFIG) rx_wake_nofs --corner $(RX_NOFS_CORNER) --samples 0 --out build/signoff/rx_wake_nofs

rx-tones: build
	$(SIGNOFF) sim $(CONFIG) rx_tones --corner $(CORNER) --samples 0 --out build/signoff/rx_tones

# rx_noise reads Mg's operating point by its device name, which the drawn mixer's extraction
# renumbers, so it runs on the schematics
rx-noise: build
	$(SIGNOFF) sim $(CONFIG) rx_noise --corner $(CORNER) --samples 0 --schematic --out build/signoff/rx_noise

# Verilog-A model records at tt, outside CI, written to doc/model_records.md. Each target first
# fits the model with its own bench and then reads the card that the bench left.
.PHONY: model-fit model-tones-fit model-compress model-wake model-cosim
model-fit: build
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 --out build/signoff/model

model-tones-fit: build
	$(SIGNOFF) sim $(CONFIG) model_tones --corner tt --samples 0 --out build/signoff/model_tones

model-compress: model-tones-fit
	python3 -m model.records compress build/signoff/model_tones

model-wake: model-fit
	python3 -m model.records wake build/signoff/model

model-cosim: model-fit
	python3 -m model.records cosim build/signoff/model

# Datasheet plots and row table, outside CI. The rows come from the last make signoff, and the
# long records are made first where they are missing.
ALL_CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot
SIGNOFF_TABLES := build/signoff/micwake/spec/table.md build/signoff/lna_core/spec/table.md
DATASHEET_RUN ?= make signoff finished $(shell date -u -r build/signoff/micwake/report.json '+%F %H:%M UTC' 2>/dev/null) on the tree of commit $(shell git describe --always --dirty 2>/dev/null)
.PHONY: datasheet
datasheet: build $(SIGNOFF_TABLES) build/signoff/wake_nofs/spec/wake_nofs/tt/wake.txt \
  build/signoff/p1db/spec/p1db/tt/post.log build/model_records/compress.json
	$(SIGNOFF) sim $(CONFIG) ac_wide noise_wide --corner $(ALL_CORNERS) --samples 0 --out build/signoff/datasheet
	python3 -m datasheet.plots --corners build/signoff/datasheet/spec --wake build/signoff/micwake/spec/wake/tt \
	  --wake-nofs build/signoff/wake_nofs/spec/wake_nofs/tt --model-compress build/model_records/compress.json \
	  --p1db build/signoff/p1db/spec/p1db/tt/post.log --out doc
	python3 -m datasheet.table --config signoff/micwake.toml build/signoff/micwake/spec/table.md \
	  --config signoff/lna_core.toml build/signoff/lna_core/spec/table.md --run "$(DATASHEET_RUN)"
	$(MAKE) layout-png

$(SIGNOFF_TABLES):
	@echo "$@ is missing: run make signoff first" >&2
	@exit 1

build/signoff/wake_nofs/spec/wake_nofs/tt/wake.txt:
	$(MAKE) wake-nofs CORNER=tt

build/signoff/p1db/spec/p1db/tt/post.log:
	$(MAKE) p1db CORNER=tt

build/model_records/compress.json:
	$(MAKE) model-compress

# Drawn cells from the kit's PCells (python with klayout), and their pictures in doc/
PYTHON_EXE ?= python3
DRAWN_CELLS := lna_core iq_mixer lo_gen
.PHONY: layout layout-png
layout:
	for cell in $(DRAWN_CELLS); do $(PYTHON_EXE) layout/$$cell.py || exit 1; done

# The netlists that micwake's benches simulate: Magic's extraction of each drawn cell, through the
# cell's own configuration, which simulates it as it is, with its parallel fingers merged
.PHONY: pex
pex: layout
	for cell in $(DRAWN_CELLS); do \
	  $(SIGNOFF) extract signoff/$$cell.toml $$cell && \
	  python3 layout/merge_fingers.py build/extracted/$$cell.spice build/pex/$$cell.spice || exit 1; \
	done

layout-png: layout
	$(PYTHON_EXE) layout/png.py $(DRAWN_CELLS)

pending:
	@cat signoff/pending

clean:
	rm -rf build
