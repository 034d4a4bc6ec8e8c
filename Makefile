# QUESP build and test

PYTHON ?= python3
# a Python with the klayout module, for the drawn hot subarray
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
JOBS ?= 4
CROSSING_JOBS ?= 2
# one full-macro run takes about 3 GB
ENERGY_JOBS ?= 1
# --schematic simulates the hot subarray's schematic in place of its extraction
CROSSING_FLAGS ?=

.PHONY: all netlists benches layout read test unit check-generated signoff signoff-hot signoff-quesp signoff-quesp-8t \
	crossings \
	model-trace energy-breakdown energy-breakdown-8t standby plots clean

all: netlists benches sequencer layout read

include rtl/rules.mk
include tb/rules.mk

netlists:
	$(PYTHON) scripts/gen_netlists.py

# the decks hold the synthesised sequencer's state at reset
benches: sequencer
	$(PYTHON) scripts/gen_benches.py

layout:
	$(LAYOUT_PYTHON) layout/hot_subarray.py

# one read at the typical corner
read: sequencer layout
	$(SIGNOFF) sim signoff/quesp.toml read_access --corner tt

unit:
	$(PYTHON) -m pytest -q tests

# generated views must match their generators before anything is judged
check-generated: sequencer
	$(PYTHON) scripts/gen_netlists.py --check
	$(PYTHON) scripts/gen_benches.py --check

# The two configurations in CI run side by side, each one's output kept together: the drawn block on one core (it
# is done in about two minutes), the 6T macro on the jobs that memory allows (see .ci/run). The 8T build's
# configuration is not in CI yet, because with it CI would not fit two cores (signoff/pending); make signoff-quesp-8t
# runs it on its own.
signoff:
	$(MAKE) --no-print-directory -j2 -Otarget signoff-hot signoff-quesp

signoff-hot: sequencer layout
	$(SIGNOFF) run signoff/hot_subarray.toml -j 1

signoff-quesp: sequencer layout
	$(SIGNOFF) run signoff/quesp.toml -j $(JOBS)

signoff-quesp-8t: sequencer
	$(SIGNOFF) run signoff/quesp_8t.toml -j $(JOBS)

test: check-generated sequencer unit signoff

# each block's shortest bench at the corner crossings, outside CI; writes doc/crossings.md
crossings: sequencer layout
	$(PYTHON) scripts/crossings.py --jobs $(CROSSING_JOBS) $(CROSSING_FLAGS)

# Seeded access trace through the real-number model, characterised at tt, against the same trace on a cold-only
# macro; outside CI, its result is in doc/model.md. The model bench's run at tt includes its transistor read.
model-trace: sequencer layout
	$(SIGNOFF) sim signoff/quesp.toml model --corner tt --out build/model_trace
	$(PYTHON) model/trace.py --params build/model_trace/spec/model/tt/quesp_model.params --out build/model_trace/trace

# energy of each block group at tt, outside CI; writes doc/energy_breakdown.md with the commit that was simulated
energy-breakdown: sequencer layout
	commit=$$(git describe --always --dirty) && \
	$(SIGNOFF) sim signoff/quesp.toml energy_breakdown read_energy --corner tt -j $(ENERGY_JOBS) \
		--out build/energy_breakdown && \
	$(PYTHON) scripts/energy_breakdown_doc.py build/energy_breakdown --commit $$commit --jobs $(ENERGY_JOBS)

# the same for the 8T build, outside CI; its figures are in the note on 8T read energy
energy-breakdown-8t: sequencer
	$(SIGNOFF) sim signoff/quesp_8t.toml energy_breakdown --corner tt -j $(ENERGY_JOBS) --out build/energy_breakdown_8t

# idle supply currents at tt and ff_hot, outside CI, for the datasheet
standby: sequencer layout
	$(SIGNOFF) sim signoff/quesp.toml standby --corner tt,ff_hot -j 2 --out build/standby

# the datasheet's plots, from the last sign-off run and the last energy breakdown
plots:
	$(PYTHON) scripts/plot_datasheet.py build/signoff/quesp build/energy_breakdown

clean:
	rm -rf build
