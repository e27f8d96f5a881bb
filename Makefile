PYTHON ?= python3
CONFIG := signoff/farin.toml
CORNER ?= tt

.PHONY: test setup unit signoff lock loop loop-whole ring model bench plots clean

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
	signoff sim $(CONFIG) loop --corner $(CORNER)

# the whole closed loop on transistors at tt, over an hour, outside CI
loop-whole: setup
	LOOP_FORM=whole signoff sim $(CONFIG) loop --corner tt

ring: setup
	signoff sim $(CONFIG) ring --corner $(CORNER)

model: setup
	signoff sim $(CONFIG) model --corner $(CORNER)

bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

plots: setup
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build spec
