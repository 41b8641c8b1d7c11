CONFIG := signoff/beige_driver.toml
CORNER ?= tt
SYSTEM_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
SAMPLES ?= 200
JOBS ?= 4
# pytest-xdist workers of make unit; the trim tests each run one ngspice
TEST_JOBS ?= 6
BENCHES := ac thd noise offset stab bias_stab startup
CORNERS := tt ss_cold ss_hot ff_cold sf_hot

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all setup typ corners crossings trim op gmid optable mismatch thd-frequency test unit signoff layout extract layout-plot model datasheet clean

all: typ

setup: $(VENV)/installed

# the benches run through signoff call build/venv/bin/python, so every target that simulates needs it
$(VENV)/installed: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# the sign-off benches simulate the merged extracted core, so it is drawn and extracted first
typ: setup extract
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

corners: setup extract
	@for corner in $(CORNERS); do for bench in ac thd noise stab bias_stab startup; do \
		signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; done
	signoff sim $(CONFIG) offset --corner tt

# the crossings that the corners do not reach, run once outside CI: start-up and the reference loop
crossings: setup extract
	$(PYTHON) -m beige.crossings build/crossings.toml
	signoff sim build/crossings.toml startup bias_stab -j 2 \
		--corner $$($(PYTHON) -m beige.crossings build/crossings.toml --names)

trim: setup
	$(PYTHON) -m beige.bench trim --corner $(CORNER)

op: setup
	$(PYTHON) -m beige.bench op --corner $(CORNER)

gmid: setup
	$(PYTHON) -m beige.gmid --summary doc/gmid.md

optable: setup
	$(PYTHON) -m beige.optable --jobs $(JOBS) --output doc/operating_point.md

# a sample over the offset limit makes signoff exit 1, so beige.mismatch judges every record instead
# the offset row is judged on the schematic, and the drawn core is run too
mismatch: setup extract
	signoff sim $(CONFIG) offset --corner tt --samples $(SAMPLES) -j $(JOBS) --schematic --out build/mismatch/schematic; \
	test $$? -le 1
	$(PYTHON) -m beige.mismatch build/mismatch/schematic --samples $(SAMPLES) --summary build/mismatch/schematic.md
	signoff sim $(CONFIG) offset --corner tt --samples $(SAMPLES) -j $(JOBS) --out build/mismatch/extracted; \
	test $$? -le 1
	$(PYTHON) -m beige.mismatch build/mismatch/extracted --samples $(SAMPLES) --summary build/mismatch/extracted.md

# transistor THD over frequency, extracted core, every corner
thd-frequency: setup extract
	$(PYTHON) -m beige.sweep --jobs $(JOBS) --folder build/thd_frequency --record doc/records/thd_frequency.json

.PHONY: shares
# every device's share of the offset on the schematic at tt, 30 samples a group, two simulations at a time
shares: setup
	$(PYTHON) -m beige.shares

# the trim tests run on the extracted core, as the sign-off benches do
unit: setup extract
	$(PYTHON) -m pytest -q tests -n $(TEST_JOBS) --dist loadgroup

# both configurations run whole, and the drawn core is built from source first
signoff: setup extract
	@failed=0; \
	signoff run signoff/csf_core.toml || failed=1; \
	signoff run $(CONFIG) || failed=1; \
	exit $$failed

# the unit tests run after a failed sign-off too, so the log still ends with pytest's count
test: setup
	@failed=0; \
	$(MAKE) --no-print-directory signoff || failed=1; \
	$(MAKE) --no-print-directory unit || failed=1; \
	exit $$failed

layout: build/gds/csf_core.gds

build/gds/csf_core.gds: layout/csf_core.py | $(VENV)/installed
	$(PYTHON) layout/csf_core.py

# Magic's netlist has one instance a finger, the benches simulate its fingers merged with m
extract: build/merged/csf_core.spice

build/extracted/csf_core.spice: build/gds/csf_core.gds netlist/csf_core.spice signoff/csf_core.toml
	signoff extract signoff/csf_core.toml csf_core -D merged=

build/merged/csf_core.spice: build/extracted/csf_core.spice beige/merge.py | $(VENV)/installed
	$(PYTHON) -m beige.merge $< $@

layout-plot: build/gds/csf_core.gds
	$(PYTHON) layout/plot.py

# one model bench a corner, on the extracted core; each writes model_record.json and model_card.spice, and
# runs its clocked runs in WORKERS processes of its own, so JOBS times WORKERS + 1 processes run at most
WORKERS ?= 2
model: setup extract build/model/beige_driver.osdi
	@printf '%s\n' $(CORNERS) | MODEL_WORKERS=$(WORKERS) xargs -P $(JOBS) -I{} sh -c \
		'$(PYTHON) -m beige.bench model --extracted --corner {} --folder build/model/{} > build/model/{}.log 2>&1 \
		&& echo "model {}: done" || { echo "model {}: failed, see build/model/{}.log"; exit 1; }'
	@grep -H "thd_error_db\|code_error_db\|model_thd_dbc\|transistor_thd_dbc\|model_bench_wall_s" build/model/*.log

build/model/beige_driver.osdi: model/beige_driver.va
	mkdir -p build/model
	openvaf model/beige_driver.va -o $@

# the model sweeps read the records that make model writes in build/model, the transistor points of
# make thd-frequency in doc/records and the sign-off run in build/signoff, and stop on a missing one
datasheet: setup extract layout-plot
	$(PYTHON) -m beige.datasheet all --jobs $(JOBS)

clean:
	rm -rf build
