# micwake: build, benches and sign-off
SIGNOFF ?= signoff
CONFIG := signoff/micwake.toml
CORNER ?= tt
export OPENBLAS_NUM_THREADS := 1

.PHONY: all build test pytest signoff demo wake-nofs pending clean

all: build

build: build/logic/micwake_seq.vvp

build/logic/micwake_seq.vvp: logic/micwake_seq.sv logic/build.sh
	bash logic/build.sh

test: build pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

# the whole chain at one corner, figures only
demo: build
	$(SIGNOFF) sim $(CONFIG) ac noise stab wake pd --corner $(CORNER) --samples 0 --out build/signoff/demo

# wake-up with fs held low, for the datasheet; outside CI
wake-nofs: build
	$(SIGNOFF) sim $(CONFIG) wake_nofs --corner $(CORNER) --out build/signoff/wake_nofs

pending:
	@cat signoff/pending

clean:
	rm -rf build
