PYTHON ?= /usr/bin/python3
CONFIG := signoff/maaload.toml

.PHONY: all load sizing cases crossings pytest test clean
all: load

include rtl/build.mk
include layout/layout.mk

load: rtl
	signoff sim $(CONFIG) load --corner tt --at inverse=0

sizing:
	$(PYTHON) sizing/gmid.py --out build/sizing
	$(PYTHON) sizing/delay.py --out build/sizing

cases:
	$(PYTHON) sizing/characterise.py

crossings: rtl
	$(PYTHON) crossings/run.py

pytest: rtl
	$(PYTHON) -m pytest -q tests

test: rtl sizing pytest
	signoff run $(CONFIG); status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
