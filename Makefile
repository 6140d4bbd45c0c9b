# loudless-rail

CONFIG := signoff/ldo.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := ldo_ota ldo_comp ldo_pass
MERGED := ldo_pass
PYTHON ?= python3
# The kit's PCell library writes its code to fixed files in /tmp as it loads, so two KLayout
# runs that start together (the planted faults of configurations run side by side) take turns.
KLAYOUT := flock /tmp/loudless-rail.klayout.lock env KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
RUN ?= build/signoff/ldo
MODEL_RUN ?= build/signoff/ldo_model_sweep
MISMATCH_RUN := build/signoff/ldo.mismatch
MISMATCH_SAMPLES := 300

.PHONY: sim deps test pytest layout merged rulecheck signoff crossings records pictures plots mismatch pending

# start-up bench at the typical corner
sim:
	signoff sim $(CONFIG) startup --corner tt

# Python packages, layouts, measurement tests, own rule checks, then every sign-off configuration
test: deps layout merged pytest rulecheck signoff

deps:
	PIP_ROOT_USER_ACTION=ignore PIP_DISABLE_PIP_VERSION_CHECK=1 $(PYTHON) -m pip install --quiet -r requirements.txt

pytest:
	$(PYTHON) -m pytest -v tests

# drawn blocks into build/gds
layout:
	mkdir -p build/gds
	for cell in $(DRAWN); do \
	  echo "layout: $$cell"; \
	  rm -f build/gds/$$cell.gds; \
	  $(KLAYOUT) -r layout/$$cell.py || exit 1; \
	  test -s build/gds/$$cell.gds || { echo "layout: build/gds/$$cell.gds was not written"; exit 1; }; \
	done

# extracted netlists with parallel fingers merged, for the benches of signoff/ldo.toml
merged: layout
	for cell in $(MERGED); do \
	  signoff extract signoff/$$cell.toml $$cell || exit 1; \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice \
	    sg13_hv_pmos sg13_hv_nmos || exit 1; \
	done

# the two kit rules measured by the project's own script
rulecheck: layout
	for cell in $(DRAWN); do $(PYTHON) layout/rulecheck.py build/gds/$$cell.gds $$cell || exit 1; done

# every configuration side by side, each run whole even after a failed one
# The block configurations are small, so they take two cores each beside the whole IP's run.
signoff: merged
	mkdir -p build/logs
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cores=$$([ $$config = $(CONFIG) ] && nproc || echo 2); \
	  echo "signoff: $$config on $$cores cores, log build/logs/$$name.log"; \
	  ( signoff run $$config -j $$cores > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo; echo "==== signoff run $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

# crossings of the specification's ranges, outside CI
crossings: merged
	signoff run crossings/ldo_crossings.toml; $(PYTHON) doc/crossings.py

# loop model against the transistors over load, outside CI
records: merged
	signoff run records/ldo_model_sweep.toml; $(PYTHON) doc/model_sweep.py

# layout pictures for the documents
pictures: layout
	for cell in $(DRAWN); do $(KLAYOUT) -r doc/plot_layout.py -rd cell=$$cell || exit 1; done

# datasheet plots from existing runs of signoff/ldo.toml and of the model sweep
plots:
	$(PYTHON) doc/plot_datasheet.py $(RUN) --model $(MODEL_RUN)

# regulation bench with long mismatch at the typical corner, outside CI
# The table is written even after a failed sample, since doc/mismatch.py lists failures.
mismatch: merged
	signoff sim $(CONFIG) regulation --corner tt --samples $(MISMATCH_SAMPLES) -j 4 --out $(MISMATCH_RUN) \
	  || echo "mismatch: signoff sim reported a failure"
	$(PYTHON) doc/mismatch.py $(MISMATCH_RUN) --samples $(MISMATCH_SAMPLES)

pending:
	@cat signoff/pending
