# Layouts and netlists go to build/, which is never committed.
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: all cases test unit rings signoff clean

all: cases

cases:
	$(PYTHON) tests/cases/build.py --out build

test: all unit rings signoff

unit:
	$(PYTHON) -m pytest -q

rings: cases
	@cells=$$($(PYTHON) tests/cases/build.py --names --ringed) || exit 1; \
	for cell in $$cells; do \
		$(PYTHON) -m beamlay.rings build/gds/$$cell.gds || exit 1; \
	done

signoff: cases
	signoff run signoff/driver.toml

clean:
	rm -rf build
