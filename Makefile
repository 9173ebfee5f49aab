# Layouts and netlists go to build/, which is never committed.
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

BLOCKS := bias_mirror driver

.PHONY: all cases blocks $(BLOCKS) touchstone sizing variants sizing_study datasheets study test unit rings signoff clean

all: cases blocks driver touchstone

cases:
	$(PYTHON) tests/cases/build.py --out build

blocks: $(BLOCKS)

bias_mirror:
	$(PYTHON) blocks/bias_mirror/layout.py --out build
	blocks/bias_mirror/netlist.sh build/netlists/bias_mirror.spice

driver:
	$(PYTHON) blocks/driver/netlist.py --out build/netlists/driver.spice --fixture build/netlists/driver_fixture.spice
	$(PYTHON) blocks/driver/layout.py --out build
	$(PYTHON) blocks/driver/variants.py --out build

# S-parameters of the driver at its own pins, one .s2p a corner, in build/touchstone
touchstone: driver
	$(PYTHON) benches/touchstone.py --netlist build/netlists/driver.spice --out build/touchstone

# rewrites blocks/driver/sizing.json, which is committed, from the driver's targets
sizing:
	$(PYTHON) blocks/driver/sizing.py

# rewrites the variants' sizing files in blocks/driver/variants, which are committed; about 5 minutes
variants:
	$(PYTHON) blocks/driver/variants.py --size

# rewrites doc/driver_sizing.md, its two figures and doc/driver_sizing.json, which are committed, from the
# trade-off study's runs on the schematic; it needs matplotlib (pip install .[study]) and takes about
# 10 minutes on 8 workers
sizing_study:
	$(PYTHON) blocks/driver/study.py --workers $(or $(WORKERS),2)

# rewrites the generated tables in doc/, which are committed
datasheets: blocks
	$(PYTHON) benches/bias_mirror/run.py

# rewrites doc/pcell_comparison.md, which is committed; the kit's PCells are drawn into build/study only
study:
	$(PYTHON) doc/pcell_comparison.py

test: all unit rings signoff

unit:
	$(PYTHON) -m pytest -q

rings: cases blocks
	@cells="$$($(PYTHON) tests/cases/build.py --names --ringed) $(BLOCKS)" || exit 1; \
	variants="$$($(PYTHON) blocks/driver/variants.py --names)" || exit 1; \
	for cell in $$cells $$variants; do \
		$(PYTHON) -m beamlay.rings build/gds/$$cell.gds || exit 1; \
	done
	@cells="$$($(PYTHON) tests/cases/build.py --names --resistors)" || exit 1; \
	for cell in $$cells; do \
		$(PYTHON) -m beamlay.rings --only rppd build/gds/$$cell.gds || exit 1; \
	done

signoff: cases blocks driver
	signoff run signoff/driver.toml

clean:
	rm -rf build
