# ----------------------------------------------------------------------------
# Makefile               Build, bench and sign-off targets of eladda
# ----------------------------------------------------------------------------

CONFIG  := signoff/eladda.toml
BENCHES := gain thd noise cmrr offset stability supply junction response \
           startup leakage input_device bias networks
BENCH   ?= response
CORNER  ?= tt
PYTHON  ?= python3

.PHONY: setup main test pytest signoff bench clean

# tools and Python packages
setup:
	sh scripts/setup.sh

# every bench at tt, printing its figures
main: setup
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# unit tests, then the whole sign-off run
test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# one bench at one corner: make bench BENCH=thd CORNER=slow_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
