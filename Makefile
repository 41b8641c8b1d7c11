CONFIG := signoff/beige_driver.toml
CORNER ?= tt
PYTHON ?= python3
BENCHES := ac thd noise offset stab startup
CORNERS := tt ss_cold ss_hot ff_cold sf_hot

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all setup typ corners trim op gmid test unit signoff layout model datasheet clean

all: typ

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

typ:
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

corners:
	@for corner in $(CORNERS); do for bench in ac thd noise stab startup; do \
		signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; done
	signoff sim $(CONFIG) offset --corner tt

trim:
	$(PYTHON) -m beige.bench trim --corner $(CORNER)

op:
	$(PYTHON) -m beige.bench op --corner $(CORNER)

gmid:
	$(PYTHON) -m beige.gmid --summary doc/gmid.md

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: signoff unit

layout model datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2; exit 1

clean:
	rm -rf build
