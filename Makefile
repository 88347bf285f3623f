# adc8 and adcgen

PYTHON ?= python3
CELLS := mirror_n mirror_p
TILES := stage1 stage2 stage3 stage4 stage_n stage_p trim1 trim2 trim3 trim4
JOBS ?= $(shell nproc)

# independent targets side by side
MAKEFLAGS += --jobs=$(JOBS)

NETLISTS := $(CELLS:%=build/spice/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
TILE_LAYOUTS := $(TILES:%=build/gds/%.gds)
SOURCES := $(wildcard adcgen/*.py adcgen/templates/*.j2)

CHAINS := 4 5 6 7 8

.PHONY: all install tables netlists stagecells chains layouts tiles extracted extracted-chain extracted-held mirrors drift drift-cell mismatch frontend sizing comparator chain tail-study sample-time check test signoff pictures check-layout clean

all: install tables netlists stagecells chains layouts tiles

# the package and its test dependencies, unless they are importable already
install:
	@$(PYTHON) -c "import adcgen.kit, numpy, scipy, pandas, jinja2, klayout.db, pytest, xdist" 2>/dev/null \
	  || $(PYTHON) -m pip install --quiet -e ".[test]"

# gm/ID tables of both devices at every process corner and temperature
tables: build/tables/done

build/tables/done: adcgen/gmid.py adcgen/spice.py adcgen/kit.py adcgen/templates/gmid.sp.j2 | install
	$(PYTHON) -m adcgen.gmid build --out build/tables --jobs $(JOBS)
	touch $@

netlists: $(NETLISTS)

$(NETLISTS): build/spice/%.spice: $(SOURCES) | install
	$(PYTHON) -m adcgen.netlist --out build/spice $*

# bit cells and trim slices of every stage, sized from the tables
stagecells: build/spice/stagecells.done

build/spice/stagecells.done: build/tables/done $(SOURCES)
	$(PYTHON) -m adcgen.sizing cells --out build/spice
	touch $@

# chains of 4 to 8 stages from the sized cells, each with its adc_bias
chains: $(CHAINS:%=build/spice/adc%.spice)

$(CHAINS:%=build/spice/adc%.spice): build/spice/adc%.spice: build/spice/stagecells.done $(SOURCES)
	$(PYTHON) -m adcgen.chain --stages $*

layouts: $(LAYOUTS)

$(LAYOUTS): build/gds/%.gds: $(SOURCES) | install
	$(PYTHON) -m adcgen.layout --out build/gds $*

# stage tiles and trim slices, drawn from the sized cells, one job each
tiles: $(TILE_LAYOUTS)

$(TILE_LAYOUTS): build/gds/%.gds: build/tables/done $(SOURCES)
	$(PYTHON) -m adcgen.tiles --out build/gds $*

# netlists with parasitics, as sign-off extracts them
extracted: $(CELLS:%=build/extracted/%.spice) $(TILES:%=build/extracted/%.spice)

$(CELLS:%=build/extracted/%.spice): build/extracted/%.spice: build/spice/%.spice build/gds/%.gds
	signoff extract signoff/adc.toml $*

$(TILES:%=build/extracted/%.spice): build/extracted/%.spice: build/spice/stagecells.done build/gds/%.gds
	signoff extract signoff/adc.toml $*

# adc8 from the extracted tiles and the schematic adc_bias, for the chain tests
extracted-chain: build/extracted_chain/adc8.spice

build/extracted_chain/adc8.spice: build/spice/adc8.spice $(TILES:%=build/extracted/%.spice)
	$(PYTHON) -m adcgen.chain --stages 8 --cells build/extracted --out build/extracted_chain

# the held cases, the ramp and the hold in stage 4's band on the extracted chain at every corner
extracted-held: extracted-chain
	$(PYTHON) -m adcgen.chainbench --held --netlist build/extracted_chain/adc8.spice --rundir build/extracted_held \
	  --jobs $(JOBS)

# ratio, input capacitance and mismatch of the mirror arrays, written to doc/mirrors.rst
mirrors: tables netlists extracted
	$(PYTHON) -m adcgen.mirrors --jobs $(JOBS)

# gm/ID over temperature and the carry error a 27 C trim leaves, written to doc/drift.rst
drift: tables
	$(PYTHON) -m adcgen.drift

# sizes and predictions of every stage, the stage bench on every cell, schematic and extracted, the input
# nodes and the input study, written to doc/sizing.rst
sizing: tables extracted
	$(PYTHON) -m adcgen.report sizing --bench all --extracted build/extracted --jobs $(JOBS)

# every comparator candidate on stage 1 at tt and ss_hot, written to doc/design.rst, section The comparator
comparator: tables
	$(PYTHON) -m adcgen.report comparator --jobs $(JOBS)

# adc8 on the schematic at every corner: levels from slow ramps, the step list, carry decisions and
# the supply ramp at tt, written to doc/design.rst, section The chain
chain: chains
	$(PYTHON) -m adcgen.report chain --jobs $(JOBS)

# the tail study: adc8 at ss_hot and tt on full scale, zero and the 63/64 and 127/128 carries
tail-study: chains
	$(PYTHON) -m adcgen.chainbench --study --corner ss_hot --corner tt --rundir build/tails --jobs $(JOBS)

# the transitions of one mismatch sample on adc8's schematic, in one ngspice session, with its CPU time
sample-time: chains
	$(PYTHON) -m adcgen.sampletime

# stage 1 over 20 mismatch samples, trimmed at 27 C and held at -40 and 125 C, written to doc/drift.rst
drift-cell: tables
	$(PYTHON) -m adcgen.driftcell --jobs $(JOBS)

# the paper's 1/64 mirror mismatch claim against the error model, untrimmed
mismatch:
	$(PYTHON) -m adcgen.mismatch

# settling, supply, headroom, pedestal offset and loop stability of the input kinds of stages 1 and 2
frontend: tables
	$(PYTHON) -m adcgen.report frontend

# tests and sign-off side by side, each one's output printed whole when it ends
check:
	$(MAKE) --no-print-directory --output-sync=target test signoff

# pytest on JOBS workers, with the tests that share a costly fixture on one worker
test: all extracted extracted-chain
	$(PYTHON) -m pytest -q -n $(JOBS) --dist loadgroup --durations=10

# after the extractions, since the fault runs copy the build folder
signoff: netlists layouts stagecells tiles | extracted
	signoff run signoff/adc.toml

# pictures of the tiles for the design notes
pictures: tiles
	$(PYTHON) -m adcgen.pictures $(TILE_LAYOUTS) --out doc/images

check-layout: layouts tiles
	$(PYTHON) -m adcgen.layoutcheck $(LAYOUTS) $(TILE_LAYOUTS)

clean:
	rm -rf build
