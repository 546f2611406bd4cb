# arlet-duplex
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps check main test unit signoff clean layout extracted coverage crossed bank-steps veriloga \
	record-bank record-vswr record-compression record-code-change touchstone

all: check

deps:
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt

# byte-compile the measurement code and read every configuration
check:
	$(PYTHON) -m compileall -q arlet
	for config in $(CONFIGS); do signoff validate $$config || exit 1; done

# the receiver at tt without mismatch samples: best code, isolation, gain, noise figure and S11
main: deps extracted
	signoff sim signoff/arlet.toml rx_ac --corner tt --samples 0 --out build/main

# each drawn block's GDS from Magic, with the resistor layers that Magic leaves out; the
# npn13G2 cell comes from the kit's KLayout PCell, which Magic reads read-only
DRAWN := balance_core lna buffer
layout:
	mkdir -p build/layout
	$(PYTHON) layout/npn13g2.py build/layout 4
	for cell in $(DRAWN); do \
		rm -f build/layout/$${cell}_magic.gds; \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null || exit 1; \
		$(PYTHON) layout/resistor_layers.py build/layout/$${cell}_magic.gds build/layout/$$cell.gds || exit 1; \
	done

# the receiver model for ngspice; generic code, so that it runs on any host
veriloga: build/veriloga/arlet_rx.osdi

build/veriloga/arlet_rx.osdi: veriloga/arlet_rx.va
	mkdir -p build/veriloga
	openvaf --target_cpu generic veriloga/arlet_rx.va -o $@

# the drawn blocks as they sign off: Magic's extraction with each RF switch as one device,
# and each HBT with its self-heating switch
extracted: layout
	signoff extract signoff/balance_core.toml balance_core -D view= --to build/extracted/magic
	$(PYTHON) layout/rf_view.py spice/balance_core.spice build/extracted/magic/balance_core.spice build/extracted/balance_core_rf.spice
	for cell in lna buffer; do \
		signoff extract signoff/$$cell.toml $$cell -D view= --to build/extracted/magic || exit 1; \
		$(PYTHON) layout/hbt_view.py spice/$$cell.spice build/extracted/magic/$$cell.spice build/extracted/$${cell}_hbt.spice || exit 1; \
	done

# the receiver's two-port from ANT to the differential output at each corner's best code
touchstone: deps extracted
	$(PYTHON) -m arlet.touchstone

# VSWR 1.3 coverage of the banks, a record outside CI
coverage: deps extracted
	$(PYTHON) -m arlet.coverage

# the banks' largest code step with each bank's ground return and the layout's route inductance
BANK_STEPS := signoff sim signoff/balance_core.toml core_bank --corner tt --schematic --out build/bank_steps
bank-steps: deps layout
	$(BANK_STEPS)
	mkdir -p doc/records
	$(PYTHON) -m arlet.banks build/bank_steps/spec/core_bank/tt build/layout/balance_core_routes.txt \
		doc/records/bank_steps.rst "$(BANK_STEPS)"

# Z_BAL under a large TX drive at the receiver's best code, a record too long for CI;
# BANK_CODES="tt=132 ss_hot=131" skips the rx_ac runs that find the codes
BANK_RECORD_OUT ?= build/bank_record
record-bank: deps extracted
	$(PYTHON) -m arlet.bank_record --out $(BANK_RECORD_OUT) $(addprefix --code ,$(BANK_CODES))

# isolation for sixteen antennas on the VSWR 1.3 circle, all codes on the model
record-vswr: deps extracted veriloga
	$(PYTHON) -m arlet.records vswr

# RX gain against TX power on the model, three powers on transistors at tt
record-compression: deps extracted veriloga
	$(PYTHON) -m arlet.records compression

# each MSB toggled under the rated TX drive at tt and ff_cold, a record too long for CI;
# CODE_CHANGE_VIEW= simulates the extracted core, once it carries each bank's own ground
CODE_CHANGE_OUT ?= build/code_change
CODE_CHANGE_VIEW ?= --schematic
record-code-change: deps $(if $(CODE_CHANGE_VIEW),,extracted)
	$(PYTHON) -m arlet.code_change --out $(CODE_CHANGE_OUT) $(CODE_CHANGE_VIEW) $(CODE_CHANGE_OPTIONS)

# each block's shortest benches at corners crossed outside the locked set
crossed: deps extracted
	$(PYTHON) -m arlet.crossed

unit:
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, so that one's long last runs overlap the other's
signoff: extracted veriloga
	$(MAKE) -j 2 $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

signoff-%:
	signoff run signoff/$*.toml

test: deps
	$(MAKE) unit signoff

clean:
	rm -rf build
