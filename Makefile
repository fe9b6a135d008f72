PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest layout extract signoff pending sim records recovery codestep anystate leakage range gmin crossings clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn INA with the op-amp and bias block of its testbench, the drawn gain stage and low-pass,
# and their PNGs in doc
layout:
	$(PYTHON_EXE) layout/ina.py
	$(PYTHON_EXE) layout/pga.py
	$(PYTHON_EXE) layout/lpf.py

# the INA, the gain stage and the low-pass as Magic extracts them, and with their fingers merged, as the whole
# chain's benches simulate them
extract: layout
	$(SIGNOFF) extract signoff/ina.toml ina
	$(PYTHON) layout/merge_fingers.py build/extracted/ina.spice build/extracted/ina_merged.spice
	$(SIGNOFF) extract signoff/pga.toml pga
	$(PYTHON) layout/merge_fingers.py build/extracted/pga.spice build/extracted/pga_merged.spice
	$(SIGNOFF) extract signoff/lpf.toml lpf
	$(PYTHON) layout/merge_fingers.py build/extracted/lpf.spice build/extracted/lpf_merged.spice

PENDING = echo "signoff/pending:"; grep -Ev '^[[:space:]]*(\#|$$)' signoff/pending || true

# every configuration runs at once, the drawn blocks' beside the whole chain's, and their reports
# follow in order; the pending list is printed whatever the verdict
signoff: extract
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); rm -f build/logs/$$name.status; \
	  ( $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  cat build/logs/$$name.log; [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; done; \
	$(PENDING); exit $$status

pending:
	@$(PENDING)

# the main transient at tt, on the extracted INA that it builds first
sim: extract
	$(SIGNOFF) sim signoff/bodia.toml tran --corner tt

# runs too long for CI, recorded in doc/records.rst; each leaves its logs in build/records
records: recovery codestep anystate leakage range gmin crossings

# power-up, gain change and pop with fast settle; the gain change alone over the mismatch run
recovery: extract
	$(SIGNOFF) sim runs/records.toml recovery --corner tt,ss_cold,sf,fs --out build/records/recovery

codestep: extract
	$(SIGNOFF) sim runs/records.toml codestep --corner tt --at only=2 --out build/records/codestep

# power-up with p and m starting at either rail
anystate: extract
	$(SIGNOFF) sim runs/records.toml anystate --corner tt,ss_cold,ff_hot,sf,fs --out build/records/anystate

# the open fast-settle switches' leakage against a stack's current
leakage:
	$(SIGNOFF) sim runs/records.toml switch_leak --corner tt,ss_cold,ff_hot --out build/records/switch_leak

range:
	$(SIGNOFF) sim runs/records.toml range --corner ss_cold --out build/records/range

# the whole chain at the crossings of the specification's ranges
crossings:
	$(SIGNOFF) sim runs/records.toml startup decode tran ac pinned --corner ff_low,sf,fs,ss_cold_rc_low,ff_hot_rc_high --out build/records/crossings

# the servo's rows at ff_hot, and the out_dc stand-in at ss_cold, with gmin at the benches' 1e-18 S and tenfold lower
gmin:
	$(SIGNOFF) sim signoff/bodia.toml ac dc --corner ff_hot --out build/records/gmin_18
	$(SIGNOFF) sim signoff/bodia.toml ac dc --corner ff_hot -D gmin=1e-19 --out build/records/gmin_19
	$(SIGNOFF) sim signoff/bodia.toml dc_bound --corner ss_cold --out build/records/gmin_18_ss_cold
	$(SIGNOFF) sim signoff/bodia.toml dc_bound --corner ss_cold -D gmin=1e-19 --out build/records/gmin_19_ss_cold

.PHONY: logic flow

# the decoder's RTL testbenches and its stock OpenROAD flow, run by hand into build/logic and build/flow
logic:
	$(PYTHON) rtl/tb/run.py

flow:
	$(PYTHON) flow/run.py

.PHONY: record plots

# the 30 s record on the fitted model at tt, setting 1000, and the datasheet's plots in doc/plots,
# which read the record, so make record runs first. Both run outside CI and need matplotlib.
record:
	$(SIGNOFF) sim signoff/bodia.toml model --corner tt --out build/record/model
	$(PYTHON) -m bodia.record build/record/model/spec/model/tt build/record

plots: extract
	rm -rf build/plots
	$(SIGNOFF) sim signoff/bodia.toml ac noise fast --corner tt --out build/plots
	$(PYTHON) -m bodia.plots build/plots/spec/ac/tt build/plots/spec/noise/tt build/plots/spec/fast/tt build/record doc/plots

clean:
	rm -rf build
