# gorkey build and checks
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all benches check-benches layout rules pictures datasheet unit signoff test read reread reread-split dies resolution crossings clean

all: benches layout

# Generate the read bench from the challenge
benches: benches/read.sp

benches/read.sp benches/reread.sp &: benches/make_read.py benches/readplan.py tests/cases/challenge.txt
	cd benches && $(PYTHON) make_read.py

# Fail where a committed generated deck differs from its generator's output
check-benches:
	mkdir -p build/generated
	cd benches && $(PYTHON) make_read.py ../tests/cases/challenge.txt ../build/generated
	for deck in read.sp reread.sp; do tail -n +2 benches/$$deck | diff -q - <(tail -n +2 build/generated/$$deck) || exit 1; done

# Draw the comparator layouts (GDS under build/, never committed)
LAYOUTS := build/layout/gorkey_extractor.gds build/layout/gorkey_detector.gds
layout: $(LAYOUTS)

build/layout/gorkey_%.gds: layout/%.py layout/stage.py layout/draw.py ip/gorkey_%.spice
	$(PYTHON) layout/$*.py

# Measure LU.b and the wide-metal spacings on the drawn blocks
rules: layout
	$(PYTHON) layout/rule_check.py $(LAYOUTS)

# Redraw the layout pictures of the datasheet
pictures: layout
	$(PYTHON) layout/plot.py

# Datasheet inputs in a signoff output folder (build/signoff/NAME after signoff run, the --out of signoff sim)
RUN ?= build/signoff/gorkey
DATASHEET_VALUES ?= $(RUN)/spec/values.csv
DATASHEET_WAKE ?= $(RUN)/spec/read/tt_sample_1/read0.txt
DATASHEET_STARTUP ?= $(RUN)/spec/startup/tt/startup.txt
DATASHEET_LOOP ?= $(RUN)/spec/loop/tt/loop.txt
DATASHEET_DIES ?= $(RUN)/spec/dies/tt
WAKE_VECTORS ?= v(rstn),v(xdut.vin),v(xdut.vdda),v(bit),v(flag)

# Redraw the datasheet curves and the corner table into doc/ from one signoff run
datasheet:
	@for input in $(DATASHEET_VALUES) $(DATASHEET_WAKE) $(DATASHEET_STARTUP) $(DATASHEET_LOOP) \
	    $(DATASHEET_DIES)/responses.csv $(DATASHEET_DIES)/aout_die1.txt; do \
	  if [ ! -s "$$input" ]; then echo "datasheet: missing $$input (give the signoff run as RUN=DIR)"; exit 1; fi; \
	done
	$(PYTHON) doc/plots.py --out doc --config signoff/gorkey.toml --values $(DATASHEET_VALUES) \
	  --wake $(DATASHEET_WAKE) --wake-vectors '$(WAKE_VECTORS)' --wake-end 7 \
	  --startup $(DATASHEET_STARTUP) --loop $(DATASHEET_LOOP) \
	  --responses $(DATASHEET_DIES)/responses.csv --aout $(DATASHEET_DIES)/aout_die1.txt

unit:
	$(PYTHON) -m pytest -v tests

# Run every sign-off configuration whole
signoff: benches layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

test: check-benches unit rules signoff

# Read the default dies at typical and print their bits and flags
read: benches layout
	$(SIGNOFF) sim signoff/gorkey.toml read --corner tt --out build/read
	@grep -h "bits .* flags" build/read/spec/read/*/post.log

# Read each die's closest pair above 2 mV (about 30 CPU minutes a sample, so outside CI)
resolution: benches layout
	$(SIGNOFF) sim benches/offline.toml resolution --corner tt --samples 2 --out build/resolution

# Enrol at 1.2 V and 27 C and re-read at the four supply and temperature extremes (hours of CPU, so outside CI)
reread: benches layout
	$(SIGNOFF) sim benches/offline.toml read --corner tt,ss,ff --out build/reread

# Read the same dies as separate runs, enrolment and the four extremes side by side, and count the flips
REREAD_CORNERS ?= tt,ss,ff
REREAD_JOBS ?= 8
reread-split: benches layout
	$(SIGNOFF) sim signoff/gorkey.toml read --corner $(REREAD_CORNERS) --at vdd=1.2 --at temp=27 -j $(REREAD_JOBS) --out build/reread_split/enrol
	$(SIGNOFF) sim signoff/gorkey.toml read --corner $(REREAD_CORNERS) --at vdd=1.08,1.32 --at temp=-40,125 -j $(REREAD_JOBS) --out build/reread_split/extremes
	$(PYTHON) tools/reread.py build/reread_split/enrol build/reread_split/extremes

# Read six dies at typical, beyond the two of CI
dies: benches layout
	$(SIGNOFF) sim signoff/gorkey.toml read --corner tt --samples 6 --seed 2 --out build/dies
	@grep -h "bits .* flags" build/dies/spec/read/*/post.log

# Run the block benches where process, supply, temperature and passives cross (about six CPU hours, so outside CI)
crossings: benches layout
	$(SIGNOFF) run benches/crossings.toml -j 2 --out build/crossings

clean:
	rm -rf build
