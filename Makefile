PYTHON ?= /usr/bin/python3
CONFIG := signoff/maaload.toml

.PHONY: all load sizing cases crossings pictures pytest test clean
all: load

include rtl/build.mk
include layout/layout.mk

load: rtl layout
	signoff sim $(CONFIG) load --corner tt --at inverse=0

sizing:
	$(PYTHON) sizing/gmid.py --out build/sizing
	$(PYTHON) sizing/delay.py --out build/sizing

cases:
	$(PYTHON) sizing/characterise.py
	$(PYTHON) tests/cases/logic_words.py

crossings: rtl layout
	$(PYTHON) crossings/run.py

# one picture of each drawn cell for the datasheet, made from the GDS by KLayout
pictures: layout
	mkdir -p doc/layout
	for cell in $(LAYOUT_CELLS); do \
	    klayout -zz -r layout/picture.py -rd gds=build/gds/$$cell.gds -rd png=doc/layout/$$cell.png \
	        -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp || exit 1; \
	    test -s doc/layout/$$cell.png || { echo "pictures: no picture of $$cell"; exit 1; }; \
	done

pytest: rtl
	$(PYTHON) -m pytest -q tests

test: rtl sizing layout pytest
	status=0; \
	signoff run signoff/read_core.toml || status=$$?; \
	signoff run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
