PYTHON ?= python3
CONFIG := signoff/pa_driver.toml
BLOCKS := $(filter-out %.limits.toml $(CONFIG),$(wildcard signoff/*.toml))
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
BENCH ?= sparam
CORNER ?= tt

.PHONY: model model-card model-amam model-ip3 model-band model-records setup sizing test signoff sim crossings plots datasheet tradeoff compression-long gds gds-output_stage gds-pad_protection straps straps-check plate-probe pictures clean

setup: build/.requirements

build/.requirements: requirements.txt
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	mkdir -p build
	touch $@

sizing: setup
	$(PYTHON) -m sizing.hbt_sweep
	$(PYTHON) -m sizing.diode_cj
	$(PYTHON) -m sizing.diode_tau

test: setup gds model
	$(PYTHON) -m pytest -q tests

# Every configuration runs, the drawn blocks first, and the target fails if
# any of them does.
signoff: setup gds
	status=0; for config in $(BLOCKS) $(CONFIG); do signoff run $$config || status=1; done; exit $$status

# The behavioural model, compiled for the make targets that run it. The model
# testbench compiles its own copy in its run folder.
model: build/model/pa_driver.osdi

build/model/pa_driver.osdi: model/pa_driver.va
	mkdir -p build/model
	openvaf $< -o $@

# Records on the model: AM-AM and AM-PM, a two-tone intercept and the band at
# 60 GHz, which a transistor transient cannot afford in CI. They read the model
# testbench's card for CORNER from MODEL_RUN, and fail if it is not there;
# MODEL_CARD names a card file instead. model-card runs the model testbench
# into MODEL_RUN, and its status is ignored because signoff sim exits non-zero
# when a row is missed while the card is still written.
MODEL_RUN ?= build/model-card/$(CORNER)
MODEL_CARD ?=
RECORDS ?= build/model-records/$(CORNER)
FIGURES ?= $(RECORDS)
RECORD = $(PYTHON) -m model.records --corner $(CORNER) --out $(RECORDS) --figures $(FIGURES) \
	$(if $(MODEL_CARD),--card $(MODEL_CARD),--run $(MODEL_RUN))

model-card: setup gds
	-signoff sim $(CONFIG) model --corner $(CORNER) --out $(MODEL_RUN)

model-amam: setup model
	$(RECORD) amam

model-ip3: model-amam
	$(RECORD) ip3

model-band: model-amam
	$(RECORD) band

model-records: model-amam model-ip3 model-band

sim: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

crossings: setup
	$(PYTHON) -m sizing.crossings

plots: setup
	$(PYTHON) doc/plots.py

# The datasheet's generated tables and its curves, from the folder of a whole
# sign-off run of the driver. DATASHEET_ARGS can name an hbm run folder with
# the pad records (--hbm FOLDER --hbm-name TEXT) when the run predates them.
RUN ?= build/signoff/pa_driver
datasheet: setup
	$(PYTHON) doc/datasheet.py $(RUN) $(DATASHEET_ARGS)

tradeoff: setup
	$(PYTHON) -m sizing.diode_scale --scale --plot doc/diode_tradeoff.png

# The two strongest levels of the compression sweep read again over a 5 ns
# window of a 6 ns run. Not part of the sign-off run. signoff sim exits
# non-zero when a row is missed, so its status is ignored here, and the
# comparison fails instead if a run did not write its records.
compression-long: setup
	-signoff sim $(CONFIG) compression --corner $(CORNER) --samples 0 --at window=5 --out build/compression-long/$(CORNER)
	$(PYTHON) -m rf.compression_long build/compression-long/$(CORNER) > build/compression-long-$(CORNER).txt; \
	status=$$?; cat build/compression-long-$(CORNER).txt; exit $$status

# Strap and plate inductances of the drawn core from build/layout/CELL.straps.json:
# every recorded strap, and every group of MIM feeds that names a param. Both
# targets fail on a strap segment shorter than a fifth of its width (record it
# as strips), on a plate group that is not all cap_cmim between the same two
# nodes, and when spice/pa_driver.sp leaves a generated param unused or uses an
# l_strap_*, l_ret_* or l_c* param that it neither defines nor gets from a
# drawing. straps writes spice/straps.sp; straps-check only compares it with the
# drawing and fails on a value missing on either side or off by more than
# 0.1 pH and 1%.
straps:
	$(PYTHON) -m layout.straps

straps-check:
	$(PYTHON) -m layout.straps --check

# klayout -r exits 0 even when the script stops, so the target checks that the
# GDS was written.
gds-output_stage:
	rm -f build/gds/output_stage.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/output_stage.py
	test -f build/gds/output_stage.gds

gds-pad_protection:
	rm -f build/gds/pad_protection.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pad_protection.py
	test -f build/gds/pad_protection.gds

gds: gds-output_stage gds-pad_protection

# One plate of each drawn RF capacitor size, as the rfcmim and as the cmim
# PCell, extracted alone: the bottom plate's capacitance that Magic gives
# against what the kit's cap_rfcmim model already holds.
plate-probe:
	rm -f build/gds/plate_probe_rfcmim.gds build/gds/plate_probe_cmim.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plate_probe.py
	test -f build/gds/plate_probe_rfcmim.gds && test -f build/gds/plate_probe_cmim.gds
	signoff extract build/plate_probe/plate_probe_rfcmim.toml plate_probe_rfcmim
	signoff extract build/plate_probe/plate_probe_cmim.toml plate_probe_cmim
	$(PYTHON) -m layout.wiring build/extracted/plate_probe_rfcmim.spice
	$(PYTHON) -m layout.wiring build/extracted/plate_probe_cmim.spice
	$(PYTHON) -m layout.wiring --plates build/plate_probe/plate_probe_rfcmim.sp

pictures: gds
	$(LAYOUT_PYTHON) layout/picture.py build/gds/output_stage.gds doc/layout_output_stage.png
	$(LAYOUT_PYTHON) layout/picture.py build/gds/pad_protection.gds doc/layout_pad_protection.png

clean:
	rm -rf build
