CORNER ?= tt_1v80_27
CORNERS = tt_1v80_27 ss_1v71_n40 ff_1v89_105
CONFIG = signoff/regstrobe.toml
PYTHON ?= python3
BLOCK_BENCHES = bias ldo loopfilter pfd divider outbuf ring pump dtc

.PHONY: all setup gmid benches loop test unit signoff model dtc-layout bringup datasheet clean

all: test

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

gmid:
	for corner in $(CORNERS); do signoff sim $(CONFIG) gmid --corner $$corner --schematic || exit 1; done

benches:
	signoff sim $(CONFIG) $(BLOCK_BENCHES) --corner $(CORNER)

loop: setup
	signoff sim $(CONFIG) loop --corner $(CORNER)

unit:
	PYTHONPATH=. $(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: setup unit
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

model dtc-layout bringup datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
