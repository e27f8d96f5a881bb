PYTHON ?= python3
CONFIG := signoff/farin.toml
CORNER ?= tt

.PHONY: test setup unit signoff lock loop loop-whole ring model bench plots datasheet rtl-lint flow clean

test: unit signoff

# python packages, from the requirements file
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .

loop: setup
	LOOP_ALL_CORNERS=1 signoff sim $(CONFIG) loop --corner $(CORNER)

# the whole closed loop on transistors at tt, over an hour, outside CI
loop-whole: setup
	LOOP_FORM=whole signoff sim $(CONFIG) loop --corner tt

ring: setup
	signoff sim $(CONFIG) ring --corner $(CORNER)

model: setup
	signoff sim $(CONFIG) model --corner $(CORNER)

bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# logic lint in icarus and verilator, and a synthesis with no latch
rtl-lint:
	mkdir -p build/rtl-lint
	iverilog -g2012 -Wall -s farin_logic -o build/rtl-lint/farin_logic.vvp rtl/*.sv
	verilator --lint-only -Wall --top-module farin_logic rtl/*.sv
	yosys -q -p "read_slang rtl/*.sv --top farin_logic; synth -top farin_logic; check -assert; select -assert-none t:\$$*latch* t:\$$_DLATCH*"

plots: setup
	$(PYTHON) scripts/plots.py

# doc/datasheet.rst from a run's report, for example
# make datasheet REPORT=../clone/build/signoff/farin/report.json RUN="run E" COMMIT=1830881 DATE=2026-12-23
datasheet:
	@test -n "$(REPORT)" -a -n "$(RUN)" -a -n "$(COMMIT)" -a -n "$(DATE)" || \
		{ echo "datasheet: give REPORT, RUN, COMMIT and DATE" >&2; exit 1; }
	$(PYTHON) scripts/datasheet.py "$(REPORT)" --run "$(RUN)" --commit "$(COMMIT)" --date "$(DATE)" --note "$(NOTE)"

# the logic through the asap7 flow, in build/flow
flow:
	flow/run.sh

clean:
	rm -rf build spec
