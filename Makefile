CORNER ?= tt_1v80_27
CORNERS = tt_1v80_27 ss_1v71_n40 ff_1v89_105
CONFIG = signoff/regstrobe.toml
PYTHON ?= python3
PYTHON_EXE ?= python3
DTC_GDS = build/gds/dtc.gds
BLOCK_BENCHES = bias ldo loopfilter pfd divider outbuf ring pump dtc

.PHONY: all setup gds gmid benches loop test unit signoff ledger model corners crossings dtc-layout dtc-plot bringup datasheet clean

all: test

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# the drawn DTC, which every configuration simulates as extracted
gds:
	$(PYTHON) layout/dtc.py $(DTC_GDS)

dtc-layout: setup gds
	signoff run signoff/dtc.toml --only drc,lvs,pex
	signoff extract signoff/dtc.toml dtc

dtc-plot: gds
	$(PYTHON_EXE) layout/dtc_png.py $(DTC_GDS) doc/plots/dtc_layout.png 1400

gmid: gds
	for corner in $(CORNERS); do signoff sim $(CONFIG) gmid --corner $$corner --schematic || exit 1; done

benches: gds
	signoff sim $(CONFIG) $(BLOCK_BENCHES) --corner $(CORNER)

loop: setup gds
	signoff sim $(CONFIG) loop --corner $(CORNER)

unit:
	PYTHONPATH=. $(PYTHON) -m pytest -q tests

signoff: gds
	signoff run signoff/dtc.toml
	signoff run $(CONFIG)

# processor time of each run of the last signoff run
ledger:
	$(PYTHON) doc/ledger.py build/signoff/regstrobe
	$(PYTHON) doc/ledger.py build/signoff/dtc

# the DTC's own configuration starts once the main run has reached its planted faults, which
# leave most cores idle, or once the main run has ended
test: setup unit gds
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@rm -rf build/signoff/regstrobe build/signoff-regstrobe.status
	@(signoff run $(CONFIG); echo $$? > build/signoff-regstrobe.status) & main=$$!; \
	while [ ! -d build/signoff/regstrobe/faults ] && kill -0 $$main 2>/dev/null; do sleep 20; done; \
	signoff run signoff/dtc.toml > build/signoff-dtc.log 2>&1; dtc=$$?; \
	wait $$main; status=$$(cat build/signoff-regstrobe.status); \
	echo "signoff run signoff/dtc.toml:"; cat build/signoff-dtc.log; \
	if [ "$$status" != 0 ] || [ $$dtc -ne 0 ]; then echo "signoff: regstrobe exit $$status, dtc exit $$dtc" >&2; exit 1; fi

# the loop bench fits the model and runs its phase step beside the transistors
model: setup gds
	signoff sim $(CONFIG) loop --corner $(CORNER) | grep -E "settle_us|model_error_pct|bandwidth|phase_margin"

# the logic bench's plant parameters, from the model, coldstart and restart benches at each corner
corners: gds
	for corner in $(CORNERS); do \
		signoff sim $(CONFIG) model coldstart restart --corner $$corner --out build/corners/$$corner || exit 1; \
	done
	$(PYTHON) -m model.corners $(foreach corner,$(CORNERS),$(foreach bench,model/$(corner)/model.json coldstart/$(corner)/post.log restart/$(corner)/post.log,build/corners/$(corner)/spec/$(bench)))

bringup datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build

CROSSINGS = ss_1v71_105 ff_1v71_105 ff_1v89_n40 ss_1v71_n40_rclow ff_1v89_105_rchigh
CROSSING_BENCHES = bias ldo loopfilter pfd divider outbuf ring pump dtc coldstart restart
JOBS ?= 4

# every crossing runs even after a failure, and the target fails at the end if any did
crossings: gds
	@failed=0; \
	for corner in $(CROSSINGS); do \
		signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j $(JOBS) \
			--out build/crossings/$$corner > build/crossings-$$corner.log 2>&1 || failed=1; \
		echo "$$corner: build/crossings-$$corner.log"; \
	done; \
	for corner in ss_1v71_n40 ss_1v71_105 ff_1v89_n40 ff_1v89_105; do \
		signoff sim benches/crossings.toml ring_temperature --corner $$corner -j 1 \
			--out build/crossings/ring_temperature_$$corner > build/crossings-ring_temperature_$$corner.log 2>&1 || failed=1; \
		echo "ring temperature, $$corner: build/crossings-ring_temperature_$$corner.log"; \
	done; \
	exit $$failed
