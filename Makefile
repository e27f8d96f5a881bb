PYTHON ?= python3
CONFIG := signoff/farin.toml
CORNER ?= tt

.PHONY: test unit signoff lock loop ring bench plots clean

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

ring:
	signoff sim $(CONFIG) ring --corner $(CORNER)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

plots:
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build spec
