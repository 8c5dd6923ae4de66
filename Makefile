# micwake: build, benches and sign-off
SIGNOFF ?= signoff
CONFIG := signoff/micwake.toml
CORNER ?= tt
export OPENBLAS_NUM_THREADS := 1

.PHONY: all build test pytest signoff demo wake-nofs pending clean

all: build

build: build/logic/micwake_seq.vvp layout

build/logic/micwake_seq.vvp: logic/micwake_seq.sv logic/build.sh
	bash logic/build.sh

test: build pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: build
	$(SIGNOFF) run signoff/lna_core.toml
	$(SIGNOFF) run $(CONFIG)

# the whole chain at one corner, figures only
demo: build
	$(SIGNOFF) sim $(CONFIG) ac noise stab wake pd --corner $(CORNER) --samples 0 --out build/signoff/demo

# wake-up with fs held low, for the datasheet; outside CI
wake-nofs: build
	$(SIGNOFF) sim $(CONFIG) wake_nofs --corner $(CORNER) --out build/signoff/wake_nofs

# shortest benches at the corner crossings, outside CI; CROSSINGS_JOBS=4 on an idle machine,
# COMPARE=folder of an earlier crossings run, and the p1db and blocker runs recorded when present
CROSSINGS_JOBS ?= 2
.PHONY: crossings
crossings: build
	python3 crossings/report.py --jobs $(CROSSINGS_JOBS) $(if $(SCHEMATIC),--schematic) $(if $(CROSSINGS_OUT),--out $(CROSSINGS_OUT)) \
	  $(if $(COMPARE),--compare $(COMPARE)) $(if $(wildcard build/signoff/p1db build/signoff/blocker),--large-signal $(wildcard build/signoff/p1db build/signoff/blocker))

# large-signal records, outside CI: gain against input power at tt, blocker at ff_hot
.PHONY: p1db blocker
p1db: build
	$(SIGNOFF) sim $(CONFIG) p1db --corner $(CORNER) --samples 0 --out build/signoff/p1db

blocker: build
	$(SIGNOFF) sim $(CONFIG) blocker --corner ff_hot --samples 0 --out build/signoff/blocker

# LNA core layout from the kit's PCells (python with klayout), and its picture in doc/
PYTHON_EXE ?= python3
.PHONY: layout layout-png
layout:
	$(PYTHON_EXE) layout/lna_core.py

layout-png: layout
	$(PYTHON_EXE) layout/png.py

pending:
	@cat signoff/pending

clean:
	rm -rf build
