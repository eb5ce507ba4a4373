PYTHON ?= /usr/bin/python3
CONFIG := signoff/maaload.toml

.PHONY: all load sizing cases crossings pytest test clean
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

crossings: rtl layout
	$(PYTHON) crossings/run.py

pytest: rtl
	$(PYTHON) -m pytest -q tests

test: rtl sizing layout pytest
	signoff run $(CONFIG); status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
